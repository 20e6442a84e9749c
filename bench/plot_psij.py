import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

EDGES = "psij_edges.json"
BIN_PS = 1.0


class PlotError(RuntimeError):
    pass


def load(run):
    """Edge-time errors of the psij bench and the model's prediction at the same code, from one run folder."""
    path = run / EDGES
    if not path.exists():
        raise PlotError(f"{path} is missing; the psij bench writes it")
    edges = json.loads(path.read_text())
    for key in ("corner", "code", "errors_ps", "source"):
        if key not in edges:
            raise PlotError(f"{path} has no '{key}'")
    prediction = run / f"psij_model_c{edges['code']}.json"
    if not prediction.exists():
        raise PlotError(f"{prediction} is missing; model.psij.predict writes it")
    model = json.loads(prediction.read_text())
    for key in ("time_ps", "density", "deterministic_density", "pp_ps", "sigma_ps", "worst_clock"):
        if key not in model:
            raise PlotError(f"{prediction} has no '{key}'")
    return edges, model


def histogram(errors_ps, bin_ps=BIN_PS):
    """Density per ps of edge-time errors about their mean."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise PlotError("too few edge errors to plot")
    errors = errors - errors.mean()
    low, high = np.floor(errors.min() / bin_ps) - 1, np.ceil(errors.max() / bin_ps) + 1
    bins = np.arange(low, high + 1) * bin_ps
    density, bins = np.histogram(errors, bins=bins, density=True)
    return bins, density


def run_name(run):
    folder = run.resolve()
    root = Path(__file__).resolve().parent.parent
    return str(folder.relative_to(root)) if folder.is_relative_to(root) else str(folder)


def plot(run, output, name=None):
    edges, model = load(run)
    clock = model["worst_clock"]
    if clock not in edges["errors_ps"]:
        raise PlotError(f"the bench recorded no edges of {clock}")
    errors = edges["errors_ps"][clock]
    bins, counts = histogram(errors)
    measured = float(np.ptp(errors))

    figure, axis = plt.subplots(figsize=(5, 3.8), dpi=100)
    axis.stairs(counts, bins, fill=True, color="tab:gray", alpha=0.5,
                label=f"ngspice, {len(errors)} edges, {measured:.1f} ps pp")
    axis.plot(model["time_ps"], model["deterministic_density"], color="tab:blue", linewidth=0.8,
              label=f"model, deterministic, {model['pp_ps'][clock]:.1f} ps pp")
    axis.plot(model["time_ps"], model["density"], color="tab:red", linewidth=1.2,
              label=f"model with {model['sigma_ps']:.1f} ps rms Gaussian")
    axis.set_xlabel(f"{clock} edge-time error (ps)")
    axis.set_ylabel("density (1/ps)")
    top = max(float(np.max(counts)), float(np.max(model["density"])))
    axis.set_ylim(0, 1.15 * top)
    axis.set_title(f"{edges['corner']}, code {edges['code']}, {edges['source']}\nrun {name or run_name(run)}", fontsize=8)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2, frameon=False)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the psij bench")
    parser.add_argument("output", type=Path, nargs="?", default=Path("doc/psij_ss_n40C.png"))
    parser.add_argument("--name", help="run named in the title, when the files were moved from its folder")
    args = parser.parse_args()
    try:
        plot(args.run, args.output, args.name)
    except (PlotError, OSError, ValueError) as error:
        print(f"plot_psij failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
