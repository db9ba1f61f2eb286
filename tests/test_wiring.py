import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wiring  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GOOD = os.path.join(CASES, "wiring_good.spice")


def test_outside_takes_the_leaf_off():
    figures = wiring.outside(GOOD, "top", "leaf")
    # ramp: 3 + 1.5 + 0.5 - 1; rst: 1.5 + 2 - 0.25; a capacitor not named Cw is a device's
    assert figures["ramp"] == pytest.approx(4.0, abs=1e-9)
    assert figures["rst"] == pytest.approx(3.25, abs=1e-9)


def test_swapped_cells_fail():
    with pytest.raises(ValueError, match="less wiring"):
        wiring.outside(GOOD, "leaf", "top")


def test_missing_cell_and_net_fail():
    with pytest.raises(ValueError, match="no subcircuit"):
        wiring.outside(GOOD, "top", "nocell")
    with pytest.raises(ValueError, match="no wiring"):
        wiring.outside(GOOD, "top", "leaf", nets=(("trig", "rst"),))
    with pytest.raises(ValueError, match="no port"):
        wiring.outside(GOOD, "top", "leaf", nets=(("ramp", "inp"),))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable"):
        wiring.outside(os.path.join(CASES, "wiring_garbled.spice"), "top", "leaf")


def test_missing_file_fails():
    with pytest.raises(OSError):
        wiring.outside(os.path.join(CASES, "no_such.spice"), "top", "leaf")
