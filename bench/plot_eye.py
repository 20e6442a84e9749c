import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench.stimulus import TX_START, UI  # noqa: E402
from model import measure, prbs, rawfile  # noqa: E402

SETTLE_TIME = 30e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the lane bench, holding lane.raw")
    parser.add_argument("output", type=Path)
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--label", default="")
    parser.add_argument("--aperture-ps", type=float, required=True,
                        help="slicer aperture delay that the lane printed (aperture_ps)")
    args = parser.parse_args()

    data, _ = rawfile.read(args.run / "lane.raw")
    time = data["time"]
    slicer = data["xrx.sp"] - data["xrx.sn"]
    period = prbs.prbs7(127)
    bits = [period[k % 127] for k in range(args.bits)]
    delay = measure.find_delay(time, slicer, UI, bits)
    clock = data["xrx.ck0"]
    edges = measure.crossings(time, clock, (clock.max() + clock.min()) / 2, "rise")
    edges = edges[(edges >= TX_START + SETTLE_TIME) & (edges <= TX_START + args.bits * UI)]
    sample = measure.sample_phase(edges, args.aperture_ps * 1e-12, delay, UI)
    # the lane idles after its measured run, so the eye stops where the run's bits end
    keep = (time >= TX_START + SETTLE_TIME) & (time <= TX_START + args.bits * UI)
    time, slicer = time[keep], slicer[keep]

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    grid = np.arange(time[0], time[-1], 2e-12)
    values = np.interp(grid, time, slicer)
    phase = (grid - delay + UI / 2) % (2 * UI) - UI / 2
    order = np.argsort(grid)
    traces = np.split(order, np.where(np.diff(phase[order]) < 0)[0] + 1)
    for trace in traces:
        axis.plot(phase[trace] / UI, values[trace] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    # the trained sampling instant in every bit slot on the plot
    marks = [sample / UI + shift for shift in (-1, 0, 1) if -0.5 <= sample / UI + shift <= 1.5]
    for index, mark in enumerate(marks):
        axis.axvline(mark, color="tab:red", linewidth=1.0, label="trained sampling instant" if index == 0 else None)
    axis.legend(loc="lower right", fontsize=7)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("slicer input, differential (mV)")
    axis.set_title(args.label, fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
