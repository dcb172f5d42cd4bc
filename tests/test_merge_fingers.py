import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from merge_fingers import merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_equal_fingers_become_one_device():
    out, fingers, count = merge(CASE.read_text().splitlines(keepends=True))
    assert (fingers, count) == (5, 3)
    mos = [d for d in devices(out) if d[5] == "sg13_lv_nmos"]
    multipliers = sorted(next((p for p in d if p.startswith("m=")), "m=1") for d in mos)
    assert multipliers == ["m=1", "m=2", "m=2"]


def test_exchanged_drain_and_source_merge_with_their_junctions():
    out, _, _ = merge(CASE.read_text().splitlines(keepends=True))
    edge = [d for d in devices(out) if "as=1.7p" in d]
    assert len(edge) == 1
    assert edge[0][1:4] == ["d", "g", "s"] and "m=2" in edge[0] and "ps=10.68u" in edge[0]


def test_other_lines_stay_in_the_subcircuit():
    out, _, _ = merge(CASE.read_text().splitlines(keepends=True))
    assert out[-1].startswith(".ends")
    assert any(line.startswith("C0 ") for line in out)
    assert any("cap_cmim" in line for line in out)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("w=6u", "w6u"),
    lambda text: text.replace(".ends pair\n", ""),
    lambda text: text.replace("l=0.4u\nX4", "l=0.4u\n+ m=1\nX4"),
    lambda text: text.replace("X4 d g s vss sg13_lv_nmos ad", "X4 d g s vss sg13_lv_nmos m=2 ad"),
])
def test_garbled_netlist_fails(tmp_path, damage):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(damage(CASE.read_text()))
    run = subprocess.run([sys.executable, str(ROOT / "python" / "merge_fingers.py"), str(netlist),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
