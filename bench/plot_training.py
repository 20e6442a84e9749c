import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def trace_series(result):
    trace = result.get("trace")
    if not trace:
        raise ValueError("the training result holds no trace")
    keys = ("word", "pi_code", "level", "n", "state", "phase_error")
    missing = [key for key in keys if key not in trace[0]]
    if missing:
        raise ValueError(f"the trace lacks {', '.join(missing)}")

    # the settle step is quiet, so the plot starts a little before calibration
    start = next((k for k, entry in enumerate(trace) if entry["state"] not in ("off", "settle")), None)
    if start is None:
        raise ValueError("the sequencer never left settling")
    start = max(0, start - 256)
    return {key: [entry[key] for entry in trace[start:]] for key in keys}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("result", type=Path, help="result.json of one training run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args()

    try:
        series = trace_series(json.loads(args.result.read_text()))
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.4))
    words = series["word"]
    rows = (("pi_code", "PI code"), ("level", "level L (code)"), ("n", "phase offset n"),
            ("phase_error", "phase error (UI)"))
    for axis, (key, label) in zip(axes, rows):
        axis.step(words, series[key], where="post", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)

    # state boundaries
    for k in range(1, len(words)):
        if series["state"][k] != series["state"][k - 1]:
            for axis in axes:
                axis.axvline(words[k], color="grey", linewidth=0.5, linestyle=":")
            axes[0].annotate(series["state"][k], (words[k], 1.02), xycoords=("data", "axes fraction"), fontsize=7)
    axes[-1].set_xlabel("word (8 ns)")
    if args.label:
        figure.suptitle(args.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
