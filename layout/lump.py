#!/usr/bin/env python3
# ============================================================================
# lump.py  joins the extracted fingers of each drawn device
# ============================================================================
"""Magic writes every finger of a multi-finger device as a device of its own.
This joins the fingers that share gate, body, model, length and the pair of
diffusion nets into one device line with the total width, nf and the summed
junction areas and perimeters, which BSIM4 takes for a multi-finger device.
Each group's mismatch then scales with its whole area, as the kit's models
do for one device. Resistors, capacitors and wiring capacitance pass as they
are, and the ports follow the schematic's order.

    lump.py FINGERS.spice SCHEMATIC.sp CELL OUT.spice
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def fail(message):
    sys.stderr.write(f"lump: {message}\n")
    sys.exit(1)


def logical_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def schematic_ports(path, cell):
    for line in logical_lines(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    fail(f"{path} has no subcircuit {cell}")


def parse_device(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = float(value)
            except ValueError:
                fail(f"unreadable value in: {line}")
        else:
            nets.append(word)
    if len(nets) != 5 or "w" not in params or "l" not in params:
        fail(f"unreadable device: {line}")
    return words[0], nets[:4], nets[4], params


def lump(lines, ports):
    header = None
    devices = {}
    order = []
    others = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            header = line.split()
            continue
        if lowered.startswith(".end"):
            continue
        if line[0] in "Xx" and MOS.search(line):
            name, (drain, gate, source, body), model, params = parse_device(line)
            key = (model, round(params["l"], 4), gate, body, frozenset((drain, source)))
            if key not in devices:
                devices[key] = {"name": name, "d": drain, "s": source, "w": 0.0, "nf": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": params["l"],
                                "g": gate, "b": body, "model": model}
                order.append(key)
            device = devices[key]
            flipped = drain != device["d"]
            device["w"] += params["w"]
            device["nf"] += int(params.get("nf", 1))
            for own, other in (("ad", "as"), ("pd", "ps")):
                first, second = (other, own) if flipped else (own, other)
                device[own] += params.get(first, 0.0)
                device[other] += params.get(second, 0.0)
            continue
        others.append(line)

    if header is None:
        fail("no .subckt line in the extraction")
    extracted_ports = [w for w in header[2:] if "=" not in w]
    if sorted(extracted_ports) != sorted(ports):
        missing = sorted(set(ports) - set(extracted_ports))
        extra = sorted(set(extracted_ports) - set(ports))
        fail(f"ports differ from the schematic (missing {missing}, extra {extra})")
    if not devices:
        fail("no MOS device in the extraction")

    out = []
    for key in order:
        d = devices[key]
        out.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                   f"ad={d['ad']:.6g} pd={d['pd']:.6g} as={d['as']:.6g} ps={d['ps']:.6g} "
                   f"w={d['w']:.6g} l={d['l']:.6g} nf={d['nf']}")
    return out, others


def main(argv):
    if len(argv) != 5:
        fail("usage: lump.py FINGERS.spice SCHEMATIC.sp CELL OUT.spice")
    fingers, schematic, cell, target = argv[1:]
    ports = schematic_ports(schematic, cell)
    devices, others = lump(logical_lines(fingers), ports)
    with open(target, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, fingers joined by layout/lump.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.write("\n".join(devices + others) + "\n")
        handle.write(f".ends {cell}\n")
    print(f"lump: {len(devices)} MOS devices and {len(others)} other lines in {target}")


if __name__ == "__main__":
    main(sys.argv)
