import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/clock_path.toml"
LIMITS = ROOT / "signoff" / "clock_path.limits.toml"
BENCH = "pi"
CORNERS = ("ss_n40C_1v71", "ff_n40C_1v89")
NOMINAL_UA = 20.0
POINTS_UA = (18.0, 20.0, 22.0)

# the rows of the pi deck that the sweep holds at each point
ROWS = ("pi_step_min_drawn", "pi_step_max_drawn", "slicer_clock_high", "slicer_clock_low")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
OUT = Path("build/iref_sweep")


class SweepError(RuntimeError):
    pass


def rows(text):
    """Figure and bounds of each swept row, from the locked limits."""
    specs = {spec["name"]: spec for spec in tomllib.loads(text).get("spec", [])}
    missing = [name for name in ROWS if name not in specs]
    if missing:
        raise SweepError(f"rows not in the limits: {', '.join(missing)}")
    table = {}
    for name in ROWS:
        spec = specs[name]
        bench, _, figure = spec["figure"].partition(".")
        if bench != BENCH or not figure:
            raise SweepError(f"row {name} is not a {BENCH} figure")
        if "min" not in spec and "max" not in spec:
            raise SweepError(f"row {name} has no bound")
        table[name] = (figure, spec.get("min"), spec.get("max"))
    return table


def figures(log):
    """name = value lines that the deck echoed into its ngspice log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def judge(found, table):
    """Failed rows of one point; a figure that is missing or not finite fails its row."""
    failed = []
    for name, (figure, low, high) in table.items():
        value = found.get(figure)
        if value is None or value != value or value in (float("inf"), float("-inf")):
            failed.append(name)
        elif (low is not None and value < low) or (high is not None and value > high):
            failed.append(name)
    return failed


def tolerance(results, nominal=NOMINAL_UA):
    """Lowest and highest current of the passing run of points that holds the nominal one."""
    points = sorted(results)
    if nominal not in results:
        raise SweepError("the nominal current was not run")
    if results[nominal]:
        return None
    start = end = points.index(nominal)
    while start > 0 and not results[points[start - 1]]:
        start -= 1
    while end < len(points) - 1 and not results[points[end + 1]]:
        end += 1
    return points[start], points[end]


def common(spans):
    """The currents that every corner holds."""
    if not spans or any(span is None for span in spans):
        return None
    low = max(span[0] for span in spans)
    high = min(span[1] for span in spans)
    return (low, high) if low <= high else None


def run_point(corner, microamps):
    """Figures of one run of the deck, in a folder of its own, because signoff empties the folder
    that it is given and both corners can run at once."""
    out = OUT / f"{corner}_{microamps:g}u"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)]
    folder = corner
    if microamps != NOMINAL_UA:
        command += ["--at", f"iref={microamps:g}u"]
        folder = f"{corner}_iref_{microamps:g}u"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff exits 1 when a row misses, which the sweep judges itself from the figures
    if result.returncode not in (0, 1):
        raise SweepError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    log = ROOT / out / "spec" / BENCH / folder / "run.log"
    if not log.is_file():
        raise SweepError(f"{log} not written")
    return figures(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--points", type=float, nargs="+", default=list(POINTS_UA))
    args = parser.parse_args(argv)
    table = rows(LIMITS.read_text())
    if NOMINAL_UA not in args.points:
        raise SweepError("the points must hold the nominal current")

    held = {}
    for corner in args.corner or CORNERS:
        results = {}
        for microamps in sorted(args.points):
            found = run_point(corner, microamps)
            results[microamps] = judge(found, table)
            values = "  ".join(f"{figure} = {found.get(figure, float('nan')):.1f}" for figure, _, _ in table.values())
            verdict = "held" if not results[microamps] else "missed " + ", ".join(results[microamps])
            print(f"{corner}  iref = {microamps:g} uA  {values}  {verdict}", flush=True)
        held[corner] = tolerance(results)

    for corner, span in held.items():
        if span is None:
            print(f"{corner}  the rows miss at the nominal current")
        else:
            print(f"{corner}  rows held from {span[0]:g} to {span[1]:g} uA")
    span = common(list(held.values()))
    if span is None:
        print("no current holds the rows at every corner swept")
        return 1
    print(f"iref_low_ua = {span[0]:g}")
    print(f"iref_high_ua = {span[1]:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"iref_sweep: {error}", file=sys.stderr)
        sys.exit(1)
