#!/usr/bin/env python3
# ==============================================================================
# plot_training.py  DCC calibration trace of tx_ctrl on a plant
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from calibrate import calibrate  # noqa: E402
from dipdrive.plant import offset_bounds  # noqa: E402


def draw(trace, result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [row[0] / 1000 for row in trace]
    code = [row[1] for row in trace]
    swap = [row[2] for row in trace]
    decision = [row[3] for row in trace]

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    axes.step(time, code, where="post", color="tab:blue", linewidth=1.0, label="DCC code at each strobe")
    for order, marker in ((0, "o"), (1, "s")):
        for level, colour in ((0, "tab:orange"), (1, "tab:green")):
            picked = [index for index in range(len(trace)) if swap[index] == order and decision[index] == level]
            if picked:
                axes.plot([time[index] for index in picked], [code[index] for index in picked], marker,
                          markersize=3.5, color=colour, linestyle="none",
                          label=f"swap {order}, dcd_out {level}")
    ending = ", range-out, parked" if result["range_flag"] and result["parked"] else ""
    axes.axhline(result["code"], color="black", linewidth=0.8, linestyle="--",
                 label=f"final code {result['code']} (flips {result['flip0']}, {result['flip1']}{ending})")
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("DCC code")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6.5, loc="best")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="calibration trace of tx_ctrl on a DCC plant")
    parser.add_argument("plant", help="plant JSON written by the model bench (plant.json)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--offset-mv", type=float, default=None,
                        help="detector offset; default the plant's high bound, mean + 3 sigma")
    parser.add_argument("--folder", default="build/training")
    arguments = parser.parse_args()

    plant = json.loads(Path(arguments.plant).read_text())
    offset = offset_bounds(plant)[1] if arguments.offset_mv is None else arguments.offset_mv
    result = calibrate(plant, offset, Path(arguments.folder))
    if not result["done"]:
        raise SystemExit(f"plot_training: the calibration did not finish: {result}")
    title = f"tx_ctrl calibration, {plant['corner']} plant, detector offset {offset:+.1f} mV"
    draw(result["trace"], result, arguments.output, title)
    print(f"code = {result['code']}")
    print(f"strobes = {len(result['trace'])}")
    print(f"range_flag = {result['range_flag']}")
    print(f"parked = {result['parked']}")


if __name__ == "__main__":
    main()
