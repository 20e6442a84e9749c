"""Settled interpolator step into a quadrant boundary code, as the decoder reaches it.

The decoder reaches code 24 from code 23 by moving the last unit of the even input and keeps the
selects of 23 for that word. This bench holds code 23, then code 24 with the selects of 23, then
code 23 again, each for HOLD, with the logic's controls retimed by pi_retime and the clock path
biased and loaded as in sernap_rx (the pi_step deck's circuit). A code change moves vddpi by a few
mV, which settles over 10 to 20 ns, so the phase of each hold is the mean, over the last WINDOW of
the hold, of the delay of each ck0 rising edge after the last cki rising edge. A hold whose phase
still moves by more than MAX_DRIFT across that window is not settled, and the bench fails.

    python3 -m bench.pi_settle          through signoff, which sets the corner
"""
import argparse
import sys

import numpy as np

from bench.pi_step import StepError, deck_body, moving_unit
from bench.stimulus import CLOCK_DELAY, CLOCK_LEVELS, CLOCK_PERIOD, LaneError, corner, signal, simulate
from model import measure, rawfile

PAIR = (23, 24)
HOLD = 60e-9
WINDOW = 20e-9
# drift of a hold's phase from the first to the last quarter of its window
MAX_DRIFT = 0.5e-12
# the retime register applies a word two to three ns after the logic moves it
APPLY_WITHIN = 5e-9
THRESHOLD = 0.5


class SettleError(RuntimeError):
    pass


def edge_delays(reference, edges, period=CLOCK_PERIOD):
    """Delay of each edge after the last reference edge at or before it."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1 or len(reference) < 2 or len(edges) == 0:
        raise SettleError("too few clock edges to take a phase")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise SettleError("a clock edge time is not a number")
    gaps = np.diff(reference)
    if np.any(np.abs(gaps - period) > 0.05 * period):
        raise SettleError("the reference clock misses an edge or is not at its period")
    index = np.searchsorted(reference, edges, side="right") - 1
    if np.any(index < 0):
        raise SettleError("an edge comes before the first reference edge")
    delays = edges - reference[index]
    if np.any(delays >= 1.05 * period):
        raise SettleError("an edge comes more than a period after the last reference edge")
    return delays


def hold_phase(reference, edges, start, stop, period=CLOCK_PERIOD):
    """Mean phase of the edges within [start, stop] and its drift across the window, both s."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    expected = int(round((stop - start) / period))
    if len(inside) < expected - 1:
        raise SettleError(f"{len(inside)} clock edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                          f"{expected - 1} or more expected")
    if np.any(np.abs(np.diff(inside) - period) > 0.25 * period):
        raise SettleError(f"a clock edge is missing or doubled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    delays = edge_delays(reference, inside, period)
    # phases near the end of the period stay on one side of it
    delays = delays[0] + (delays - delays[0] + period / 2) % period - period / 2
    quarter = max(1, len(delays) // 4)
    drift = float(np.mean(delays[-quarter:]) - np.mean(delays[:quarter]))
    return float(np.mean(delays)), drift


def wrapped(difference, period=CLOCK_PERIOD):
    return (difference + period / 2) % period - period / 2


def settled_steps(phases, period=CLOCK_PERIOD):
    """Steps in the direction of the walk: up from the first hold to the second, and down from the
    second to the third."""
    if len(phases) != 3:
        raise SettleError(f"{len(phases)} holds, 3 expected")
    first, boundary, back = phases
    return wrapped(boundary - first, period), wrapped(boundary - back, period)


def check_controls(changes, steps, windows):
    """Each step moves the unit's rail once, within APPLY_WITHIN after the logic, and never inside
    a measured window. A change before the first window is the retime register leaving its
    operating point (at ff_n40C_1v89 its latches start near mid-rail) and is not a step."""
    changes = np.sort(np.asarray(changes, dtype=float))
    changes = changes[changes >= windows[0][0]]
    if len(changes) != len(steps):
        raise SettleError(f"the moving unit's control changed {len(changes)} times for {len(steps)} steps")
    for change, step in zip(changes, steps):
        if not step <= change <= step + APPLY_WITHIN:
            raise SettleError(f"a control changed at {change * 1e9:.2f} ns for a step at {step * 1e9:.2f} ns")
    for start, stop in windows:
        if np.any((changes >= start) & (changes <= stop)):
            raise SettleError(f"a control changed inside the window from {start * 1e9:.1f} ns")


def hold_times(hold=HOLD, window=WINDOW, start=CLOCK_DELAY):
    """Logic steps, measured windows and the end of the run."""
    steps = [start + hold, start + 2 * hold]
    ends = [start + hold, start + 2 * hold, start + 3 * hold]
    return steps, [(end - window, end) for end in ends], ends[-1]


def run(pair):
    setup = corner()
    steps, windows, stop = hold_times()
    unit = moving_unit(pair)
    rails = [f"ctl_therm[{unit}]", f"ctl_therm_b[{unit}]"]
    name = f"pi_settle_c{pair[0]}_c{pair[1]}"
    data = simulate(setup, name, deck_body(setup, pair, steps, []), stop, ["cki", "ck0", "vddclk"] + rails,
                    levels=CLOCK_LEVELS, step="5p", max_step="20p")
    time = data["time"]
    level = THRESHOLD * float(signal(data, "vddclk")[0])
    for rail in rails:
        wave = signal(data, rail)
        changes = np.concatenate([measure.crossings(time, wave, level, edge) for edge in ("rise", "fall")])
        check_controls(changes, steps, windows)
    for start, stop in windows:
        levels = [np.interp(stop, time, signal(data, rail)) for rail in rails]
        if abs(levels[0] - levels[1]) < level:
            raise SettleError(f"the moving unit's rails are {levels[0]:.2f} and {levels[1]:.2f} V at {stop * 1e9:.1f} ns")
    reference = measure.crossings(time, signal(data, "cki"), level, "rise")
    edges = measure.crossings(time, signal(data, "ck0"), level, "rise")
    held = [hold_phase(reference, edges, start, end) for start, end in windows]
    drift = max(abs(d) for _, d in held)
    print(f"settled_drift_max_ps = {drift * 1e12:.3f}")
    for (phase, _), code in zip(held, (pair[0], pair[1], pair[0])):
        print(f"hold_c{code}_phase_ps = {phase * 1e12:.2f}")
    if drift > MAX_DRIFT:
        raise SettleError(f"a hold's phase moved by {drift * 1e12:.2f} ps across its window, so it had not settled")
    up, down = settled_steps([phase for phase, _ in held])
    print(f"settled_step_up_ps = {up * 1e12:.2f}")
    print(f"settled_step_down_ps = {down * 1e12:.2f}")
    print(f"settled_step_min_ps = {min(up, down) * 1e12:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pair", type=lambda text: tuple(int(v) for v in text.split(",")), default=PAIR)
    args = parser.parse_args()
    try:
        run(args.pair)
    except (SettleError, StepError, LaneError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
        print(f"pi_settle failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
