# =============================================================================
# test_spicerun.py  ngspice runs of the benches: each deck simulates itself
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402


def rc_deck(folder, netlist, resistance="1k"):
    """An RC step with its netlist in another file, written into folder."""
    return "\n".join([
        "* run check",
        f".include {netlist}",
        "vin in 0 pwl(0 0 1n 0 1.01n 1)",
        f"xrc in out rc r={resistance}",
        ".tran 10p 5n",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {folder / 'out.dat'} v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def netlist(path, capacitance="1p"):
    path.write_text(f"* netlist\n.subckt rc a b r=1k\nr1 a b {{r}}\nc1 b 0 {capacitance}\n.ends\n")
    return path


def settled_at(path, time):
    for line in path.read_text().splitlines():
        t, v = map(float, line.split()[:2])
        if t >= time:
            return v
    raise AssertionError("no sample")


def test_same_deck_twice_simulates_twice(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _, cpu = spicerun.run(first, "rc.sp", rc_deck(first, netlist(first / "cells.spice")), outputs=("out.dat",))
    again, cpu_again = spicerun.run(second, "rc.sp", rc_deck(second, netlist(second / "cells.spice")),
                                    outputs=("out.dat",))
    assert cpu > 0 and cpu_again > 0
    assert "ran in" not in again
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first", "second"]


def test_known_rc_answer(tmp_path):
    # 1 kohm and 1 pF: one time constant after the step the output is at 63 %
    spicerun.run(tmp_path, "rc.sp", rc_deck(tmp_path, netlist(tmp_path / "cells.spice")), outputs=("out.dat",))
    assert settled_at(tmp_path / "out.dat", 2.01e-9) == pytest.approx(0.632, abs=0.02)


def test_failed_run_raises(tmp_path):
    text = rc_deck(tmp_path, netlist(tmp_path / "cells.spice")).replace("xrc in out rc", "xrc in out nosuchcell")
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(tmp_path, "rc.sp", text)


def test_missing_output_raises(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="missing"):
        spicerun.run(tmp_path, "rc.sp", rc_deck(tmp_path, netlist(tmp_path / "cells.spice")),
                     outputs=("never.dat",))


def test_side_by_side_runs_in_one_folder_read_the_init_file(tmp_path):
    # each run rewrites .spiceinit while the others start
    text = ("* init check\nv1 a 0 1\nr1 a 0 1k\n"
            ".control\nop\necho behaviour $ngbehavior threads $num_threads\n.endc\n.end\n")
    with ThreadPoolExecutor(max_workers=8) as pool:
        logs = list(pool.map(lambda index: spicerun.run(tmp_path, f"init_{index}.sp", text)[0], range(32)))
    for log in logs:
        assert "behaviour hsa threads 1" in log
    assert sorted(path.name for path in tmp_path.glob(".spiceinit*")) == [".spiceinit"]


# -----------------------------------------------------------------------------
# Mismatch headers
# -----------------------------------------------------------------------------

def test_own_header_gets_its_mismatch_section(tmp_path):
    text = spicerun.own_header(tmp_path, "ss", 1.71, -40).read_text()
    sampled = spicerun.mismatch_header(text, 5)
    assert " ss_mm\n" in sampled and sampled.endswith(".option seed=5\n")
    assert sampled.replace("ss_mm", "ss").replace(".option seed=5\n", "") == text


def test_signoff_header_gets_switch_and_seed():
    text = ".param MC_MM_SWITCH=0\n.include /kit/models.spice\n.option seed=1 reltol=1e-3\n.temp -40\n"
    sampled = spicerun.mismatch_header(text, 12)
    assert sampled == ".param MC_MM_SWITCH=1\n.include /kit/models.spice\n.option seed=12 reltol=1e-3\n.temp -40\n"


@pytest.mark.parametrize("text", [
    ".include /kit/models.spice\n.temp 27\n",
    ".param MC_MM_SWITCH=0\n.include /kit/models.spice\n.temp 27\n",
    ".param MC_MM_SWITCH=0\n.option seed=1\n.option seed=2\n",
    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n.option seed=1\n",
], ids=["no switch", "no seed", "two seeds", "two switches"])
def test_header_without_one_switch_and_seed_fails(text):
    with pytest.raises(spicerun.SpiceError):
        spicerun.mismatch_header(text, 1)
