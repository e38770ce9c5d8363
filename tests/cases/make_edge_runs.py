#!/usr/bin/env python3
# ==============================================================================
# make_edge_runs.py  Pulse and PRBS runs at the pads for edge tests
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import pulse  # noqa: E402
from dipdrive import edges, link, prbs  # noqa: E402

SAMPLES_PER_UI = 64
COMPARED_BITS  = 127
SOURCE         = "written by tests/cases/make_edge_runs.py"


def thinned(values, factor):
    return [round(float(value) * 1e3, 3) for value in np.asarray(values)[::factor]]


def main():
    parser = argparse.ArgumentParser(description="pulse runs, a PRBS9 segment and PRBS7 at the pads of one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--preset", default="2,15", help="pre,post of both PRBS runs")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--output", required=True)
    parser.add_argument("--note", default="", help="where the header and netlist came from")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    preset = tuple(int(code) for code in arguments.preset.split(","))
    pulses = pulse.run(arguments.header, arguments.netlist, folder, arguments.vdd)
    runs = {"prbs9": pulse.run_prbs(arguments.header, arguments.netlist, folder, arguments.vdd, 4, preset,
                                    prbs.prbs9(pulse.FIT_BITS), "prbs9"),
            "prbs7": pulse.run_prbs(arguments.header, arguments.netlist, folder, arguments.vdd, 4, preset,
                                    prbs.prbs7(COMPARED_BITS), "prbs7")}

    factor = int(round(pulse.UI / pulse.SAMPLE_STEP)) // SAMPLES_PER_UI
    case = {"source": f"{SOURCE} from transistor runs of the pulse bench's decks, {arguments.note}",
            "corner": arguments.corner, "vdd": arguments.vdd, "pre": preset[0], "post": preset[1],
            "samples_per_ui": SAMPLES_PER_UI,
            "pulse_start_ps": round(pulses["time"][0] * 1e12, 6),
            "r_term_ohm": round(pulses["r_term"], 4), "c_pad_ff": round(pulses["c_pad"] * 1e15, 3),
            "pulses_mv_per_unit": {name: thinned(pulses[name], factor)
                                   for name in ("main", "post", "pre", "main_edge", "post_edge", "pre_edge")}}
    checked = link.check_pulses(pulses)
    delay = edges.crossing_delay(checked.time, link.preset_pulse(checked, *preset))
    for name, run in runs.items():
        case[name] = {"bits": len(run["bits"]), "start_ps": round(run["time"][0] * 1e12, 6),
                      "pads_mv": thinned(run["pads"], factor),
                      "run_length_delay_ps": round(edges.run_length_delay(run["time"], run["pads"], run["bits"],
                                                                          delay) * 1e12, 4)}
    Path(arguments.output).write_text(json.dumps(case) + "\n")
    print(f"{arguments.output}: pulse and PRBS CPU "
          f"{(pulses['cpu_seconds'] + sum(run['cpu_seconds'] for run in runs.values())) / 60:.2f} min")


if __name__ == "__main__":
    main()
