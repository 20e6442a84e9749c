import re

import numpy as np

from bench.stimulus import (CLOCK_DELAY, CLOCK_EDGE, LEVELS, TX_EDGE, TX_START, UI, LaneError, front_end_lines,
                            preamble, run_ngspice)
from model import prbs, rawfile
from model.link import CODES, LEVEL_CODES, PERIOD_UI, SLICERS, LinkParameters, limiter

POINTS_PER_UI = 64
WINDOW_UI = prbs.PERIOD
TAPER_START = 12e9
AC_STOP = 16e9
DC_SPAN = 2.4


def frequencies():
    step = 1 / (WINDOW_UI * UI)
    return step * np.arange(1, int(round(AC_STOP / step)) + 1)


def _tx_ac_lines():
    return [
        "vtxp txp_source 0 dc 0.9 ac 0.5",
        "vtxn txn_source 0 dc 0.9 ac 0.5 180",
        "rtxp txp_source txp 50",
        "rtxn txn_source txn 50",
        "xchannel txp txn inp inn channel",
    ]


def _deck(setup, name, title, body, control, extra=()):
    folder = setup["dir"]
    deck = folder / f"{name}.sp"
    lines = preamble(setup, title, LEVELS[:2], extra) + body + [".control", "set num_threads=1"] + control
    deck.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    return run_ngspice(deck, folder / f"{name}.log")


def front_end_ac(setup, channel_netlist, cal="0"):
    """Transfers from the open-circuit transmitter to stage 1's output and to the slicer inputs."""
    freq = frequencies()
    name = "model_ac" if cal == "0" else "model_ac_cal"
    raw = setup["dir"] / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = ["set filetype=binary", f"ac lin {len(freq)} {freq[0]:.6e} {freq[-1]:.6e}",
               f"write {raw} xfront.midp xfront.midn sp sn"]
    _deck(setup, name, f"sernap model front end ac, cal {cal}", _tx_ac_lines() + front_end_lines(setup, cal),
          control, (channel_netlist,))
    if not raw.exists():
        raise LaneError(f"the front-end ac run {name} wrote no results")
    data, _ = rawfile.read(raw)
    got = np.real(data["frequency"])
    if len(got) != len(freq) or not np.allclose(got, freq, rtol=1e-6):
        raise LaneError("the front-end ac run returned other frequencies than asked")
    mid = data["xfront.midp"] - data["xfront.midn"]
    out = data["sp"] - data["sn"]
    return freq, mid, out


def front_end_dc(setup):
    """Stage 1's differential output against the pad differential, swept through the limiting."""
    raw = setup["dir"] / "model_dc.raw"
    raw.unlink(missing_ok=True)
    body = [
        "vtxcm txcm 0 {0.667 * vdd}",
        "vdrive drive 0 0",
        "etxp txp txcm drive 0 0.5",
        "etxn txn txcm drive 0 -0.5",
        "rtxp txp inp 50",
        "rtxn txn inn 50",
        "xfront inp inn sp sn iref vbn_pi 0 0 0 vdd 0 front_end",
        "vvdd vdd 0 {vdd}",
        "ibias 0 iref 20u",
    ]
    # the slicers stay out because their latches need gmin stepping at every dc point
    control = ["set filetype=binary", f"dc vdrive {-DC_SPAN} {DC_SPAN} 0.02",
               f"write {raw} inp inn xfront.midp xfront.midn sp sn"]
    _deck(setup, "model_dc", "sernap model front end dc", body, control)
    if not raw.exists():
        raise LaneError("the front-end dc run wrote no results")
    data, _ = rawfile.read(raw)
    pads = data["inp"] - data["inn"]
    mid = data["xfront.midp"] - data["xfront.midn"]
    common = (data["xfront.midp"] + data["xfront.midn"]) / 2
    return pads, mid, float(common[int(np.argmin(np.abs(pads)))])


def stage2_dc(setup, common):
    """The second stage alone, its output against a differential input swept about stage 1's output common mode."""
    raw = setup["dir"] / "model_dc2.raw"
    raw.unlink(missing_ok=True)
    body = [
        "vvdd vdd 0 {vdd}",
        "ibias 0 iref 20u",
        "xbias iref vbn_ctle vbn_pi vdd 0 rx_bias",
        f"vcommon common 0 {common:.4f}",
        "vdrive drive 0 0",
        "einp inp common drive 0 0.5",
        "einn inn common drive 0 -0.5",
        "xstage inp inn outp outn 0 vbn_ctle 0 0 vdd 0 ctle_stage",
        ".nodeset v(vbn_ctle)=0.8 v(xbias.vbp)=0.6 v(xbias.rep)=0.51",
    ]
    control = ["set filetype=binary", f"dc vdrive {-DC_SPAN / 2} {DC_SPAN / 2} 0.02", f"write {raw} inp inn outp outn"]
    _deck(setup, "model_dc2", "sernap model stage 2 dc", body, control)
    if not raw.exists():
        raise LaneError("the stage 2 dc run wrote no results")
    data, _ = rawfile.read(raw)
    return data["inp"] - data["inn"], data["outp"] - data["outn"]


def fit_limit(pads, mid):
    """Small-signal gain, limit and order of mid = limit(gain * pads), fitted over the whole sweep."""
    pads, mid = np.asarray(pads, dtype=float), np.asarray(mid, dtype=float)
    if pads.shape != mid.shape or len(pads) < 10 or not np.all(np.isfinite(mid)) or not np.all(np.isfinite(pads)):
        raise ValueError("the dc sweep must give matching finite pad and output arrays")
    order = np.argsort(pads)
    pads, mid = pads[order], mid[order]
    centre = np.abs(pads) < 0.05
    if np.count_nonzero(centre) < 3:
        raise ValueError("the dc sweep has too few points near zero")
    gain, offset = np.polyfit(pads[centre], mid[centre], 1)
    if gain <= 0:
        raise ValueError(f"stage 1 does not amplify (gain {gain:.3g})")
    linear = gain * pads
    actual = mid - offset
    peak = np.max(np.abs(actual))
    if np.max(np.abs(linear)) < 1.5 * peak:
        raise ValueError("the dc sweep does not reach the limiting of stage 1")
    best = None
    for limit in peak * np.linspace(0.9, 1.6, 71):
        for sharpness in np.linspace(1.0, 8.0, 57):
            error = np.sum((limiter(linear, limit, sharpness) - actual) ** 2)
            if best is None or error < best[0]:
                best = (error, float(limit), float(sharpness))
    return float(gain), best[1], best[2], float(offset)


def symbol_spectrum(freq, edge=TX_EDGE):
    """Fourier transform of one +1 V symbol (a trapezoid from the bit start) in V s."""
    freq = np.asarray(freq, dtype=float)
    return UI * np.sinc(freq * UI) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (UI + edge))


def _spectrum(freq, transfer):
    # the board capacitors block dc, so the lowest bin stands in for it, and a cosine taper
    # above TAPER_START keeps the cut at AC_STOP from ringing
    first = transfer[0]
    values = np.concatenate(([np.abs(first) * np.sign(np.real(first))], transfer))
    full = np.concatenate(([0.0], freq))
    taper = np.clip((full - TAPER_START) / (AC_STOP - TAPER_START), 0.0, 1.0)
    values = values * 0.5 * (1 + np.cos(np.pi * taper))
    bins = WINDOW_UI * POINTS_PER_UI // 2 + 1
    padded = np.zeros(bins, dtype=complex)
    padded[:min(bins, len(values))] = values[:bins]
    return padded


def pulse_from_transfer(freq, transfer):
    """Periodic response in V to one symbol every WINDOW_UI, from the bit start on a 1/POINTS_PER_UI UI grid."""
    length = WINDOW_UI * POINTS_PER_UI
    spectrum = _spectrum(freq, transfer)
    grid = np.arange(len(spectrum)) / (WINDOW_UI * UI)
    rate = POINTS_PER_UI / UI
    return np.fft.irfft(spectrum * symbol_spectrum(grid), length) * rate


def taps_from_transfer(freq, transfer):
    """Circular impulse taps over WINDOW_UI whose sum is the transfer at dc."""
    return np.fft.irfft(_spectrum(freq, transfer), WINDOW_UI * POINTS_PER_UI)


def pulse_limits(setup, channel_netlist):
    freq, mid, out = front_end_ac(setup, channel_netlist)
    _, _, leak = front_end_ac(setup, channel_netlist, cal="vdd")
    pads, stage1, common = front_end_dc(setup)
    gain, limit, sharpness, offset = fit_limit(pads, stage1)
    output_gain, output_limit, output_sharpness, _ = fit_limit(*stage2_dc(setup, common))
    linear = pulse_from_transfer(freq, out)
    feedthrough = np.max(np.abs(pulse_from_transfer(freq, leak))) / np.max(np.abs(linear))
    return {"freq": freq, "mid": mid, "out": out, "pulse_mid": pulse_from_transfer(freq, mid),
            "taps": taps_from_transfer(freq, out / mid), "pulse_out": linear, "dc_gain": gain, "limit": limit,
            "sharpness": sharpness, "dc_offset": offset, "cal_feedthrough": float(feedthrough),
            "output_gain": output_gain, "output_limit": output_limit, "output_sharpness": output_sharpness}


def noise_mv(setup, channel_netlist):
    """Integrated output noise of the front end at the slicer inputs, rms mV."""
    body = _tx_ac_lines() + front_end_lines(setup)
    # klu breaks .noise, so this deck keeps the default sparse solver
    control = ["noise v(sp,sn) vtxp dec 20 1e6 2e10", "setplot noise2", "print onoise_total"]
    output = _deck(setup, "model_noise", "sernap model front end noise", body, control, (channel_netlist,))
    match = re.search(r"(?im)^\s*onoise_total\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise LaneError("the noise run printed no onoise_total")
    return float(match.group(1)) * 1e3


def compare(parameters, time, transistor_mv, start, stop):
    """Model against a transistor waveform at the slicer inputs between start and stop (seconds)."""
    grid = np.arange(start, stop, UI / 16)
    if len(grid) < 32 * 16:
        raise ValueError("the comparison window is shorter than 32 UI")
    transistor = np.interp(grid, time, transistor_mv)
    positions = (grid - TX_START) / UI
    error = transistor - parameters.slicer_input(positions)

    # the shift that would fit best is reported, never applied
    shifts = np.arange(-0.1, 0.1001, 0.005)
    residuals = [np.sqrt(np.mean((transistor - parameters.slicer_input(positions + shift)) ** 2)) for shift in shifts]
    return {"rms_error_mv": float(np.sqrt(np.mean(error ** 2))), "peak_error_mv": float(np.max(np.abs(error))),
            "best_shift_ui": float(shifts[int(np.argmin(residuals))])}


def pi_phases(phase_ps, aperture_s):
    """Sampling instants in UI from the transmitter's bit 0, for the codes of the pi deck's table."""
    phase = np.asarray(phase_ps, dtype=float) * 1e-12
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise ValueError(f"the interpolator table must hold {CODES} finite phases")
    instants = (CLOCK_DELAY + CLOCK_EDGE / 2 + phase + aperture_s - TX_START) / UI
    instants = instants % PERIOD_UI
    steps = np.diff(instants)
    steps = np.where(steps < -PERIOD_UI / 2, steps + PERIOD_UI, steps)
    unwrapped = instants[0] + np.concatenate(([0.0], np.cumsum(steps)))
    return unwrapped


def odd_skews(skew_ps):
    """Delay of the odd sampling clock past one UI after the even one, in UI, for each code."""
    skew = np.asarray(skew_ps, dtype=float)
    if skew.shape != (CODES,) or not np.all(np.isfinite(skew)):
        raise ValueError(f"the skew table must hold {CODES} finite values")
    if np.any(np.abs(skew) > UI * 1e12 / 4):
        raise ValueError("a ck180 skew beyond a quarter UI is not a skew but a lost edge")
    return skew * 1e-12 / UI


def parameters(pulse, pi_phase_ui, odd_skew_ui, level_mv, offset_mv, trim_step_mv, slicer_noise_mv,
               front_noise_mv, rj_rms_ui, dj_pp_ui, source):
    return LinkParameters(
        pulse_mv=[float(value) * 1e3 for value in pulse["pulse_mid"]],
        pulse_start_ui=0.0,
        pulse_step_ui=1 / POINTS_PER_UI,
        pi_phase_ui=[float(value) for value in pi_phase_ui],
        pi_phase_odd_ui=[float(value) + 1.0 + float(skew) for value, skew in zip(pi_phase_ui, odd_skew_ui)],
        level_mv=[float(value) for value in level_mv],
        offset_mv={name: float(offset_mv[name]) for name in SLICERS},
        trim_step_mv={name: float(trim_step_mv) for name in SLICERS},
        limit_mv=float(pulse["limit"]) * 1e3,
        limit_sharpness=float(pulse["sharpness"]),
        output_limit_mv=float(pulse["output_limit"]) * 1e3,
        output_limit_sharpness=float(pulse["output_sharpness"]),
        post_taps=[float(value) for value in pulse["taps"]],
        slicer_noise_mv=float(slicer_noise_mv),
        front_noise_mv=float(front_noise_mv),
        rj_rms_ui=float(rj_rms_ui),
        dj_pp_ui=float(dj_pp_ui),
        cal_feedthrough=float(pulse["cal_feedthrough"]),
        source=source,
    )


def level_table(levels_mv):
    levels = np.asarray(levels_mv, dtype=float)
    if levels.shape != (LEVEL_CODES,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"the level table must hold {LEVEL_CODES} finite levels")
    return levels


def levels_from_thresholds(dac_mv, thresholds_mv):
    """Error threshold above its code-0 value for every code, in mV at the slicer input.

    The dac output is referred to the slicer input piecewise in dac voltage, exactly through the
    thresholds measured at the given codes (code 0 among them).
    """
    dac = level_table(dac_mv)
    codes = sorted(thresholds_mv)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != LEVEL_CODES - 1:
        raise ValueError("thresholds are needed at code 0 and at the top code")
    measured = np.array([thresholds_mv[code] for code in codes], dtype=float)
    anchors = dac[codes]
    if np.any(np.diff(anchors) <= 0) or np.any(np.diff(measured) <= 0):
        raise ValueError("the dac output and the thresholds must rise with the code")
    return np.interp(dac, anchors, measured, left=np.nan, right=np.nan) - measured[0]
