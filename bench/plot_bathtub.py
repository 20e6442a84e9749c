import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench.datasheet import DatasheetError, need, read_figures  # noqa: E402
from model.link import LinkParameters  # noqa: E402

TARGET = 12.0
FLOOR = 40.0
DATA_SLICERS = (("de", False), ("do", True))
TRAINED = ("code", "trim_de", "trim_do", "error_rate_exponent")


class PlotError(RuntimeError):
    pass


def sampling_points(parameters, code, trims):
    """Sampling phase (UI, bit k starts at k) and threshold (mV) of each data slicer at a code and its trims."""
    points = {}
    for name, odd in DATA_SLICERS:
        phase = parameters.sample_phase_ui(code, odd) - (1.0 if odd else 0.0)
        threshold = parameters.offset_mv[name] + trims[name] * parameters.trim_step_mv[name]
        points[name] = (phase, threshold)
    return points


def bathtubs(parameters, points, offsets_ui, thresholds_mv):
    """Error-rate exponents of each data slicer over phase offsets and over thresholds at its own phase."""
    curves = {}
    for name, (phase, threshold) in points.items():
        horizontal = np.array([parameters.error_rate_exponent(phase + offset, threshold) for offset in offsets_ui])
        vertical = np.array([parameters.error_rate_exponent(phase, level) for level in thresholds_mv])
        curves[name] = (horizontal, vertical)
    return curves


def opening(axis, exponents, centre, target=TARGET):
    """Width of the run about centre where the exponent reaches target, with its edges interpolated."""
    axis = np.asarray(axis, dtype=float)
    exponents = np.asarray(exponents, dtype=float)
    if axis.shape != exponents.shape or len(axis) < 3 or np.any(np.diff(axis) <= 0):
        raise PlotError("an opening needs a rising axis with one exponent at each point")
    middle = int(np.argmin(np.abs(axis - centre)))
    if exponents[middle] < target:
        return 0.0
    left = middle
    while left > 0 and exponents[left - 1] >= target:
        left -= 1
    right = middle
    while right < len(axis) - 1 and exponents[right + 1] >= target:
        right += 1
    if left == 0 or right == len(axis) - 1:
        raise PlotError("the opening reaches the end of the sweep; sweep wider")

    def crossing(inner, outer):
        fraction = (exponents[inner] - target) / (exponents[inner] - exponents[outer])
        return axis[inner] + fraction * (axis[outer] - axis[inner])

    return float(crossing(right, right + 1) - crossing(left, left - 1))


def narrowest(openings):
    """The slicer with the smaller opening, and that opening."""
    if not openings:
        raise PlotError("no opening given")
    name = min(openings, key=lambda key: openings[key])
    return name, openings[name]


def load(run):
    try:
        parameters = LinkParameters.load(run / "link.json")
    except (OSError, ValueError, TypeError) as error:
        raise PlotError(f"{run / 'link.json'} cannot be read: {error}") from None
    try:
        figures = need(read_figures(run / "command.log"), TRAINED, run / "command.log")
    except DatasheetError as error:
        raise PlotError(str(error)) from None
    trims = {name: int(figures[f"trim_{name}"]) for name, _ in DATA_SLICERS}
    return parameters, int(figures["code"]), trims, figures["error_rate_exponent"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the model bench, holding link.json and command.log")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args()

    try:
        parameters, code, trims, printed = load(args.run)
        points = sampling_points(parameters, code, trims)

        # the bench's own estimate must come back at the trained point, or the wrong codes were read
        at_point = min(parameters.error_rate_exponent(phase, threshold) for phase, threshold in points.values())
        if abs(at_point - printed) > 1e-3 * printed + 0.01:
            raise PlotError(f"the exponent at the trained point is {at_point:.2f}, the bench printed {printed:.2f}")

        offsets = np.arange(-0.75, 0.75 + 1e-9, 1 / 256)
        thresholds = np.arange(-600.0, 600.0 + 1e-9, 2.0)
        curves = bathtubs(parameters, points, offsets, thresholds)
        width = narrowest({name: opening(offsets, curves[name][0], 0.0) for name in points})
        height = narrowest({name: opening(thresholds, curves[name][1], points[name][1]) for name in points})
    except PlotError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"error_rate_exponent = {at_point:.2f}")
    print(f"opening_width_ui = {width[1]:.3f}")
    print(f"opening_height_mv = {height[1]:.1f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    for (name, _), style in zip(DATA_SLICERS, ("-", "--")):
        horizontal, vertical = curves[name]
        left.plot(offsets, -np.minimum(horizontal, FLOOR), style, linewidth=1.0, label=name)
        right.plot(thresholds, -np.minimum(vertical, FLOOR), style, linewidth=1.0, label=name)
    for axis in (left, right):
        axis.axhline(-TARGET, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylim(-FLOOR, 0.5)
        axis.set_ylabel("log10 error rate, estimate")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    left.set_xlabel("sampling phase from the trained point (UI)")
    right.set_xlabel("data slicer threshold (mV)")
    left.set_title(f"{width[1]:.3f} UI open at 1e-12 ({width[0]})", fontsize=8)
    right.set_title(f"{height[1]:.0f} mV open at 1e-12 ({height[0]})", fontsize=8)
    if args.label:
        figure.suptitle(args.label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
