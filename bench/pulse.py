import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.stimulus import CLOCK_EDGE, UI, LaneError, corner, signal, simulate, transmitter_lines
from model import channel, pulse

LEAD_BITS = 60
PULSE_BIT = 40
START = 25e-9
LEVELS = ["spice/front_end.spice"]


def receiver_lines(setup):
    vdd = setup["vdd"]
    zero_trim = " ".join(["0"] * 6)
    lines = [
        "xfront inp inn sp sn iref vbn_pi 0 0 0 vdd 0 front_end",
        "vvdd vdd 0 {vdd}",
        "ibias 0 iref 20u",
    ]

    # four slicers as in the lane, aux inputs on a fixed tap of a string across vdd
    lines += [
        f"vref ref_source 0 {vdd * 334 / 462:.4f}",
        "rref ref_source lvl_ref 3.5k",
        "cref lvl_ref 0 220f",
    ]
    for name, clock in (("de", "ck0"), ("do", "ck180"), ("ee", "ck0"), ("eo", "ck180")):
        lines.append(f"x{name} {clock} sp sn lvl_ref lvl_ref {zero_trim} {name} {name}_b vdd 0 slicer")

    for name, delay in (("ck0", 0.2e-9), ("ck180", 0.7e-9)):
        lines.append(f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.3e} {CLOCK_EDGE} {CLOCK_EDGE} 0.45n 1n)")
        lines.append(f"r{name} {name}_source {name} 50")
    return lines


def run(setup, name, bits, channel_netlist, levels):
    stop = START + len(bits) * UI
    body = transmitter_lines(bits, start=START) + receiver_lines(setup)
    return simulate(setup, name, body, stop, ["sp", "sn", "i(vvdd)"], levels=levels, extra=(channel_netlist,),
                    supplies=("i(vvdd)",))


def check_settled(name, time, common, start, vdd):
    """The slicer-input common mode must sit below vdd and move under 2 mV in the 20 ns before start."""
    time = np.asarray(time, dtype=float)
    common = np.asarray(common, dtype=float)
    if time.ndim != 1 or time.shape != common.shape or not np.all(np.isfinite(common)):
        raise LaneError(f"{name}: common mode and time are garbled")
    if time[0] > start - 20e-9 or time[-1] < start:
        raise LaneError(f"{name}: the waveform does not cover the 20 ns before the pattern")
    early, late = np.interp([start - 20e-9, start], time, common)
    if not vdd - 0.7 < late < vdd - 0.1 or abs(late - early) > 2e-3:
        raise LaneError(f"{name}: slicer inputs at {late:.3f} V common mode, {abs(late - early) * 1e3:.1f} mV "
                        f"from 20 ns earlier, so the front end has not settled")


def pulse_response(setup, channel_netlist, levels=LEVELS):
    """One +1 bit against a run of -1 bits at the slicer inputs, as (offsets from the bit, response / 2)."""
    lead = [0] * LEAD_BITS
    with_pulse = list(lead)
    with_pulse[PULSE_BIT] = 1

    with ThreadPoolExecutor(2) as pool:
        single, baseline = pool.map(lambda job: run(setup, job[0], job[1], channel_netlist, levels),
                                    (("pulse", with_pulse), ("baseline", lead)))

    for name, data in (("pulse", single), ("baseline", baseline)):
        check_settled(name, data["time"], (signal(data, "sp") + signal(data, "sn")) / 2, START, setup["vdd"])

    stop = START + LEAD_BITS * UI
    grid = np.arange(START, stop, 2e-12)
    response = (np.interp(grid, single["time"], signal(single, "sp") - signal(single, "sn"))
                - np.interp(grid, baseline["time"], signal(baseline, "sp") - signal(baseline, "sn")))
    return grid - (START + PULSE_BIT * UI), response / 2


def main():
    try:
        setup = corner()
        channel_netlist = Path(channel.write(setup["dir"]))
        offsets, response = pulse_response(setup, channel_netlist)
        centre = pulse.eye_centre(offsets, response, UI)
        found = pulse.cursors(offsets, response, UI, centre)
    except (LaneError, OSError, ValueError) as error:
        print(f"pulse failed: {error}", file=sys.stderr)
        return 1

    ratio = found.post / found.main
    print(f"pulse_h0_mv = {found.main * 1e3:.2f}")
    print(f"pulse_hm1_mv = {found.pre * 1e3:.2f}")
    print(f"pulse_h1_mv = {found.post * 1e3:.2f}")
    print(f"pulse_h1_ratio = {ratio:.4f}")
    print(f"pulse_h1_ratio_abs = {abs(ratio):.4f}")
    print(f"centre_ps = {centre * 1e12:.1f}")
    print(f"balance_slope_mv_per_ui = {pulse.balance_slope(offsets, response, UI, centre) * 1e3:.2f}")

    # a response with no balance near the centre leaves the detector nothing to lock to
    try:
        offset = pulse.mm_lock_offset(offsets, response, UI, centre)
    except ValueError as error:
        print(f"pulse failed: {error}", file=sys.stderr)
        return 1
    print(f"mm_offset_ui = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
