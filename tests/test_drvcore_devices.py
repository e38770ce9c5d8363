# =============================================================================
# test_drvcore_devices.py  Device count of a drawing against known answers
# =============================================================================

import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "drvcore_devices.py"

PFET_A = "sky130_fd_pr__pfet_01v8_lvt_PAQPMS"
PFET_B = "sky130_fd_pr__pfet_01v8_lvt_PA9Q7K"
NFET   = "sky130_fd_pr__nfet_01v8_lvt_629GLJ"
RES    = "sky130_fd_pr__res_high_po_2p85_N3D8Y4"
CAP    = "sky130_fd_pr__cap_mim_m3_1_SP2AD2"

# ----------------------------------------------------------------------------
# GDSII writer
# ----------------------------------------------------------------------------

# record type and data type
HEADER   = (0x00, 2)
BGNLIB   = (0x01, 2)
LIBNAME  = (0x02, 6)
UNITS    = (0x03, 5)
ENDLIB   = (0x04, 0)
BGNSTR   = (0x05, 2)
STRNAME  = (0x06, 6)
ENDSTR   = (0x07, 0)
BOUNDARY = (0x08, 0)
SREF     = (0x0A, 0)
AREF     = (0x0B, 0)
LAYER    = (0x0D, 2)
DATATYPE = (0x0E, 2)
XY       = (0x10, 3)
ENDEL    = (0x11, 0)
SNAME    = (0x12, 6)
COLROW   = (0x13, 2)


def record(kind, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), *kind) + payload


def text(name):
    raw = name.encode("ascii")
    return raw + b"\0" * (len(raw) % 2)


def points(*coordinates):
    return struct.pack(f">{len(coordinates)}i", *coordinates)


def boundary():
    return [record(BOUNDARY), record(LAYER, struct.pack(">h", 68)), record(DATATYPE, struct.pack(">h", 20)),
            record(XY, points(0, 0, 0, 100, 100, 100, 100, 0, 0, 0)), record(ENDEL)]


def sref(name):
    return [record(SREF), record(SNAME, text(name)), record(XY, points(0, 0)), record(ENDEL)]


def aref(name, columns, rows):
    return [record(AREF), record(SNAME, text(name)), record(COLROW, struct.pack(">hh", columns, rows)),
            record(XY, points(0, 0, 1000 * columns, 0, 0, 1000 * rows)), record(ENDEL)]


# Each cell is a list of elements, and each element a list of records.
def library(cells):
    stream = [record(HEADER, struct.pack(">h", 600)), record(BGNLIB, bytes(24)),
              record(LIBNAME, text("dipdrive")), record(UNITS, bytes(16))]
    for name, elements in cells.items():
        stream += [record(BGNSTR, bytes(24)), record(STRNAME, text(name))]
        for element in elements:
            stream += element
        stream.append(record(ENDSTR))
    stream.append(record(ENDLIB))
    return stream


def known_cells():
    return {
        PFET_A: [boundary()],
        PFET_B: [boundary()],
        NFET:   [boundary()],
        RES:    [boundary()],
        CAP:    [boundary()],
        "group":    [sref(PFET_A), sref(PFET_B), sref(NFET)],
        "mimblock": [boundary(), sref(CAP)],
        "top":      [sref("group"), sref("group"), aref(RES, 3, 2), sref("mimblock")],
    }


def run(path, stream):
    path.write_bytes(b"".join(stream))
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def assert_refused(done):
    assert done.returncode != 0
    assert "count =" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_count_of_13_fails_if_doubled_or_aref_dropped(tmp_path):
    done = run(tmp_path / "known.gds", library(known_cells()))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "count = 13"


def test_known_breakdown_by_device_type(tmp_path):
    done = run(tmp_path / "known.gds", library(known_cells()))
    breakdown = {}
    for line in done.stdout.splitlines()[:-1]:
        label, kind, count = line.split()
        assert label == "devices"
        breakdown[kind] = int(count)
    assert breakdown == {"pfet_01v8_lvt": 4, "nfet_01v8_lvt": 2, "res_high_po_2p85": 6, "cap_mim_m3_1": 1}


# ----------------------------------------------------------------------------
# Refused drawings
# ----------------------------------------------------------------------------

def test_missing_file_is_refused():
    done = subprocess.run([sys.executable, str(SCRIPT), "build/layout/absent.gds"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert_refused(done)


def test_empty_file_is_refused(tmp_path):
    assert_refused(run(tmp_path / "empty.gds", []))


@pytest.mark.parametrize("inside", [True, False], ids=["inside_a_record", "between_records"])
def test_truncated_file_is_refused(tmp_path, inside):
    stream = library(known_cells())
    middle = next(index for index in range(len(stream) // 2, len(stream)) if len(stream[index]) > 8)
    cut = stream[middle][:len(stream[middle]) // 2] if inside else b""
    assert_refused(run(tmp_path / "truncated.gds", stream[:middle] + [cut]))


@pytest.mark.parametrize("length", [2, 7])
def test_garbled_record_length_is_refused(tmp_path, length):
    stream = library(known_cells())
    middle = len(stream) // 2
    stream[middle] = struct.pack(">H", length) + stream[middle][2:]
    assert_refused(run(tmp_path / "garbled.gds", stream))


def test_two_top_cells_are_refused(tmp_path):
    cells = known_cells()
    cells["spare"] = [sref(NFET)]
    assert_refused(run(tmp_path / "two_tops.gds", library(cells)))


def test_drawing_without_devices_is_refused(tmp_path):
    cells = {"pad": [boundary()], "top": [sref("pad"), aref("pad", 2, 2)]}
    assert_refused(run(tmp_path / "no_devices.gds", library(cells)))


# ----------------------------------------------------------------------------
# Simulated netlist beside the drawing
# ----------------------------------------------------------------------------

NETLIST = """\
* two kit devices in the cell, one outside it
.subckt tx_drvcore a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2
+ ad=0.5
X1 a vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
C0 a b 1.5f
.ends tx_drvcore
.subckt other a
X0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def run_with_netlist(tmp_path, netlist):
    drawing = tmp_path / "known.gds"
    drawing.write_bytes(b"".join(library(known_cells())))
    listing = tmp_path / "cells.spice"
    listing.write_text(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), str(drawing), "--netlist", str(listing)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_netlist_count_of_the_cell_only(tmp_path):
    done = run_with_netlist(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    assert "count = 13" in done.stdout
    assert "netlist_count = 2" in done.stdout


def test_netlist_without_the_cell_is_refused(tmp_path):
    done = run_with_netlist(tmp_path, NETLIST.replace("tx_drvcore", "tx_other"))
    assert_refused(done)
