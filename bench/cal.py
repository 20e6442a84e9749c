import sys
from pathlib import Path

import numpy as np

from bench.stimulus import TX_START, UI, LaneError, corner, front_end_lines, signal, simulate, transmitter_lines
from model import channel, prbs

BITS = 160
SETTLE = 10e-9
PRBS_UI = 127
QUIET_UI = 16


def calibration_run(setup, channel_netlist, bits):
    """Slicer-input differential with cal asserted: peak and mean with PRBS7 at the pads, then at rest."""
    # the pads stay at rest for eight whole clock periods of slicer kickback before the data starts,
    # which stand for a run without data
    quiet_start = TX_START + SETTLE
    data_start = quiet_start + QUIET_UI * UI
    window_start = data_start + SETTLE
    stop = window_start + (PRBS_UI + 1) * UI
    body = transmitter_lines(bits, start=data_start) + front_end_lines(setup, cal="cal")
    body.append(f"vcal cal 0 {setup['vdd']}")
    data = simulate(setup, "cal_data", body, stop, ["sp", "sn"],
                    levels=["spice/front_end.spice", "spice/slicer_bank.spice"], extra=(channel_netlist,))
    differential = signal(data, "sp") - signal(data, "sn")
    quiet = window_stats(data["time"], differential, quiet_start, data_start)
    # one whole PRBS7 period, so the data itself averages to a known mean
    with_data = window_stats(data["time"], differential, window_start, window_start + PRBS_UI * UI)
    return with_data, quiet


def window_stats(time, values, start, stop, step=1e-12):
    """Peak magnitude and mean of a signal over [start, stop], on a uniform grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise LaneError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise LaneError("signal has non-finite values or time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise LaneError("the averaging window lies outside the waveform")
    grid = np.arange(start, stop, step)
    sampled = np.interp(grid, time, values)
    return float(np.max(np.abs(sampled))), float(np.mean(sampled))


def main():
    try:
        setup = corner()
        channel_netlist = Path(channel.write(setup["dir"]))
        period = prbs.prbs7(127)
        data_bits = [period[k % PRBS_UI] for k in range(BITS)]
        (peak, mean), (quiet_peak, quiet_mean) = calibration_run(setup, channel_netlist, data_bits)
    except (LaneError, OSError, ValueError, KeyError) as error:
        print(f"cal failed: {error}", file=sys.stderr)
        return 1
    print(f"feedthrough_peak_mv = {peak * 1e3:.3f}")
    print(f"feedthrough_mean_mv = {mean * 1e3:.3f}")
    print(f"quiet_mean_mv = {quiet_mean * 1e3:.3f}")
    print(f"quiet_peak_mv = {quiet_peak * 1e3:.3f}")
    print(f"mean_shift_mv = {abs(mean - quiet_mean) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
