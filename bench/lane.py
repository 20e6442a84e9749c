import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import pulse as pulse_bench
from bench.stimulus import (LEVELS, ROOT, TX_START, UI, LaneError, clock_lines, control_lines, corner,
                            operating_point, preamble, printed_figures, receiver_instance, run_deck, signal,
                            simulate, transmitter_lines)
from model import blocks, channel, measure, prbs, psij, pulse, wake
from model.link import CODES, LEVEL_CODES, SLICERS, Link

SETTLE_TIME = 20e-9
WORKERS = 2

# idle and wake, in a transient of their own: the logic's idle stops the slicer clocks and the
# CTLE for 100 ns, one word after the settling, and the words that follow the frozen ones must
# match the pattern at the measured run's alignment
IDLE_DELAY = 1e-9
IDLE_TIME = 100e-9
WORD = 16 * UI
BYTE = 8 * UI
FROZEN_WORDS = 8
WAKE_WORDS = 4

# supply-induced jitter of the clock path under the specified ripple, the worse of the psij
# bench's two codes, because the worse one changes with the corner
RIPPLE_MVPP = 50.0
JITTER_CODES = (4, 0)

# the first run starts where the transistor lane starts, so its codes go to the transistors; the
# lane trains that run alone on the same model as the model bench, noise and jitter included
TRAINING = ((0.0, 0.0, 1), (200.0, 0.3, 2), (-200.0, 0.7, 3))


# the model needs the rising sweep of the pi deck only, which halves its run
PI_RISING_ONLY = (("let legs = 2", "let legs = 1"),)

# and takes each code's phase without the retime register, whose flops do not set it, so its
# run drives both rails of every control straight from the walk and measures each word from 2.5 ns,
# as the rails move at the word's start: in static runs at ss_n40C_1v71 the retime register moved
# the phases of codes 23 and 24 by 0.1 to 0.4 ps, and it costs more than half of the run
PI_CONTROLS = [(f"pi_sel[{bit}]", f"sel{bit}", f"sel_b{bit}") for bit in (1, 0)] + \
    [(f"pi_therm[{bit}]", f"therm{bit}", f"therm_b{bit}") for bit in range(7, -1, -1)]
# each complement hangs from vdd: written as vdd minus the control against ground, the operating
# point at ss_n40C_1v71 put vddpi at 0.63 V and vbn_pi 54 mV low, which took 40 ns to settle
PI_DIRECT = "\n".join(f"e{rail} {rail} 0 {logic} 0 1\ne{rail_b} {rail_b} vdd {logic} 0 -1"
                      for logic, rail, rail_b in PI_CONTROLS)


def pi_model_substitutions(deck_file="bench/pi.sp"):
    """The pi deck's shortenings for the model: the rising leg, direct rails, earlier edges."""
    retime = re.search(r"^xretime .*?pi_retime$", (ROOT / deck_file).read_text(), re.M | re.S)
    if retime is None:
        raise LaneError(f"{deck_file} holds no pi_retime instance to replace")
    return PI_RISING_ONLY + ((retime.group(0), PI_DIRECT), ("let tfrom0 = tword + 3.5n", "let tfrom0 = tword + 2.5n"))


def need(figures, key, deck):
    if key not in figures:
        raise LaneError(f"the {deck} deck printed no {key}")
    return figures[key]


def pi_table(setup):
    """Phase of ck0 and the delay of ck180 past ck0 plus 500 ps at every code, ps."""
    figures = run_deck(setup, "pi", "bench/pi.sp", pi_model_substitutions())
    phases = np.array([need(figures, f"phase_c{code}", "pi") for code in range(CODES)])
    skews = np.array([need(figures, f"skew_c{code}", "pi") for code in range(CODES)])
    return phases, skews, figures


def aperture(setup):
    figures = run_deck(setup, "aperture", "bench/slicer_aperture.sp")
    return need(figures, "aperture_ps", "aperture") * 1e-12


def level_table(setup):
    outputs = run_deck(setup, "model_dac", "bench/model_dac.sp")
    dac = [need(outputs, f"dac_e_c{code}", "model_dac") for code in range(LEVEL_CODES)]
    figures = run_deck(setup, "model_levels", "bench/model_levels.sp")
    thresholds = {code: need(figures, f"threshold_e_c{code}", "model_levels") for code in (0, 64, LEVEL_CODES - 1)}
    levels = blocks.level_table(blocks.levels_from_thresholds(dac, thresholds))

    # the odd data slicer is taken to match the even one, whose aux inputs both sit on the reference
    data = need(figures, "threshold_data_c0", "model_levels")
    offsets = {"de": data, "do": data, "ee": thresholds[0], "eo": need(figures, "threshold_o_c0", "model_levels")}
    return levels, offsets, need(figures, "trim_step_pos_mv", "model_levels")


def slicer_noise(setup):
    figures = run_deck(setup, "slicer_noise", "bench/slicer_noise.sp")
    return need(figures, "slicer_noise_mv", "slicer_noise")


def rtl_cycles():
    result = subprocess.run(["bash", "tests/rtl/run_deser16.sh"], cwd=ROOT, capture_output=True, text=True)
    figures = printed_figures(result.stdout)
    if result.returncode != 0 or "rtl_latency_cycles" not in figures:
        raise LaneError("the 8:16 stage test failed or printed no rtl_latency_cycles:\n" + result.stdout[-2000:])
    if figures.get("rtl_word_errors", 1) != 0:
        raise LaneError("the 8:16 stage test reported word errors")
    return int(figures["rtl_latency_cycles"])


def build_model(setup, channel_netlist):
    """The corner's model from its own block runs, and the slicer aperture delay."""
    with ThreadPoolExecutor(WORKERS) as pool:
        # longest runs first
        jobs = {
            "levels": pool.submit(level_table, setup),
            "pi": pool.submit(pi_table, setup),
            "jitter": pool.submit(psij.lane_jitter_ui, setup["dir"], setup["header"], setup["netlist"],
                                  dict(os.environ), JITTER_CODES, RIPPLE_MVPP),
            "front": pool.submit(blocks.pulse_limits, setup, channel_netlist),
            "aperture": pool.submit(aperture, setup),
            "front_noise": pool.submit(blocks.noise_mv, setup, channel_netlist),
            "slicer_noise": pool.submit(slicer_noise, setup),
        }
        results = {name: job.result() for name, job in jobs.items()}

    phases_ps, skews_ps, pi_figures = results["pi"]
    levels, offsets, trim_step_mv = results["levels"]
    front = results["front"]
    parameters = blocks.parameters(
        front, blocks.pi_phases(phases_ps, results["aperture"]), blocks.odd_skews(skews_ps), levels, offsets,
        trim_step_mv,
        results["slicer_noise"], results["front_noise"], results["jitter"]["rj_rms_ui"], results["jitter"]["dj_pp_ui"],
        setup["name"])
    print(f"model_stage1_gain = {front['dc_gain']:.3f}")
    print(f"model_stage1_limit_mv = {front['limit'] * 1e3:.1f}")
    print(f"model_stage1_sharpness = {front['sharpness']:.2f}")
    print(f"model_stage2_limit_mv = {front['output_limit'] * 1e3:.1f}")
    print(f"model_stage2_sharpness = {front['output_sharpness']:.2f}")
    print(f"model_cal_feedthrough = {front['cal_feedthrough']:.4f}")
    print(f"aperture_ps = {results['aperture'] * 1e12:.1f}")
    print(f"pi_skew_ps = {need(pi_figures, 'skew_ps', 'pi'):.1f}")
    print(f"slicer_offset_even_mv = {offsets['de']:.2f}")
    print(f"slicer_offset_odd_mv = {offsets['do']:.2f}")
    print(f"level_full_scale_mv = {levels[-1]:.1f}")
    print(f"trim_step_mv = {trim_step_mv:.3f}")
    print(f"slicer_noise_mv = {results['slicer_noise']:.3f}")
    print(f"front_noise_mv = {results['front_noise']:.3f}")
    print(f"rj_rms_ps = {results['jitter']['rj_rms_ui'] * UI * 1e12:.2f}")
    print(f"dj_pp_ps = {results['jitter']['dj_pp_ps']:.2f}")
    return parameters, results["aperture"]


def held_code(link, last_code, mean_error_ui):
    """The code nearest the loop's mean sampling point, within a quarter turn of its last code."""
    if mean_error_ui is None or not np.isfinite(mean_error_ui):
        raise LaneError("the training gave no mean sampling point")
    steps = sorted(range(-CODES // 4, CODES // 4 + 1), key=abs)

    def distance(step):
        error = link.phase_error_ui((last_code + step) % CODES)
        return abs((error - mean_error_ui + 0.5) % 1.0 - 0.5)

    return (last_code + min(steps, key=distance)) % CODES


def run_training(parameters, folder, runs):
    from model.train import train

    results = []
    for ppm, start, seed in runs:
        result = train(parameters, folder / f"train_{seed}", ppm=ppm, start_phase_ui=start, seed=seed)
        link = Link(parameters, ppm=ppm, start_phase_ui=start, seed=seed)
        link.advance(result["words"])

        # the loop dithers by a code or more about its lock, so the last word's code is one draw of
        # that dither; the trained sampling point is the mean over the last 512 words
        result["last_code"] = result["pi_code"]
        result["pi_code"] = held_code(link, result["last_code"], result["phase_error_ui"])
        error = link.phase_error_ui(result["pi_code"])
        print(f"training {seed}: {ppm:+.0f} ppm from {start:.2f} UI, {result['words']} words, state {result['state']}, "
              f"last code {result['last_code']}, held code {result['pi_code']}, "
              f"levels {result['level_e']}/{result['level_o']}, n {result['phase_offset']}, "
              f"trims {result['trims']}, checker {result['errors']} errors in {result['checked_words']} words, "
              f"mean sampling point {result['phase_error_ui']:+.3f} UI, held code error {error:+.3f} UI")
        # a raised flag is a figure of the design, not a failed simulation
        flags = [key for key in ("cal_fail", "level_at_end", "phase_fail", "timeout", "errors") if result[key]]
        if not result["locked"]:
            flags.append("unlocked")
        if flags:
            print(f"training {seed} ended with {', '.join(flags)}")
        results.append((result, error, len(flags)))
    print(f"training_flags = {sum(count for _, _, count in results)}")
    return [(result, error) for result, error, _ in results]


def centre_errors(trained):
    """Largest distance from the model eye centre of the trainings' mean sampling points, and of
    their held codes, UI."""
    if not trained:
        raise LaneError("no training to judge")
    means = [result["phase_error_ui"] for result, _ in trained]
    if any(mean is None or not np.isfinite(mean) for mean in means):
        raise LaneError("a training gave no mean sampling point")
    return max(abs(mean) for mean in means), max(abs(error) for _, error in trained)


def error_rate_exponent(parameters, code, trims):
    """-log10 of the estimated error rate of the worse data slicer at a code and its trims."""
    exponents = []
    for name, odd in (("de", False), ("do", True)):
        phase = parameters.sample_phase_ui(code, odd) - (1.0 if odd else 0.0)
        threshold = parameters.offset_mv[name] + trims[name] * parameters.trim_step_mv[name]
        exponents.append(parameters.error_rate_exponent(phase, threshold))
    return min(exponents)


def print_check(check):
    print(f"model_check_rms_mv = {check['rms_error_mv']:.2f}")
    print(f"model_check_peak_mv = {check['peak_error_mv']:.2f}")
    print(f"model_check_lag_ui = {-check['best_shift_ui']:.3f}")


def model_stage(setup, channel_netlist, stage):
    parameters, aperture_s = build_model(setup, channel_netlist)
    parameters.save(setup["dir"] / "link.json")

    # the lane prints its transistor eye under the plain names
    eye = parameters.eye()
    prefix = "" if stage == "model" else "model_"
    print(f"{prefix}eye_height_mv = {eye['height']:.1f}")
    print(f"{prefix}eye_width_ui = {eye['width_ui']:.3f}")

    trained = run_training(parameters, setup["dir"], TRAINING if stage == "model" else TRAINING[:1])
    mean_error, held_error = centre_errors(trained)
    print(f"model_centre_error_ui = {mean_error:.3f}")
    print(f"model_held_code_error_ui = {held_error:.3f}")

    first, _ = trained[0]

    # idle and wake of the logic on this corner's model, with its restart delays from the decks
    if stage == "model":
        wake.wake_words(parameters, setup["dir"], setup)
        print(f"error_rate_exponent = {error_rate_exponent(parameters, first['pi_code'], first['trims']):.2f}")
    return parameters, first, eye, aperture_s


def lane_runs(setup, channel_netlist, controls, bit_count):
    """The measured run, and beside it idle and wake with the host still sending, from one operating
    point: the transistor lane's two transients run at once, because each is a single-thread job."""
    period = prbs.prbs7(127)
    run_stop = TX_START + bit_count * UI + 3e-9
    idle_start = TX_START + SETTLE_TIME + WORD + IDLE_DELAY
    idle = (idle_start, idle_start + IDLE_TIME)
    wake_stop = idle[1] + (FROZEN_WORDS + WAKE_WORDS) * WORD + 3e-9
    data_nodes = [f"data[{i}]" for i in range(8)]
    vectors = ["inp", "inn", "xrx.sp", "xrx.sn", "xrx.ck0", "clk250", "clk125", "i(vvdd)", "i(vvddclk)"] + data_nodes
    trims = {f"trim_{name}": controls["trims"][name] for name in SLICERS}

    def body(stop, idle_window):
        bits = [period[k % 127] for k in range(int(np.ceil((stop - TX_START) / UI)))]
        return (transmitter_lines(bits) + clock_lines(setup)
                + control_lines(setup, controls["pi_code"], controls["level_e"], controls["level_o"], trims,
                                idle=idle_window)
                + receiver_instance())

    extra = (channel_netlist,)
    run_body, wake_body = body(run_stop, None), body(wake_stop, idle)
    # both decks hold every source at its value of time zero, so they share one operating point
    start = operating_point(setup, "lane", preamble(setup, "sernap lane", LEVELS, extra) + run_body)
    with ThreadPoolExecutor(2) as pool:
        run_job = pool.submit(simulate, setup, "lane", run_body, run_stop, vectors, extra=extra, start=start)
        wake_job = pool.submit(simulate, setup, "lane_wake", wake_body, wake_stop,
                               ["clk250", "i(vvdd)", "i(vvddclk)"] + data_nodes, extra=extra, start=start)
        data, wake = run_job.result(), wake_job.result()
    # the two decks are one deck until the idle starts, so they share the word alignment
    return [period[k % 127] for k in range(bit_count)], data, wake, idle


def wake_check(setup, data, idle, first_edge, offset):
    """Errors of the words after the frozen ones, at the measured run's alignment."""
    vdd = setup["vdd"]
    time = data["time"]
    clk250 = signal(data, "clk250")
    wake_from = idle[1] + FROZEN_WORDS * WORD
    wake_until = wake_from + WAKE_WORDS * WORD
    words = measure.sample_bus(time, [signal(data, f"data[{i}]") for i in range(8)], clk250, vdd / 2,
                               start=wake_from)
    edges = measure.crossings(time, clk250, vdd / 2, "rise")
    edges = edges[edges >= wake_from]
    if len(words) != len(edges):
        raise LaneError("bus words and clk250 edges disagree after wake")
    kept = edges <= wake_until
    indices = np.rint((edges[kept] - first_edge) / BYTE).astype(int)
    errors, compared = measure.errors_at_alignment([w for w, k in zip(words, kept) if k], indices, offset,
                                                   prbs.prbs7(127))
    print(f"idle_wake_bits = {compared}")
    print(f"idle_wake_errors = {errors}")

    # supply power with the slicer clocks stopped and the CTLE off, after its drain switches settle
    idle_energy = measure.energy_pj_per_bit(time, supplies(setup, data), idle[0] + 20e-9, idle[1], 1 / UI)
    print(f"idle_supply_mw = {idle_energy * 1e-12 / UI * 1e3:.2f}")


def supplies(setup, data):
    """Voltage and current drawn for vdd and vddclk; the bench clock sources are outside the slice."""
    time = data["time"]
    return [(np.full_like(time, setup["vdd"]), -signal(data, "i(vvdd)")),
            (np.full_like(time, setup["vddclk"]), -signal(data, "i(vvddclk)"))]


def centre_error_ui(eye):
    """Distance of the sampling phase from the middle of the open eye, UI."""
    return abs(eye["margin_left_ui"] - eye["margin_right_ui"]) / 2


def agreement(model_eye, transistor_eye):
    height = abs(model_eye["height"] - transistor_eye["height"]) / abs(transistor_eye["height"]) * 100
    width = abs(model_eye["width_ui"] - transistor_eye["width_ui"])
    return height, width


def lane_stage(setup, channel_netlist, parameters, trained, model_eye, aperture_s, args):
    with ThreadPoolExecutor(2) as pool:
        pulse_job = pool.submit(pulse_bench.pulse_response, setup, channel_netlist)
        cycles = rtl_cycles()
        offsets, response = pulse_job.result()
    centre = pulse.eye_centre(offsets, response, UI)
    cursors = pulse.cursors(offsets, response, UI, centre)
    print(f"pulse_h0_mv = {cursors.main * 1e3:.1f}")
    print(f"pulse_h1_ratio = {cursors.post / cursors.main:.4f}")
    print(f"mm_offset_ui = {pulse.mm_lock_offset(offsets, response, UI, centre):.3f}")
    print(f"balance_slope_mv_per_ui = {pulse.balance_slope(offsets, response, UI, centre) * 1e3:.2f}")
    model_offsets, model_response = pulse.link_pulse(parameters, UI)
    model_centre = pulse.eye_centre(model_offsets, model_response, UI)
    model_slope = pulse.balance_slope(model_offsets, model_response, UI, model_centre)
    print(f"model_balance_slope_mv_per_ui = {model_slope * 1e3:.2f}")
    print(f"level_headroom = {parameters.level_mv[-1] / (cursors.main * 1e3):.3f}")

    bits, data, wake, idle = lane_runs(setup, channel_netlist, trained, args.bits)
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
    phase = measure.sample_phase(clock_edges[clock_edges > settled], aperture_s, slicer_delay, UI)
    window = time >= settled
    eye = measure.eye(time[window], slicer[window] * 1e3, UI, slicer_delay, bits, 2e-12, sample_phase=phase)
    print(f"eye_height_mv = {eye['height']:.1f}")
    print(f"eye_height_at_sample_mv = {eye['height_at_sample']:.1f}")
    print(f"eye_width_ui = {eye['width_ui']:.3f}")
    print(f"margin_early_ui = {eye['margin_left_ui']:.3f}")
    print(f"margin_late_ui = {eye['margin_right_ui']:.3f}")
    print(f"centre_error_ui = {centre_error_ui(eye):.3f}")
    print_check(blocks.compare(parameters, time, slicer * 1e3, settled, sent_until))
    height_error, width_error = agreement(model_eye, eye)
    print(f"model_eye_height_error_pct = {height_error:.2f}")
    print(f"model_eye_width_error_ui = {width_error:.3f}")

    start, stop = edges[0], edges[-1]
    energy = measure.energy_pj_per_bit(time, supplies(setup, data), start, stop, 1 / UI)
    print(f"energy_pj_per_bit = {energy:.3f}")

    # the word's first bit counts from its leading crossing at the pads
    pad_boundary = measure.bit_boundary(time[window], pads[window], UI, pad_delay, bits)
    transistor_ui = measure.latency_ui(edges[0], pad_boundary, offset, UI)
    print(f"latency_transistor_ui = {transistor_ui:.2f}")
    print(f"rtl_latency_cycles = {cycles}")
    print(f"latency_ui = {transistor_ui + cycles * 8:.2f}")

    wake_check(setup, wake, idle, edges[0], offset)

    if asymmetry > 0.05:
        raise LaneError(f"pad levels are not symmetric about zero: {asymmetry * 100:.1f}% > 5%")


def run(args):
    setup = corner()
    channel_netlist = Path(channel.write(setup["dir"]))
    if args.stage == "lane":
        print(f"channel_loss_db = {channel.loss_db(setup['dir']):.3f}")
        print(f"ui_ps = {UI * 1e12:.1f}")
    parameters, trained, model_eye, aperture_s = model_stage(setup, channel_netlist, args.stage)
    print(f"code = {trained['pi_code']}")
    print(f"level_e = {trained['level_e']}")
    print(f"level_o = {trained['level_o']}")
    for name in SLICERS:
        print(f"trim_{name} = {trained['trims'][name]}")
    if args.stage == "lane":
        lane_stage(setup, channel_netlist, parameters, trained, model_eye, aperture_s, args)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(item.ru_utime + item.ru_stime for item in used) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=("model", "lane"))
    parser.add_argument("--bits", type=int, default=300)
    args = parser.parse_args()
    try:
        run(args)
    except (LaneError, ValueError, KeyError, OSError) as error:
        print(f"{args.stage} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
