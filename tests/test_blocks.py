import numpy as np
import pytest

from bench.stimulus import CLOCK_DELAY, CLOCK_EDGE, TX_START, UI
from model import blocks
from model.link import limiter


def test_limit_fit_recovers_a_known_stage():
    pads = np.linspace(-1.2, 1.2, 241)
    mid = limiter(0.8 * pads, 0.65, 5.0)
    gain, limit, sharpness, offset = blocks.fit_limit(pads, mid)
    assert gain == pytest.approx(0.8, rel=0.01)
    assert limit == pytest.approx(0.65, rel=0.02)
    assert sharpness == pytest.approx(5.0, rel=0.05)
    assert abs(offset) < 1e-6
    softer = blocks.fit_limit(pads, limiter(0.8 * pads, 0.65, 2.0))
    assert softer[2] == pytest.approx(2.0, rel=0.05)


def test_limit_fit_refuses_bad_sweeps():
    pads = np.linspace(-1.2, 1.2, 241)
    with pytest.raises(ValueError):
        blocks.fit_limit(pads, -limiter(0.8 * pads, 0.65, 5.0))
    with pytest.raises(ValueError):
        blocks.fit_limit(pads, 0.1 * pads)
    broken = limiter(0.8 * pads, 0.65, 5.0)
    broken[7] = np.nan
    with pytest.raises(ValueError):
        blocks.fit_limit(pads, broken)
    with pytest.raises(ValueError):
        blocks.fit_limit(pads[:5], pads[:5])


def test_a_flat_transfer_gives_the_symbol_back():
    freq = blocks.frequencies()
    pulse = blocks.pulse_from_transfer(freq, np.ones(len(freq), dtype=complex))
    time = np.arange(len(pulse)) / blocks.POINTS_PER_UI
    assert np.interp(0.6, time, pulse) == pytest.approx(1.0, abs=0.02)
    assert abs(np.interp(2.0, time, pulse)) < 0.02
    assert abs(np.interp(-0.5 % blocks.WINDOW_UI, time, pulse)) < 0.02


def test_delay_and_gain_of_a_transfer_land_in_the_pulse():
    freq = blocks.frequencies()
    delay = 2 * UI
    pulse = blocks.pulse_from_transfer(freq, 0.5 * np.exp(-2j * np.pi * freq * delay))
    time = np.arange(len(pulse)) / blocks.POINTS_PER_UI
    assert np.interp(2.6, time, pulse) == pytest.approx(0.5, abs=0.01)
    assert abs(np.interp(0.6, time, pulse)) < 0.01


def test_taps_of_a_single_pole_follow_its_step():
    freq = blocks.frequencies()
    tau = UI
    taps = blocks.taps_from_transfer(freq, 1 / (1 + 2j * np.pi * freq * tau))
    assert np.sum(taps) == pytest.approx(1.0, abs=2e-3)
    step = np.cumsum(taps)
    assert step[blocks.POINTS_PER_UI] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert step[3 * blocks.POINTS_PER_UI] == pytest.approx(1 - np.exp(-3), abs=0.02)


def test_interpolator_table_becomes_rising_sampling_instants():
    step = 31.25
    phases = (700 + step * np.arange(32)) % 1000
    phases[phases == 0] = 1000
    aperture = 70e-12
    instants = blocks.pi_phases(phases, aperture)
    assert np.allclose(np.diff(instants), step * 1e-12 / UI)
    first = (CLOCK_DELAY + CLOCK_EDGE / 2 + 700e-12 + aperture - TX_START) / UI
    assert (instants[0] - first) % 2 == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        blocks.pi_phases(phases[:31], aperture)


def test_level_table_needs_every_code():
    assert len(blocks.level_table(np.arange(128) * 4.0)) == 128
    with pytest.raises(ValueError):
        blocks.level_table(np.arange(127) * 4.0)
    levels = np.arange(128) * 4.0
    levels[3] = np.inf
    with pytest.raises(ValueError):
        blocks.level_table(levels)


def test_levels_follow_the_thresholds_through_the_dac():
    dac = 4.0 * np.arange(128) + 0.002 * np.arange(128) ** 2
    thresholds = {0: 3.0, 64: 3.0 + 0.9 * dac[64], 127: 3.0 + 0.9 * dac[64] + 0.8 * (dac[127] - dac[64])}
    levels = blocks.levels_from_thresholds(dac, thresholds)
    assert levels[0] == 0.0
    assert levels[32] == pytest.approx(0.9 * dac[32])
    assert levels[127] == pytest.approx(thresholds[127] - 3.0)
    assert levels[100] == pytest.approx(0.9 * dac[64] + 0.8 * (dac[100] - dac[64]))


def test_levels_refuse_missing_or_falling_thresholds():
    dac = 4.0 * np.arange(128)
    with pytest.raises(ValueError):
        blocks.levels_from_thresholds(dac, {0: 0.0, 64: 250.0})
    with pytest.raises(ValueError):
        blocks.levels_from_thresholds(dac, {0: 0.0, 64: 250.0, 127: 200.0})
    with pytest.raises(ValueError):
        blocks.levels_from_thresholds(dac[::-1], {0: 0.0, 64: 250.0, 127: 500.0})


def test_compare_finds_a_known_lag_and_its_sign():
    from model.link import LinkParameters

    p = LinkParameters.synthetic(hm1_ratio=0.0, h1_ratio=0.0)
    time = TX_START + np.arange(0, 200 * UI, UI / 64)
    same = blocks.compare(p, time, p.slicer_input((time - TX_START) / UI), TX_START + 10 * UI, TX_START + 150 * UI)
    assert same["rms_error_mv"] < 1e-6 and same["best_shift_ui"] == pytest.approx(0.0)
    late = blocks.compare(p, time, p.slicer_input((time - TX_START) / UI - 0.03), TX_START + 10 * UI,
                          TX_START + 150 * UI)
    assert late["best_shift_ui"] == pytest.approx(-0.03, abs=1e-9)
    assert late["rms_error_mv"] > 10
    with pytest.raises(ValueError):
        blocks.compare(p, time, p.slicer_input((time - TX_START) / UI), TX_START, TX_START + 20 * UI)


def test_odd_skews_in_ui_with_their_sign():
    skew_ps = np.zeros(32)
    skew_ps[3], skew_ps[20] = 25.0, -14.0
    skews = blocks.odd_skews(skew_ps)
    assert skews[3] == pytest.approx(0.05)
    assert skews[20] == pytest.approx(-0.028)
    assert skews[0] == 0.0


@pytest.mark.parametrize("table", [np.zeros(31), np.r_[np.zeros(31), np.nan], np.r_[np.zeros(31), 130.0]])
def test_odd_skews_reject_a_garbled_table(table):
    with pytest.raises(ValueError):
        blocks.odd_skews(table)


def test_odd_sampling_phase_carries_the_skew():
    pulse = {"pulse_mid": [0.0, 0.1, 0.3, 0.1, 0.02, 0.0], "limit": 0.5, "sharpness": 5.0, "output_limit": 0.5,
             "output_sharpness": 5.0, "taps": [0.01], "cal_feedthrough": 0.01}
    even = np.linspace(2.0, 3.9, 32)
    skews = blocks.odd_skews(np.full(32, -20.0))
    table = blocks.parameters(pulse, even, skews, np.linspace(0, 500, 128), dict.fromkeys(("de", "do", "ee", "eo"), 0.0),
                              2.5, 1.0, 1.0, 0.0, 0.0, "test")
    assert np.allclose(np.array(table.pi_phase_odd_ui) - np.array(table.pi_phase_ui), 1.0 - 0.04)
