#!/usr/bin/env python3
# ============================================================================
# crossed.py  crossed-corner configuration and its run plan
# ============================================================================

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dipdrive.toml"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Kind models on sky130 takes res and cap both low or both high, with no
# typical. The skewed processes get high passives at every bench, because
# high capacitance is the worse case for the clock path and the serializer,
# and low passives as well for the benches whose worst locked figures came
# at res low (swing and return loss at ff_cold).
SHORT_BENCHES   = ["window", "dcc", "driver_ac", "startup", "driver", "serializer", "clock"]
DEFAULT_BENCHES = ["window", "dcc", "driver_ac", "startup", "driver", "serializer"]
DRIVER_BENCHES  = ["window", "dcc", "driver_ac", "driver"]

CROSSINGS = [
    # name              process  vdd    temp  passives  benches
    ("ff_hot_low",      "ff",    1.71,  105,  "low",    SHORT_BENCHES),
    ("ss_cold_high",    "ss",    1.89,  -40,  "high",   SHORT_BENCHES),
    ("ss_hot_rclow",    "ss",    1.71,  105,  "low",    SHORT_BENCHES),
    ("ff_cold_rchigh",  "ff",    1.89,  -40,  "high",   SHORT_BENCHES),
    ("sf_hot",          "sf",    1.71,  105,  "high",   SHORT_BENCHES),
    ("fs_cold",         "fs",    1.71,  -40,  "high",   SHORT_BENCHES),
    ("sf_hot_rclow",    "sf",    1.71,  105,  "low",    DRIVER_BENCHES),
    ("fs_cold_rclow",   "fs",    1.71,  -40,  "low",    DRIVER_BENCHES),
]

# ----------------------------------------------------------------------------
# TOML writing
# ----------------------------------------------------------------------------

def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item, ensure_ascii=False)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def keys(entries):
    width = max(len(key) for key in entries)
    return "".join(f"{key.ljust(width)} = {value(entry)}\n" for key, entry in entries.items())


def table(header, entries):
    return f"{header}\n{keys(entries)}"


def ruled(title):
    rule = "# " + "-" * 76
    return f"{rule}\n# {title}\n{rule}\n"

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def crossing_corners():
    corners = []
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        corners.append({"name": name, "process": process, "vdd": vdd, "temp": temp,
                        "res": passives, "cap": passives})
    return corners


def configuration():
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())

    parts = [
        "# " + "=" * 76 + "\n"
        "# crossed.toml  crossed corners of the dipdrive benches, outside CI\n"
        "# " + "=" * 76 + "\n",
        keys({"kind": limits["kind"], "kit": limits["kit"]}),
        table("[models]", {"no_liberty": limits["models"]["no_liberty"]}),
        table("[library]", project["library"]),
    ]
    parts += [table("[[cell]]", cell) for cell in project.get("cell", [])]
    parts.append(table("[spice]", project["spice"]))

    parts.append(ruled("Corners"))
    parts += [table("[[corner]]", corner) for corner in limits["corner"]]
    parts += [table("[[corner]]", corner) for corner in crossing_corners()]

    parts.append(ruled("Benches"))
    parts += [table("[[bench]]", bench) for bench in project["bench"]]
    return "\n".join(parts)


def plan(benches):
    known = {bench["name"] for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    unknown = [bench for bench in benches if bench not in known]
    if unknown:
        sys.exit(f"crossed.py: no bench {', '.join(unknown)} in {CONFIG.relative_to(ROOT)}")

    runs = []
    for bench in benches:
        for name, *_, allowed in CROSSINGS:
            if bench in allowed:
                runs.append((bench, name))
    return runs

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def collect(folder, runs):
    lines = []
    for bench, corner in runs:
        output = folder / f"{bench}_{corner}.txt"
        status = folder / f"{bench}_{corner}.status"
        if not output.exists():
            lines.append(f"{bench} {corner}: not run")
            continue

        code, seconds = status.read_text().split() if status.exists() else ("?", "?")
        printed = output.read_text().splitlines()
        figures = [line for line in printed if line.startswith(f"{bench} {corner}:")]
        if figures:
            lines += [f"{line}  [exit {code}, {seconds} s]" for line in figures]
        else:
            lines.append(f"{bench} {corner}: no figure printed [exit {code}, {seconds} s]")
            lines += ["    " + line for line in printed[-8:]]
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--benches", nargs="+", default=DEFAULT_BENCHES)
    parser.add_argument("--collect", action="store_true",
                        help="gather the figures of every bench and crossing into results.txt")
    arguments = parser.parse_args()

    arguments.folder.mkdir(parents=True, exist_ok=True)
    runs = plan(arguments.benches)

    # Collection covers every short bench, so a later run of the clock bench
    # alone keeps the earlier results in the file.
    if arguments.collect:
        (arguments.folder / "results.txt").write_text(collect(arguments.folder, plan(SHORT_BENCHES)))
        return

    (arguments.folder / "crossed.toml").write_text(configuration())
    (arguments.folder / "plan.txt").write_text("".join(f"{bench} {corner}\n" for bench, corner in runs))


if __name__ == "__main__":
    main()
