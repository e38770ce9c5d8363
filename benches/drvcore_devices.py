#!/usr/bin/env python3
# ============================================================================
# drvcore_devices.py  Kit device instances in the drawn driver core
# ============================================================================

import argparse
import re
import struct
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWING = ROOT / "build" / "layout" / "tx_drvcore.gds"

# Magic writes every generated device as its own cell, named after the kit
# device with a six-character suffix (sky130_fd_pr__pfet_01v8_lvt_PAQPMS).
DEVICE = re.compile(r"sky130_fd_pr__(.+?)(?:_[A-Z0-9]{6})?")

# ----------------------------------------------------------------------------
# GDSII record types
# ----------------------------------------------------------------------------

HEADER   = 0x00
BGNLIB   = 0x01
LIBNAME  = 0x02
UNITS    = 0x03
ENDLIB   = 0x04
BGNSTR   = 0x05
STRNAME  = 0x06
ENDSTR   = 0x07
BOUNDARY = 0x08
PATH     = 0x09
SREF     = 0x0A
AREF     = 0x0B
TEXT     = 0x0C
ENDEL    = 0x11
SNAME    = 0x12
COLROW   = 0x13
NODE     = 0x15
BOX      = 0x2D

ELEMENTS = {BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX}


class DrawingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record stream
# ----------------------------------------------------------------------------

def records(data):
    offset = 0
    while offset < len(data):
        if len(data) - offset < 4:
            raise DrawingError(f"the record at byte {offset} is cut off in its header")
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or length % 2:
            raise DrawingError(f"garbled record length {length} at byte {offset}")
        if offset + length > len(data):
            raise DrawingError(f"the record at byte {offset} runs past the end of the file")
        yield kind, data[offset + 4:offset + length], offset
        offset += length
    raise DrawingError("the stream ends before ENDLIB")


def garbled(offset, what):
    return DrawingError(f"garbled stream at byte {offset}: {what}")


def text(payload):
    return payload.rstrip(b"\0").decode("ascii", errors="replace")


# The reader keeps only the references of each structure, as (name, placements)
# pairs, and steps over every other element by its records' lengths.
def read_library(data):
    cells = {}
    cell = None
    name = None
    element = None
    reference = None

    for kind, payload, offset in records(data):
        if offset == 0 and kind != HEADER:
            raise DrawingError("not a GDSII stream, the first record is no HEADER")

        if kind == ENDLIB:
            if cell is not None:
                raise garbled(offset, "ENDLIB inside a structure")
            return cells

        elif kind == BGNSTR:
            if cell is not None:
                raise garbled(offset, "BGNSTR inside a structure")
            cell, name = [], None

        elif kind == STRNAME:
            if cell is None or name is not None:
                raise garbled(offset, "STRNAME outside BGNSTR")
            name = text(payload)
            if not name:
                raise garbled(offset, "empty STRNAME")
            if name in cells:
                raise garbled(offset, f"structure {name} is defined twice")
            cells[name] = cell

        elif kind == ENDSTR:
            if cell is None or name is None or element is not None:
                raise garbled(offset, "ENDSTR out of place")
            cell, name = None, None

        elif kind in ELEMENTS:
            if name is None or element is not None:
                raise garbled(offset, "element outside a structure or inside another")
            element = kind
            if kind in (SREF, AREF):
                reference = {"name": None, "placements": 1 if kind == SREF else None}

        elif kind == SNAME:
            if reference is None or reference["name"] is not None:
                raise garbled(offset, "SNAME outside SREF or AREF")
            reference["name"] = text(payload)

        elif kind == COLROW:
            if element != AREF or len(payload) != 4:
                raise garbled(offset, "COLROW outside AREF or of the wrong size")
            columns, rows = struct.unpack(">hh", payload)
            if columns < 1 or rows < 1:
                raise garbled(offset, f"AREF of {columns} x {rows}")
            reference["placements"] = columns * rows

        elif kind == ENDEL:
            if element is None:
                raise garbled(offset, "ENDEL outside an element")
            if reference is not None:
                if not reference["name"] or reference["placements"] is None:
                    raise garbled(offset, "reference without SNAME or COLROW")
                cell.append((reference["name"], reference["placements"]))
            element, reference = None, None


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

def device_type(name):
    match = DEVICE.fullmatch(name)
    return match.group(1) if match else None


def top_cell(cells):
    referenced = {child for references in cells.values() for child, _ in references}
    undefined = sorted(referenced - cells.keys())
    if undefined:
        raise DrawingError(f"referenced but not defined: {', '.join(undefined)}")
    tops = sorted(cells.keys() - referenced)
    if len(tops) != 1:
        raise DrawingError(f"{len(tops)} top cells ({', '.join(tops) or 'none'}), not one")
    return tops[0]


# Device cells are leaves, so whatever Magic draws inside a generator (its
# fingers, contacts and guard ring) is never counted.
def count_devices(cells, top):
    totals = {}
    open_cells = set()

    def tally(name):
        if name in totals:
            return totals[name]
        if name in open_cells:
            raise DrawingError(f"cell {name} contains itself")
        open_cells.add(name)
        devices = Counter()
        for child, placements in cells[name]:
            kind = device_type(child)
            if kind:
                devices[kind] += placements
            else:
                for inner, count in tally(child).items():
                    devices[inner] += count * placements
        open_cells.discard(name)
        totals[name] = devices
        return devices

    return tally(top)


# ----------------------------------------------------------------------------
# Simulated netlist
# ----------------------------------------------------------------------------

# Kit device lines of one subcircuit, continuation lines joined. With the
# fingers of each drawn device joined, this equals the drawing's count.
def netlist_devices(path, cell):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"drvcore_devices: cannot read {path}: {error.strerror}")
    devices, inside, found = 0, False, False
    for line in lines:
        words = line.split()
        if not words or line.startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and any(w.startswith("sky130_fd_pr__") for w in words):
            devices += 1
    if not found:
        raise SystemExit(f"drvcore_devices: {path} has no subcircuit {cell}")
    return devices


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Count kit device instances in a GDSII drawing.")
    parser.add_argument("gds", nargs="?", type=Path, default=DRAWING)
    parser.add_argument("--netlist", type=Path, help="simulated netlist to count beside the drawing")
    parser.add_argument("--cell", default="tx_drvcore")
    arguments = parser.parse_args()

    try:
        data = arguments.gds.read_bytes()
    except OSError as error:
        raise SystemExit(f"drvcore_devices: cannot read {arguments.gds}: {error.strerror}")
    if not data:
        raise SystemExit(f"drvcore_devices: {arguments.gds} is empty")

    try:
        cells = read_library(data)
        top = top_cell(cells)
        devices = count_devices(cells, top)
    except DrawingError as error:
        raise SystemExit(f"drvcore_devices: {arguments.gds}: {error}")
    if not devices:
        raise SystemExit(f"drvcore_devices: {arguments.gds}: top cell {top} holds no kit device")

    simulated = netlist_devices(arguments.netlist, arguments.cell) if arguments.netlist else None

    width = max(len(kind) for kind in devices)
    for kind, count in sorted(devices.items()):
        print(f"devices {kind.ljust(width)}  {count}")
    print(f"count = {sum(devices.values())}")
    if simulated is not None:
        print(f"netlist_count = {simulated}")


if __name__ == "__main__":
    main()
