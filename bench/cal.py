import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.stimulus import TX_START, UI, LaneError, corner, front_end_lines, signal, simulate, transmitter_lines
from model import channel, prbs

BITS = 160
SETTLE = 10e-9


def calibration_run(setup, channel_netlist, name, bits, level_v):
    stop = TX_START + SETTLE + 128 * UI
    body = transmitter_lines(bits, level_v=level_v) + front_end_lines(setup, cal="cal")
    body.append(f"vcal cal 0 {setup['vdd']}")
    data = simulate(setup, name, body, stop, ["sp", "sn"], levels=["spice/front_end.spice", "spice/slicer_bank.spice"],
                    extra=(channel_netlist,))
    differential = signal(data, "sp") - signal(data, "sn")
    # one whole PRBS7 period, so the data itself averages to a known mean
    return window_stats(data["time"], differential, TX_START + SETTLE, TX_START + SETTLE + 127 * UI)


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
        data_bits = [period[k % 127] for k in range(BITS)]
        with ThreadPoolExecutor(2) as pool:
            with_data = pool.submit(calibration_run, setup, channel_netlist, "cal_data", data_bits, 1.0)
            without = pool.submit(calibration_run, setup, channel_netlist, "cal_quiet", data_bits, 0.0)
            peak, mean = with_data.result()
            quiet_peak, quiet_mean = without.result()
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
