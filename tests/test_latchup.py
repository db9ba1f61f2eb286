import json
import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "latchup.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
# The checker needs KLayout's Python module, which the machine's interpreter has and the test venv has not.
PY = os.environ.get("PYTHON_EXE", "python3")

DRAW = """
import json, sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
cell = ly.create_cell(sys.argv[3])
for layer, datatype, x1, y1, x2, y2 in json.load(open(sys.argv[1]))[sys.argv[2]]:
    cell.shapes(ly.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
ly.write(sys.argv[4])
"""

RUN = """
import json, sys
sys.path.insert(0, sys.argv[1])
import latchup
print(json.dumps(latchup.far_parts(sys.argv[2])))
"""


def draw(tmp_path, case, top="cell"):
    path = str(tmp_path / f"{top}.gds")
    subprocess.run([PY, "-c", DRAW, os.path.join(CASES, "latchup.json"), case, top, path], check=True)
    return path


def parts(path):
    done = subprocess.run([PY, "-c", RUN, os.path.dirname(TOOL), path], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip().splitlines()[-1])
    return [tuple(box) for box in json.loads(done.stdout)]


def test_within_reach_passes(tmp_path):
    assert parts(draw(tmp_path, "near")) == []


def test_beyond_reach_is_flagged_whole(tmp_path):
    assert parts(draw(tmp_path, "far")) == [(25.0, 0.0, 27.0, 1.0)]


def test_long_device_flagged_only_beyond_20_um(tmp_path):
    # a tie whose reach touches the shape, as the kit's deck would pass it
    assert parts(draw(tmp_path, "long")) == [(20.0, 0.0, 40.0, 1.0)]
    assert parts(draw(tmp_path, "long_tie_right")) == [(1.0, 0.0, 21.0, 1.0)]
    assert parts(draw(tmp_path, "long_two_ties")) == [(20.0, 0.0, 30.0, 1.0)]


def test_nwell_decides_what_is_judged(tmp_path):
    assert parts(draw(tmp_path, "in_well")) == []
    # p+ inside NWell is no substrate tie
    assert parts(draw(tmp_path, "tie_in_well")) == [(5.0, 0.0, 7.0, 1.0)]


def test_command_exit_status(tmp_path):
    good = draw(tmp_path, "near", top="good")
    bad = draw(tmp_path, "far", top="bad")
    assert subprocess.run([PY, TOOL, good], capture_output=True).returncode == 0
    done = subprocess.run([PY, TOOL, good, bad], capture_output=True, text=True)
    assert done.returncode == 1
    assert "latchup bad: 1 part(s)" in done.stdout and "(25.000, 0.000; 27.000, 1.000)" in done.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no layout"):
        parts(str(tmp_path / "none.gds"))
    with pytest.raises(RuntimeError, match="no Activ"):
        parts(draw(tmp_path, "no_activ"))
    # a file whose stem names no cell in it
    moved = str(tmp_path / "outer.gds")
    os.rename(draw(tmp_path, "far", top="inner"), moved)
    with pytest.raises(RuntimeError, match="no cell outer"):
        parts(moved)
    with pytest.raises(RuntimeError):
        parts(os.path.join(CASES, "latchup_garbled.txt"))
    for path in (str(tmp_path / "none.gds"), os.path.join(CASES, "latchup_garbled.txt")):
        assert subprocess.run([PY, TOOL, path], capture_output=True).returncode == 2
    assert subprocess.run([PY, TOOL], capture_output=True).returncode == 2

