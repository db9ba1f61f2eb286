import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import startup  # noqa: E402

DECK = "run\n.control\ntran 1n 1u\n.endc\n.end\n"


def test_state_nodes_leave_out_internal_and_hold_nodes():
    names = ["time", "v(hold)", "v(holdctl)", "v(vdd)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)", "i(vsupply)",
             "v(xdut.ramp)"]
    assert startup.state_nodes(names) == ["v(vdd)", "v(xdut.ramp)"]


def test_state_nodes_need_a_node():
    with pytest.raises(ValueError):
        startup.state_nodes(["time", "v(hold)"])


def test_state_output_goes_before_endc_in_chunks():
    nodes = [f"v(n{k})" for k in range(45)]
    body = startup.with_state_output(DECK, nodes)
    prints = [line for line in body.splitlines() if line.startswith("print ")]
    assert len(prints) == 3
    assert prints[0].endswith(f"> {startup.STATE_FILE}") and prints[1].endswith(f">> {startup.STATE_FILE}")
    assert body.index("let last") > body.index("tran") and body.rstrip().endswith(".endc\n.end")
    assert sum(line.count("[last]") for line in prints) == 45


def test_state_output_needs_one_endc():
    with pytest.raises(ValueError):
        startup.with_state_output("run\n.end\n", ["v(a)"])


def test_read_state_takes_printed_values(tmp_path):
    path = tmp_path / "end.txt"
    path.write_text("v(a)[last] = 1.2500000000e+00\nv(b)[last] = -3.0000000000e-06\nv(c)[last] = 7.0e-01\n")
    assert startup.read_state(str(path), ["v(a)", "v(b)"]) == {"v(a)": 1.25, "v(b)": -3e-6}


def test_read_state_needs_every_node(tmp_path):
    path = tmp_path / "end.txt"
    path.write_text("v(a)[last] = 1.0\n")
    with pytest.raises(ValueError):
        startup.read_state(str(path), ["v(a)", "v(b)"])


def test_ic_lines_keep_the_digits():
    assert startup.ic_lines({"v(a)": 0.123456789012}) == [".ic v(a)=1.234567890120e-01"]


def test_joined_segments_follow_each_other_without_repeating_a_point():
    power = {"time": [0.0, 1.0, 2.0], "v(pulse)": [0.0, 0.0, 1.0], "v(vdd)": [0.0, 1.2, 1.2]}
    runs = [([0.0, 0.5, 1.0], [1.0, 0.0, 0.0], [1.2, 1.2, 1.2]), ([0.0, 2.0], [0.0, 1.0], [1.2, 1.2])]
    time, pulse, supply = startup.joined(power, runs)
    assert time == [0.0, 1.0, 2.0, 2.5, 3.0, 5.0]
    assert pulse == [0.0, 0.0, 1.0, 0.0, 0.0, 1.0]
    assert supply == [0.0, 1.2, 1.2, 1.2, 1.2, 1.2]
