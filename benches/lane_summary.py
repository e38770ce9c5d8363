#!/usr/bin/env python3
# ============================================================================
# lane_summary.py  errors, bits and eye of one lane run
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
REQUIRED = ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui")


def read_figures(path):
    """The name = value lines that the lane bench printed, in order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist: the lane did not start")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: {name} = {text} is not finite")
        figures[name] = number
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ValueError(f"{path}: the lane printed no {', '.join(missing)}; its last lines say why")
    return figures


def summary(figures, corner):
    lines = [f"PRBS7 over the long channel at {corner}: {figures['prbs_errors']:.0f} errors "
             f"in {figures['prbs_bits']:.0f} bits (transistors)",
             f"far-end eye {figures['eye_height_mv']:.1f} mV high and {figures['eye_width_ui']:.3f} UI wide"]
    if "dcc_code" in figures:
        lines.append(f"DCC code {figures['dcc_code']:.0f}, long channel preset pre {figures.get('pre_code', math.nan):.0f}"
                     f" post {figures.get('post_code', math.nan):.0f}")
    rest = [f"{name} = {value:.6g}" for name, value in figures.items() if name not in REQUIRED]
    return lines + ["", "every figure of the run:"] + [f"  {line}" for line in rest]


def main():
    parser = argparse.ArgumentParser(description="errors, bits and eye of one lane run, from its own output")
    parser.add_argument("log", help="the lane bench's output (command.log of its run folder)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="", help="the eye plot the run was asked to write")
    arguments = parser.parse_args()
    try:
        figures = read_figures(arguments.log)
    except ValueError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(figures, arguments.corner)))
    if arguments.plot:
        if not Path(arguments.plot).is_file():
            print(f"lane: no eye plot at {arguments.plot}", file=sys.stderr)
            return 1
        print(f"eye plot: {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
