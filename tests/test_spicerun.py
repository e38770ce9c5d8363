# =============================================================================
# test_spicerun.py  Shared ngspice runs: reused only for the same deck and inputs
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402


def rc_deck(folder, netlist, resistance="1k"):
    """An RC step with its netlist in another file, written into folder."""
    return "\n".join([
        "* shared run check",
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


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "SHARED", tmp_path / "shared")
    return tmp_path


def netlist(path, capacitance="1p", title="* netlist"):
    path.write_text(f"{title}\n.subckt rc a b r=1k\nr1 a b {{r}}\nc1 b 0 {capacitance}\n.ends\n")
    return path


def test_same_deck_in_another_folder_is_reused(store):
    first, second = store / "first", store / "second"
    first.mkdir()
    second.mkdir()
    # the netlists differ only in their comment line, as signoff's do
    log, cpu = spicerun.run(first, "rc.sp", rc_deck(first, netlist(first / "cells.spice", title="* bench a")),
                            share=True)
    again, reused_cpu = spicerun.run(second, "rc.sp",
                                     rc_deck(second, netlist(second / "cells.spice", title="* bench b")), share=True)
    assert cpu > 0 and reused_cpu == 0
    assert again.startswith("* spicerun: the same deck and inputs ran in ")
    assert (second / "out.dat").read_bytes() == (first / "out.dat").read_bytes()


def test_changed_netlist_runs_again(store):
    first, second = store / "first", store / "second"
    first.mkdir()
    second.mkdir()
    spicerun.run(first, "rc.sp", rc_deck(first, netlist(first / "cells.spice")), share=True)
    _, cpu = spicerun.run(second, "rc.sp", rc_deck(second, netlist(second / "cells.spice", "2p")), share=True)
    assert cpu > 0
    assert (second / "out.dat").read_bytes() != (first / "out.dat").read_bytes()


def test_changed_deck_runs_again(store):
    first, second = store / "first", store / "second"
    first.mkdir()
    second.mkdir()
    spicerun.run(first, "rc.sp", rc_deck(first, netlist(first / "cells.spice")), share=True)
    _, cpu = spicerun.run(second, "rc.sp", rc_deck(second, netlist(second / "cells.spice"), "2k"), share=True)
    assert cpu > 0


def test_failed_run_is_not_stored(store):
    folder = store / "bad"
    folder.mkdir()
    text = rc_deck(folder, netlist(folder / "cells.spice")).replace("xrc in out rc", "xrc in out nosuchcell")
    for _ in range(2):
        with pytest.raises(spicerun.SpiceError):
            spicerun.run(folder, "rc.sp", text, share=True)
    assert not [path for path in spicerun.SHARED.iterdir() if path.is_dir()]


def test_output_outside_folder_refused(store):
    folder = store / "out"
    folder.mkdir()
    text = rc_deck(folder, netlist(folder / "cells.spice")).replace(str(folder / "out.dat"),
                                                                    str(store / "elsewhere.dat"))
    with pytest.raises(spicerun.SpiceError, match="outside its folder"):
        spicerun.run(folder, "rc.sp", text, share=True)
