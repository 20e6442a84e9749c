import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.stimulus import (CLOCK_DELAY, CLOCK_EDGE, LEVELS, ROOT, TX_START, UI, LaneError, clock_lines,
                            control_lines, corner, front_end_lines, printed_figures, receiver_instance,
                            run_deck, signal, simulate, transmitter_lines)
from model import channel, measure, prbs

SETTLE_TIME = 30e-9


def pi_table(setup):
    figures = run_deck(setup, "pi", "bench/pi.sp")
    table = []
    for code in range(32):
        key = f"phase_c{code}"
        if key not in figures:
            raise LaneError(f"the pi deck printed no {key}")
        table.append(figures[key] * 1e-12)
    return np.array(table), figures


def aperture(setup):
    figures = run_deck(setup, "aperture", "bench/slicer_aperture.sp")
    if "aperture_ps" not in figures:
        raise LaneError("the aperture deck printed no aperture_ps")
    return figures["aperture_ps"] * 1e-12


def rtl_cycles():
    result = subprocess.run(["bash", "tests/rtl/run_deser16.sh"], cwd=ROOT, capture_output=True, text=True)
    figures = printed_figures(result.stdout)
    if result.returncode != 0 or "rtl_latency_cycles" not in figures:
        raise LaneError("the 8:16 stage test failed or printed no rtl_latency_cycles:\n" + result.stdout[-2000:])
    if figures.get("rtl_word_errors", 1) != 0:
        raise LaneError("the 8:16 stage test reported word errors")
    return int(figures["rtl_latency_cycles"])


def pulse_response(setup, channel_netlist):
    pulse_at = 40
    lead = [0] * 60
    with_pulse = list(lead)
    with_pulse[pulse_at] = 1
    stop = TX_START + len(lead) * UI
    vectors = ["sp", "sn"]
    levels = LEVELS[:2]

    def one(name, bits):
        body = transmitter_lines(bits) + front_end_lines(setup)
        return simulate(setup, name, body, stop, vectors, levels, (channel_netlist,))

    with ThreadPoolExecutor(2) as pool:
        single, baseline = pool.map(lambda args: one(*args), (("pulse", with_pulse), ("baseline", lead)))
    grid = np.arange(TX_START, stop, 2e-12)
    response = (np.interp(grid, single["time"], signal(single, "sp") - signal(single, "sn"))
                - np.interp(grid, baseline["time"], signal(baseline, "sp") - signal(baseline, "sn")))
    return grid - (TX_START + pulse_at * UI), response / 2


def choose_code(table, aperture_delay, centre):
    clock_rise = CLOCK_DELAY + CLOCK_EDGE / 2
    target = TX_START + centre
    distance = ((clock_rise + table + aperture_delay - target + UI / 2) % UI) - UI / 2
    # codes 16 apart sample the same phase; rounding to 1 ps makes the lower code win a near tie
    code = int(np.argmin(np.round(np.abs(distance), 12)))
    return code, float(distance[code])


def lane_run(setup, channel_netlist, code, level, bit_count):
    period = prbs.prbs7(127)
    bits = [period[k % 127] for k in range(bit_count)]
    stop = TX_START + bit_count * UI + 3e-9
    data_nodes = [f"data[{i}]" for i in range(8)]
    vectors = ["inp", "inn", "xrx.sp", "xrx.sn", "xrx.ck0", "clk250", "clk125", "i(vvdd)", "i(vvddclk)"] + data_nodes
    body = transmitter_lines(bits) + clock_lines(setup) + control_lines(setup, code, level) + receiver_instance()
    return bits, simulate(setup, "lane", body, stop, vectors, extra=(channel_netlist,))


def lane(args):
    setup = corner()
    folder = setup["dir"]
    channel_netlist = Path(channel.write(folder))
    loss = channel.loss_db(folder)
    print(f"channel_loss_db = {loss:.3f}")
    print(f"ui_ps = {UI * 1e12:.1f}")

    with ThreadPoolExecutor(3) as pool:
        table_job = pool.submit(pi_table, setup)
        aperture_job = pool.submit(aperture, setup)
        pulse_job = pool.submit(pulse_response, setup, channel_netlist)
        cycles = rtl_cycles()
        table, pi_figures = table_job.result()
        aperture_delay = aperture_job.result()
        offsets, response = pulse_job.result()

    peak = int(np.argmax(response))
    h0 = response[peak]
    pre = np.interp(offsets[peak] - UI, offsets, response)
    post = np.interp(offsets[peak] + UI, offsets, response)
    centre, opening = measure.peak_distortion_centre(offsets, response, UI)
    print(f"pulse_h0_mv = {h0 * 1e3:.1f}")
    print(f"pulse_pre_mv = {pre * 1e3:.1f}")
    print(f"pulse_post_mv = {post * 1e3:.1f}")
    print(f"pulse_peak_ps = {offsets[peak] * 1e12:.1f}")
    print(f"estimate_centre_ps = {centre * 1e12:.1f}")
    print(f"estimate_eye_mv = {2 * opening * 1e3:.1f}")
    print(f"aperture_ps = {aperture_delay * 1e12:.1f}")
    code, residual = choose_code(table, aperture_delay, centre)
    print(f"code = {code}")
    print(f"code_residual_ps = {residual * 1e12:.1f}")

    level = args.level
    bits, data = lane_run(setup, channel_netlist, code, level, args.bits)
    time = data["time"]

    pads = signal(data, "inp") - signal(data, "inn")
    pad_delay = measure.find_delay(time, pads, UI, bits)
    high, low, asymmetry = measure.pad_symmetry(time, pads, UI, pad_delay, bits)
    print(f"pad_high_mv = {high * 1e3:.1f}")
    print(f"pad_low_mv = {low * 1e3:.1f}")
    print(f"pad_asymmetry_pct = {asymmetry * 100:.2f}")

    vdd = setup["vdd"]
    settled = TX_START + SETTLE_TIME
    clk250 = signal(data, "clk250")
    words = measure.sample_bus(time, [signal(data, f"data[{i}]") for i in range(8)], clk250, vdd / 2, start=settled)
    edges = measure.crossings(time, clk250, vdd / 2, "rise")
    edges = edges[edges >= settled]
    if len(words) != len(edges):
        raise LaneError("bus words and clk250 edges disagree")

    # words after the transmitter stops carry its held last bit, not the pattern
    sent_until = TX_START + len(bits) * UI
    keep = edges <= sent_until
    words, edges = [word for word, kept in zip(words, keep) if kept], edges[keep]
    received = [bit for word in words for bit in word]
    offset, errors, compared = measure.align_and_count(received, prbs.prbs7(127))
    print(f"bits = {compared}")
    print(f"errors = {errors}")

    slicer = signal(data, "xrx.sp") - signal(data, "xrx.sn")
    slicer_delay = measure.find_delay(time, slicer, UI, bits)
    clock_edges = measure.crossings(time, signal(data, "xrx.ck0"), setup["vddclk"] / 2, "rise")
    sample_times = clock_edges[clock_edges > settled] + aperture_delay
    phase = float(np.median((sample_times - slicer_delay) % UI))
    window = time >= settled
    eye = measure.eye(time[window], slicer[window], UI, slicer_delay, bits, 2e-12, sample_phase=phase)
    print(f"eye_height_mv = {eye['height'] * 1e3:.1f}")
    print(f"eye_height_at_sample_mv = {eye['height_at_sample'] * 1e3:.1f}")
    print(f"eye_width_ui = {eye['width_ui']:.3f}")
    print(f"margin_early_ui = {eye['margin_left_ui']:.3f}")
    print(f"margin_late_ui = {eye['margin_right_ui']:.3f}")

    start, stop = edges[0], edges[-1]
    supplies = [(np.full_like(time, vdd), -signal(data, "i(vvdd)")),
                (np.full_like(time, setup["vddclk"]), -signal(data, "i(vvddclk)"))]
    energy = measure.energy_pj_per_bit(time, supplies, start, stop, 1 / UI)
    print(f"energy_pj_per_bit = {energy:.3f}")

    # the word's first bit counts from its leading crossing at the pads
    pad_boundary = measure.bit_boundary(time[window], pads[window], UI, pad_delay, bits)
    transistor_ui = measure.latency_ui(edges[0], pad_boundary, offset, UI)
    print(f"latency_transistor_ui = {transistor_ui:.2f}")
    print(f"rtl_latency_cycles = {cycles}")
    print(f"latency_ui = {transistor_ui + cycles * 8:.2f}")

    if asymmetry > 0.05:
        raise LaneError(f"pad levels are not symmetric about zero: {asymmetry * 100:.1f}% > 5%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--level", type=int, default=32)
    args = parser.parse_args()
    try:
        lane(args)
    except (LaneError, ValueError, KeyError, OSError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
