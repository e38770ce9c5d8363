# ============================================================================
# test_lump.py  joining extracted fingers into multi-finger devices
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lump.py"

SCHEMATIC = """\
.subckt core a b vdd vss
+ out
.ends core
"""

# two fingers one way round, one the other way, unequal junctions
FINGERS = """\
* test extraction
.subckt core_flat out vss vdd b a
X0 out a mid vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=1 ps=10 w=4 l=0.35
X1 mid a out vdd sky130_fd_pr__pfet_01v8 ad=0.25 pd=2.5 as=0.75 ps=7.5 w=4 l=0.35
X2 out a mid vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=1 ps=10 w=2 l=0.35
X3 out b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
X4 mid a out vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=1 ps=10 w=4 l=0.5
X5 out vss vss sky130_fd_pr__res_high_po_2p85 l=1.45
C0 out mid 1.5f
.ends
"""


def run(tmp_path, fingers=FINGERS, schematic=SCHEMATIC, missing=False):
    source = tmp_path / "fingers.spice"
    if not missing:
        source.write_text(fingers)
    (tmp_path / "core.sp").write_text(schematic)
    target = tmp_path / "core.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "core.sp"),
                             "core", str(target)], capture_output=True, text=True, cwd=ROOT)
    return result, target


def device_lines(target):
    return [line for line in target.read_text().splitlines() if line.startswith("X")]


def test_fingers_join_with_flipped_junctions(tmp_path):
    result, target = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = device_lines(target)
    joined = [line for line in lines if "pfet_01v8 " in line and "l=0.35" in line]
    assert len(joined) == 1
    words = dict(word.split("=") for word in joined[0].split() if "=" in word)
    assert joined[0].split()[1:5] == ["out", "a", "mid", "vdd"]
    assert float(words["w"]) == 10
    assert int(words["nf"]) == 3
    assert float(words["ad"]) == 0.5 + 0.75 + 0.5
    assert float(words["as"]) == 1 + 0.25 + 1
    assert float(words["pd"]) == 5 + 7.5 + 5
    assert float(words["ps"]) == 10 + 2.5 + 10


def test_other_lengths_and_devices_stay_apart(tmp_path):
    result, target = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = device_lines(target)
    assert len(lines) == 4
    assert any("l=0.5" in line and "nf=1" in line for line in lines)
    assert any("res_high_po_2p85" in line for line in lines)
    assert "C0 out mid 1.5f" in target.read_text()


def test_ports_follow_the_schematic(tmp_path):
    result, target = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".subckt core a b vdd vss out" in target.read_text()


def test_missing_extraction_fails(tmp_path):
    result, target = run(tmp_path, missing=True)
    assert result.returncode != 0
    assert not target.exists()


def test_garbled_device_fails(tmp_path):
    result, target = run(tmp_path, fingers=FINGERS.replace("w=2 l=0.35", "l=0.35"))
    assert result.returncode != 0
    assert "unreadable device" in result.stderr


def test_unreadable_value_fails(tmp_path):
    result, target = run(tmp_path, fingers=FINGERS.replace("ad=0.3", "ad=0.3q"))
    assert result.returncode != 0


def test_port_mismatch_fails(tmp_path):
    result, target = run(tmp_path, fingers=FINGERS.replace("vdd b a", "vdd b c"))
    assert result.returncode != 0
    assert "ports differ" in result.stderr


def test_no_subcircuit_in_schematic_fails(tmp_path):
    result, target = run(tmp_path, schematic="* nothing\n")
    assert result.returncode != 0
