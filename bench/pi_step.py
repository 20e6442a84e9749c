import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench.stimulus import (CLOCK_DELAY, CLOCK_LEVELS, CLOCK_PERIOD, LaneError, bus, clock_lines, corner,
                            pi_controls, signal, simulate, slicer_load_lines)
from model import measure, rawfile

# one-code steps across a quadrant and in the opposite quadrant
PAIRS = [(0, 1), (4, 5), (7, 8), (20, 21)]
OFFSETS_PS = [0, 250, 500, 750]

SETTLE = 10e-9
STEP_PERIOD = 4e-9
# the retime register moves the clock path's controls up to 3 ns after the logic's, so the run
# goes on past the last step until that step's pulses have been judged
RETIME_ALLOWANCE = 3e-9
CONTROL_EDGE = 50e-12
CONTROL_OHM = 1000

# the eye at the slicer inputs toggles once a period, a quarter period from the sampling instants of
# the first code, which a short run finds. The slicers sample a little after their clock edge, and
# the margin left to the eye is checked against MIN_EYE_MARGIN
EYE_V = 0.25
COMMON_V = 0.35
APERTURE = 80e-12
PHASE_RUN = 9e-9
MIN_EYE_MARGIN = 150e-12

THRESHOLD = 0.5
CLOCKS = {"ck0": ("de", "ee"), "ck180": ("do", "eo")}


class StepError(RuntimeError):
    pass


# decisions

def settled_phase(edges, before, period=CLOCK_PERIOD, count=4):
    """Phase of the last rising edges before the first step, as a time of the first of them."""
    edges = np.asarray(edges, dtype=float)
    early = edges[edges < before][-count:]
    if len(early) < count:
        raise StepError(f"{len(early)} clock edges before the first step, {count} needed")
    offsets = (early - early[0]) - period * np.round((early - early[0]) / period)
    if np.max(np.abs(offsets)) > 20e-12:
        raise StepError("the clock had not settled before the first step")
    return early[0] + float(np.median(offsets))


def decisions(edges, slots, read_before, window=None):
    """For each nominal sampling slot, the index of the rising edge that samples it and the time at
    which its decision is read, or -1 where no edge lies within a quarter period of the slot."""
    edges = np.asarray(edges, dtype=float)
    window = CLOCK_PERIOD / 4 if window is None else window
    found = []
    for slot in slots:
        near = np.flatnonzero(np.abs(edges - slot) <= window)
        if len(near) > 1:
            raise StepError(f"{len(near)} clock edges within {window * 1e12:.0f} ps of the slot at {slot * 1e9:.3f} ns")
        if len(near) == 0:
            found.append((-1, np.nan))
            continue
        index = int(near[0])
        later = edges[index + 1] if index + 1 < len(edges) else slot + CLOCK_PERIOD
        found.append((index, min(later, slot + CLOCK_PERIOD) - read_before))
    return found


def count_errors(time, edges, outputs, eye, start, stop, first_step, read_before=10e-12):
    """Wrong and lost decisions of the slicers on one clock, from its settled phase on.

    Each slot is a settled edge position, and its decision is expected to equal the sign of the eye
    at that position. A slot with no edge is lost for every slicer on the clock."""
    phase = settled_phase(edges, first_step)
    first = int(np.ceil((start - phase) / CLOCK_PERIOD))
    last = int(np.floor((stop - phase) / CLOCK_PERIOD))
    if last <= first:
        raise StepError("no sampling slot inside the measured window")
    slots = phase + CLOCK_PERIOD * np.arange(first, last + 1)
    expected = np.sign(np.interp(slots + APERTURE, time, eye))
    if np.any(expected == 0):
        raise StepError("the eye is zero at a sampling slot")
    lost = 0
    wrong = 0
    wrong_before = 0
    taken = 0
    for (index, read), want, slot in zip(decisions(edges, slots, read_before), expected, slots):
        if index < 0:
            lost += len(outputs)
            continue
        for positive, negative in outputs:
            got = np.sign(np.interp(read, time, positive) - np.interp(read, time, negative))
            taken += 1
            if got != want:
                if slot < first_step:
                    wrong_before += 1
                wrong += 1
    if wrong_before:
        raise StepError(f"{wrong_before} wrong decisions before the first step, so the slicers do not follow the eye")
    return {"slots": len(slots), "decisions": taken, "wrong": wrong, "lost": lost}


def eye_margin(slots_phase, transitions, period=CLOCK_PERIOD):
    """Least distance from a settled sampling instant to an eye transition, modulo half a period."""
    half = period / 2
    gaps = (np.asarray(transitions)[:, None] - np.asarray(slots_phase)[None, :] - APERTURE) % half
    return float(np.min(np.minimum(gaps, half - gaps)))


def pulse_widths(time, wave, level, start, stop):
    """High and low times between the rising and falling crossings inside the window."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    highs = [falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)]
    lows = [rises[rises > f][0] - f for f in falls[:-1] if np.any(rises > f)]
    if not highs or not lows:
        raise StepError("no complete clock pulse inside the window")
    return min(highs), min(lows)


# deck

def step_times(offsets_ps, start=None, period=STEP_PERIOD):
    """One step a period at each offset in turn, away from the first code and back, so that each
    direction meets every second offset."""
    start = CLOCK_DELAY + SETTLE if start is None else start
    return [start + index * period + offset * 1e-12 for index, offset in enumerate(offsets_ps)]


def step_controls(pair):
    """Controls at the lower code and one step above it, as the decoder applies them: one unit moves
    and the selects stay, so the boundary code above a quadrant keeps its empty input's select."""
    low, high = pair
    if high != low + 1 or not 0 <= low < 31:
        raise StepError(f"codes {low} and {high} are not one step apart")
    before = pi_controls(low)
    quadrant = low // 8
    fine = high - 8 * quadrant
    units = fine if quadrant % 2 == 0 else 8 - fine
    after = {"pi_sel": list(before["pi_sel"]), "therm": [1 if k < units else 0 for k in range(8)]}
    return before, after


def control_sources(setup, pair, times, direct=False):
    """The logic's controls, stepping at the given instants. Only the true rails are driven into the
    retime register, which makes the complements; without it both rails drive the clock path."""
    low, high = step_controls(pair)
    rail = setup["vddclk"] if direct else setup["vdd"]
    lines = []

    def source(name, node, first, second):
        if first == second:
            lines.append(f"v{name} {name}_drive 0 {rail if first else 0}")
        else:
            points = [(0.0, first)]
            value = first
            for time in times:
                points += [(time, value), (time + CONTROL_EDGE, 1 - value)]
                value = 1 - value
            lines.append(f"v{name} {name}_drive 0 pwl(" + " ".join(f"{t:.5e} {rail * v}" for t, v in points) + ")")
        lines.append(f"r{name} {name}_drive {node} {CONTROL_OHM}")

    prefix = "ctl_" if direct else "pi_"
    for i, (first, second) in zip((1, 0), zip(low["pi_sel"], high["pi_sel"])):
        source(f"sel{i}", f"{prefix}sel[{i}]", first, second)
        if direct:
            source(f"sel_b{i}", f"ctl_sel_b[{i}]", 1 - first, 1 - second)
    for k, (first, second) in enumerate(zip(low["therm"], high["therm"])):
        source(f"therm{k}", f"{prefix}therm[{k}]", first, second)
        if direct:
            source(f"therm_b{k}", f"ctl_therm_b[{k}]", 1 - first, 1 - second)
    return lines


def eye_transitions(phase, stop):
    """Eye transitions a quarter period after a sampling instant of the clock at phase."""
    first = phase + APERTURE + CLOCK_PERIOD / 4
    first -= CLOCK_PERIOD * np.floor((first - CLOCK_DELAY) / CLOCK_PERIOD)
    return list(first + CLOCK_PERIOD * np.arange(int((stop - first) / CLOCK_PERIOD) + 1))


def eye_lines(setup, transitions):
    vdd = setup["vdd"]
    common = vdd - COMMON_V
    points = [(0.0, 1)]
    sign = 1
    for time in transitions:
        points += [(time, sign), (time + 50e-12, -sign)]
        sign = -sign
    lines = []
    for node, polarity in (("inp", 1), ("inn", -1)):
        pwl = " ".join(f"{t:.5e} {common + polarity * s * EYE_V / 2:.4f}" for t, s in points)
        lines.append(f"v{node} {node} 0 pwl({pwl})")
    return lines


# the operating point can leave a latch of a retime flop metastable, which holds both rails of its
# control high and can stop the ck0d edge that would resolve it (codes 4 and 5 at
# ss_n40C_1v71), so both latches of both flops of every control start holding the code. These are
# the latch nodes of the kit's extracted dfxtp_1 and dfxbp_1 that follow d, then those that invert it
RETIME_TRUE_NODES = ("a_634_159_net", "a_891_413_net")
RETIME_INVERTED_NODES = ("a_466_413_net", "a_1059_315_net")


def retime_nodesets(vdd, controls):
    """Nodesets that start both flops of every control in pi_retime holding the controls."""
    bits = {9: controls["pi_sel"][0], 8: controls["pi_sel"][1]}
    bits.update(enumerate(controls["therm"]))
    lines = []
    for index, bit in sorted(bits.items(), reverse=True):
        values = [f"v(xretime.{flop}[{index}].{node})={vdd * level:g}"
                  for flop in ("xfirst", "xsecond")
                  for nodes, level in ((RETIME_TRUE_NODES, bit), (RETIME_INVERTED_NODES, 1 - bit))
                  for node in nodes]
        lines.append(".nodeset " + " ".join(values))
    return lines


def deck_body(setup, pair, times, transitions, direct=False):
    vdd = setup["vdd"]
    lines = ["vvdd vdd 0 {vdd}", "vvddclk vddclk 0 {vddclk}", "ibias 0 iref 20u",
             "xbias iref vbn_ctle vbn_pi vdd 0 rx_bias", ""]
    lines += clock_lines(setup) + [""] + control_sources(setup, pair, times, direct) + [""]
    if not direct:
        lines += ["xretime ck0d " + bus("pi_sel", 2) + " " + bus("pi_therm", 8),
                  "+ " + bus("ctl_sel", 2) + " " + bus("ctl_sel_b", 2) + " " + bus("ctl_therm", 8) + " " + bus("ctl_therm_b", 8),
                  "+ vdd 0 pi_retime"] + retime_nodesets(setup["vdd"], step_controls(pair)[0]) + [""]
    lines += eye_lines(setup, transitions) + [
        "",
        "xclock cki ckq ckib ckqb " + bus("ctl_sel", 2) + " " + bus("ctl_sel_b", 2),
        "+ " + bus("ctl_therm", 8),
        "+ " + bus("ctl_therm_b", 8),
        "+ ck_en0 ck_en180 vbn_pi ck0 ck180 ck0d ck180d vddclk 0 clock_path",
        "xroute ck0 ck180 ck0d ck180d 0 clock_route",
        "",
    ] + slicer_load_lines(vdd) + [
        "",
        f"vrst rst_source 0 pwl(0 0 {CLOCK_DELAY + 3e-9:.4e} 0 {CLOCK_DELAY + 3.1e-9:.4e} {vdd})",
        "rrst rst_source rst_n 1k",
        "xdeser de do ee eo ck0d ck180d rst_n vdd ck_en0 ck_en180",
        "+ data7 data6 data5 data4 data3 data2 data1 data0",
        "+ err7 err6 err5 err4 err3 err2 err1 err0",
        "+ clk250 clk125 vdd 0 deser",
    ]
    return lines


def moving_unit(pair):
    low, high = step_controls(pair)
    return next(k for k, (a, b) in enumerate(zip(low["therm"], high["therm"])) if a != b)


def simulate_pair(setup, pair, offsets_ps, direct=False):
    name = f"pi_step_c{pair[0]}_c{pair[1]}"
    unit = moving_unit(pair)
    vectors = ["cki", "ck0", "ck180", "inp", "inn", "vddclk", f"ctl_therm[{unit}]", f"ctl_therm_b[{unit}]"]

    # phase of the first code, with the controls held and an eye that never moves
    still = deck_body(setup, pair, [], [], direct)
    data = simulate(setup, f"{name}_phase", still, CLOCK_DELAY + PHASE_RUN, vectors, levels=CLOCK_LEVELS,
                    step="5p", max_step="20p")
    level = THRESHOLD * float(signal(data, "vddclk")[0])
    rails = [float(signal(data, rail)[0]) for rail in (f"ctl_therm[{unit}]", f"ctl_therm_b[{unit}]")]
    if abs(rails[0] - rails[1]) < level:
        raise StepError(f"the moving unit's control starts at {rails[0]:.2f} V and its complement at {rails[1]:.2f} V")
    phase = settled_phase(measure.crossings(data["time"], signal(data, "ck0"), level, "rise"),
                          CLOCK_DELAY + PHASE_RUN)

    times = step_times(offsets_ps)
    stop = times[-1] + STEP_PERIOD + RETIME_ALLOWANCE
    transitions = eye_transitions(phase, stop)
    vectors += [f"{output}{suffix}" for outputs in CLOCKS.values() for output in outputs for suffix in ("", "_b")]
    data = simulate(setup, name, deck_body(setup, pair, times, transitions, direct), stop, vectors,
                    levels=CLOCK_LEVELS, step="5p", max_step="20p")
    return data, pair, times, transitions, stop


def applied_after(control_edges, clock_edges):
    """Time from the last rising clock edge to each change of a control."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    after = []
    for when in control_edges:
        before = clock_edges[clock_edges <= when]
        if len(before) == 0:
            raise StepError(f"a control changes at {when * 1e9:.3f} ns, before the first clock edge")
        after.append(when - before.max())
    return after


def control_instants(rails, clock_edges):
    """Time from the last rising edge of any of the clocks to each change of every rail."""
    edges = np.concatenate([np.asarray(found, dtype=float) for found in clock_edges.values()])
    return [after for changes in rails.values() for after in applied_after(changes, edges)]


def measure_pair(data, pair, times, transitions, stop):
    time = data["time"]
    level = THRESHOLD * float(signal(data, "vddclk")[0])
    eye = signal(data, "inp") - signal(data, "inn")
    start = times[0] - 3e-9
    result = {"wrong": 0, "lost": 0, "decisions": 0, "steps": []}
    phases = []
    for clock, names in CLOCKS.items():
        wave = signal(data, clock)
        edges = measure.crossings(time, wave, level, "rise")
        phases.append(settled_phase(edges, times[0]))
        outputs = [(signal(data, name), signal(data, f"{name}_b")) for name in names]
        counts = count_errors(time, edges, outputs, eye, start, stop - CLOCK_PERIOD, times[0])
        for key in ("wrong", "lost", "decisions"):
            result[key] += counts[key]
        high, low = pulse_widths(time, wave, level, start, stop - CLOCK_PERIOD)
        result[f"{clock}_high"] = high
        result[f"{clock}_low"] = low
    result["eye_margin"] = eye_margin(phases, transitions)
    if result["eye_margin"] < MIN_EYE_MARGIN:
        raise StepError(f"a sampling edge lies {result['eye_margin'] * 1e12:.0f} ps from an eye transition")
    clock_edges = {clock: measure.crossings(time, signal(data, clock), level, "rise") for clock in CLOCKS}
    unit = moving_unit(pair)
    rails = {}
    for rail in (f"ctl_therm[{unit}]", f"ctl_therm_b[{unit}]"):
        control = signal(data, rail)
        changes = np.sort(np.concatenate([measure.crossings(time, control, level, edge) for edge in ("rise", "fall")]))
        # only the steps count; the register starts holding the first code
        changes = changes[changes > times[0]]
        if len(changes) != len(times):
            raise StepError(f"{rail} changed {len(changes)} times for {len(times)} steps")
        if changes[-1] + 2 * CLOCK_PERIOD > stop - CLOCK_PERIOD:
            raise StepError("the last step reached the clock path too late for its pulses to be judged")
        rails[rail] = changes
    result["steps"] = applied_after(rails[f"ctl_therm[{unit}]"], clock_edges["ck0"])
    result["after_edge"] = control_instants(rails, clock_edges)
    return result


def run(args):
    setup = corner()
    with ThreadPoolExecutor(len(args.pairs)) as pool:
        jobs = {pair: pool.submit(simulate_pair, setup, pair, args.offsets, args.direct) for pair in args.pairs}
        results = {pair: measure_pair(*job.result()) for pair, job in jobs.items()}
    total_wrong = sum(r["wrong"] for r in results.values())
    total_lost = sum(r["lost"] for r in results.values())
    for pair, result in results.items():
        name = f"c{pair[0]}_c{pair[1]}"
        print(f"wrong_{name} = {result['wrong']}")
        print(f"lost_{name} = {result['lost']}")
        print(f"decisions_{name} = {result['decisions']}")
        for clock in CLOCKS:
            print(f"{clock}_high_{name}_ps = {result[f'{clock}_high'] * 1e12:.1f}")
            print(f"{clock}_low_{name}_ps = {result[f'{clock}_low'] * 1e12:.1f}")
        print(f"eye_margin_{name}_ps = {result['eye_margin'] * 1e12:.1f}")
        print(f"applied_{name}_after_ck0_min_ps = {min(result['steps']) * 1e12:.1f}")
        print(f"applied_{name}_after_ck0_max_ps = {max(result['steps']) * 1e12:.1f}")
    applied = [after for result in results.values() for after in result["steps"]]
    print(f"applied_after_ck0_min_ps = {min(applied) * 1e12:.1f}")
    print(f"applied_after_ck0_max_ps = {max(applied) * 1e12:.1f}")
    after_edge = [after for result in results.values() for after in result["after_edge"]]
    print(f"control_after_edge_min_ps = {min(after_edge) * 1e12:.1f}")
    print(f"step_wrong = {total_wrong}")
    print(f"step_lost = {total_lost}")
    print(f"step_errors = {total_wrong + total_lost}")
    print(f"narrowest_high_ps = {min(min(r['ck0_high'], r['ck180_high']) for r in results.values()) * 1e12:.1f}")
    print(f"narrowest_low_ps = {min(min(r['ck0_low'], r['ck180_low']) for r in results.values()) * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pairs", type=lambda text: tuple(int(v) for v in text.split(",")), nargs="+",
                        default=PAIRS)
    parser.add_argument("--offsets", type=float, nargs="+", default=OFFSETS_PS)
    parser.add_argument("--direct", action="store_true", help="controls straight into the clock path, no retime")
    args = parser.parse_args()
    try:
        run(args)
    except (StepError, LaneError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
        print(f"pi_step failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
