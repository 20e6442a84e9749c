import json

import numpy as np
import pytest
from scipy.stats import norm

from model import measure, prbs
from model.link import SYMBOLS, Link, LinkParameters


def clean(**changes):
    settings = dict(hm1_ratio=0.0, h1_ratio=0.0, slicer_noise_mv=0.0)
    settings.update(changes)
    return LinkParameters.synthetic(**settings)


def run(link, words, **controls):
    settings = dict(pi_code=0, level_e=0, level_o=0, trims=(0, 0, 0, 0))
    settings.update(controls)
    data, err = [], []
    for _ in range(words):
        d, e = link.word(**settings)
        data += d
        err += e
    return data, err


def test_cursors_add_with_their_signs():
    p = clean(hm1_ratio=0.1, h1_ratio=-0.2, delay_ui=2.0)
    k = np.arange(20, 60)
    expected = 300.0 * (SYMBOLS[k % 127] + 0.1 * SYMBOLS[(k + 1) % 127] - 0.2 * SYMBOLS[(k - 1) % 127])
    assert np.allclose(p.slicer_input(k + 2.0), expected, atol=1e-9)


def test_limiter_holds_the_output_below_its_limit():
    p = clean(limit_mv=100.0)
    values = p.slicer_input(np.arange(10, 50) + 2.0)
    assert np.allclose(np.abs(values), 300.0 / np.sqrt(1 + 3.0 ** 2))


def test_eye_of_a_clean_pulse():
    eye = clean(delay_ui=2.0).eye()
    assert eye["height"] == pytest.approx(600.0, abs=0.5)
    assert eye["centre"] == pytest.approx(2.0, abs=0.01)
    assert 0.8 < eye["width_ui"] < 1.0


def test_error_rate_of_a_clean_eye():
    p = clean(slicer_noise_mv=300.0 / 7)
    assert p.error_rate_exponent(2.0) == pytest.approx(-np.log10(norm.sf(7.0)), abs=0.01)
    assert p.error_rate_exponent(0.0) == pytest.approx(p.error_rate_exponent(2.0))
    assert p.error_rate_exponent(2.0, threshold_mv=150.0) == pytest.approx(
        -np.log10(0.5 * norm.sf(150 / (300 / 7)) + 0.5 * norm.sf(450 / (300 / 7))), abs=0.01)
    half = clean(slicer_noise_mv=300.0 / 3.5)
    assert half.error_rate_exponent(2.0) < 4


def test_the_link_delivers_the_prbs_without_errors_at_the_centre():
    link = Link(clean(slicer_noise_mv=1.0), ppm=0.0, start_phase_ui=0.3)
    code = link.eye_centre_code()
    assert abs(link.phase_error_ui(code)) <= 1 / 32 + 1e-9
    data, _ = run(link, 40, pi_code=code)
    offset, errors, compared = measure.align_and_count(data[64:], prbs.prbs7(127))
    assert errors == 0 and compared == 40 * 16 - 64


def test_drift_moves_the_sampling_instant_later():
    link = Link(clean(), ppm=200.0, start_phase_ui=0.0)
    before = link.phase_error_ui(8)
    run(link, 50, pi_code=8)
    after = link.phase_error_ui(8)
    assert (after - before) % 1.0 == pytest.approx(200e-6 * 16 * 50, abs=1e-9)
    slow = Link(clean(), ppm=-200.0, start_phase_ui=0.0)
    slow.advance(50)
    assert (slow.phase_error_ui(8) - before) % 1.0 == pytest.approx(1 - 0.16, abs=1e-9)


def test_one_code_step_is_a_sixteenth_of_a_ui():
    link = Link(clean(), start_phase_ui=0.0)
    steps = [(link.phase_error_ui(c + 1) - link.phase_error_ui(c)) % 1.0 for c in range(31)]
    assert np.allclose(steps, 1 / 16)


def test_level_sets_the_error_threshold():
    link = Link(clean(level_lsb_mv=4.0), start_phase_ui=0.0)
    code = link.eye_centre_code()
    data, err = run(link, 20, pi_code=code, level_e=74, level_o=74)
    assert err[64:] == data[64:]
    data, err = run(link, 20, pi_code=code, level_e=76, level_o=74)
    assert not any(err[k] for k in range(64, len(err), 2))
    assert err[65::2] == data[65::2]


def test_a_positive_trim_raises_the_threshold():
    p = clean(offsets_mv=(10.0, 0.0, 0.0, 0.0), trim_step_mv=2.5, slicer_noise_mv=1.0)
    link = Link(p)
    data, _ = run(link, 20, cal=1)
    assert not any(data[k] for k in range(64, len(data), 2))
    data, _ = run(link, 20, cal=1, trims=(-8, 0, 0, 0))
    assert all(data[k] for k in range(64, len(data), 2))
    ones = sum(run(link, 40, cal=1, trims=(-4, 0, 0, 0))[0][64::2])
    assert 0.3 < ones / len(range(64, 640, 2)) < 0.7


def test_controls_and_decisions_arrive_after_their_latency():
    p = clean(control_latency_words=1, decision_latency_words=2, tap_kick_mv=0.0, tap_time_constant_ns=1e-6)
    link = Link(p, start_phase_ui=0.0)
    code = link.eye_centre_code()
    seen = []
    for k in range(8):
        _, err = link.word(pi_code=code, level_e=0 if k < 3 else 127, level_o=0 if k < 3 else 127, trims=(0,) * 4)
        seen.append(sum(err))
    assert seen[:2] == [0, 0]
    assert all(count > 0 for count in seen[2:6])
    assert seen[6:] == [0, 0]


def test_held_clock_repeats_the_last_decisions():
    link = Link(clean(), start_phase_ui=0.0)
    code = link.eye_centre_code()
    run(link, 10, pi_code=code)
    data, _ = run(link, 10, pi_code=code, ck_en=0)
    held = data[3 * 16:]
    assert len(set(held[0::2])) == 1 and len(set(held[1::2])) == 1


def test_power_down_leaves_only_the_offsets():
    link = Link(clean(offsets_mv=(-5.0, 5.0, 0.0, 0.0)))
    data, _ = run(link, 10, pd=1)
    assert set(data[64::2]) == {1} and set(data[65::2]) == {0}


def test_garbled_parameters_fail(tmp_path):
    p = clean()
    path = tmp_path / "link.json"
    p.save(path)
    assert LinkParameters.load(path) == p
    values = json.loads(path.read_text())
    del values["level_mv"]
    path.write_text(json.dumps(values))
    with pytest.raises(TypeError):
        LinkParameters.load(path)
    values = json.loads((p.save(path), path.read_text())[1])
    values["nokit"] = 1
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        LinkParameters.load(path)
    path.write_text("[1, 2]")
    with pytest.raises(ValueError):
        LinkParameters.load(path)
    with pytest.raises(ValueError):
        LinkParameters.synthetic(level_lsb_mv=float("nan"))
    table = list(p.pi_phase_ui)
    table[5], table[6] = table[6], table[5]
    with pytest.raises(ValueError):
        LinkParameters(**{**vars(p), "pi_phase_ui": table})


def test_out_of_range_controls_fail():
    link = Link(clean())
    for controls in (dict(pi_code=32), dict(level_e=128), dict(trims=(32, 0, 0, 0)), dict(trims=(0, 0, 0)),
                     dict(cal=2)):
        settings = dict(pi_code=0, level_e=0, level_o=0, trims=(0, 0, 0, 0))
        settings.update(controls)
        with pytest.raises(ValueError):
            link.word(**settings)


def test_output_limiter_follows_the_second_stage():
    p = clean(output_limit_mv=200.0)
    values = p.slicer_input(np.arange(10, 50) + 2.0)
    assert np.allclose(np.abs(values), 300.0 / np.sqrt(1 + 1.5 ** 2))


def test_a_change_of_ppm_keeps_the_phase_continuous():
    link = Link(clean(), ppm=200.0, start_phase_ui=0.0)
    run(link, 100, pi_code=8)
    before = link.phase_error_ui(8)
    link.ppm = -50.0
    assert link.phase_error_ui(8) == pytest.approx(before, abs=1e-12)
    run(link, 100, pi_code=8)
    assert link.phase_error_ui(8) - before == pytest.approx(-50e-6 * 1600, abs=1e-9)


def woken_word(**changes):
    link = Link(clean(control_latency_words=0, decision_latency_words=0, **changes), start_phase_ui=0.0)
    code = link.eye_centre_code()
    run(link, 10, pi_code=code)
    run(link, 1, pi_code=code, ck_en=0, pd=1)
    link.last = {"even": (1, 1), "odd": (0, 1)}
    data, _ = run(link, 1, pi_code=code)
    return data


def test_slicer_clocks_restart_after_their_start_delay():
    # 2 ns after ck_en rises is 4 UI, so the first four decisions repeat the held ones
    delayed, prompt = woken_word(clock_start_ns=2.0), woken_word()
    assert delayed[:4] == [1, 0, 1, 0]
    assert prompt[:4] != [1, 0, 1, 0]
    assert delayed[4:] == prompt[4:]


def test_ctle_restart_leaves_the_offsets_alone_at_first():
    # 4 ns is 8 UI without signal, in which only the offsets decide
    offsets = (-5.0, 5.0, 0.0, 0.0)
    restarted = woken_word(offsets_mv=offsets, ctle_restart_ns=4.0)
    prompt = woken_word(offsets_mv=offsets)
    assert restarted[:8] == [1, 0] * 4
    assert prompt[:8] != [1, 0] * 4
    assert restarted[8:] == prompt[8:]


def test_negative_restart_delays_fail():
    for name in ("clock_start_ns", "ctle_restart_ns"):
        with pytest.raises(ValueError):
            clean(**{name: -1.0})


def test_narrow_lobe_places_its_cursors():
    p = clean(lobe_ui=0.8, hm1_ratio=0.05, h1_ratio=-0.10, h2_ratio=0.03, delay_ui=2.0)
    k = np.arange(20, 60)
    expected = 300.0 * (SYMBOLS[k % 127] + 0.05 * SYMBOLS[(k + 1) % 127] - 0.10 * SYMBOLS[(k - 1) % 127]
                        + 0.03 * SYMBOLS[(k - 2) % 127])
    assert np.allclose(p.slicer_input(k + 2.0), expected, atol=1e-9)


def test_balance_slope_follows_the_tail_tilt():
    flat = clean(lobe_ui=0.8, hm1_ratio=0.02, h1_ratio=-0.10)
    assert flat.balance_slope_mv_ui() == pytest.approx(0.0, abs=0.05)
    assert flat.balance()[1] == pytest.approx(300.0 * 0.12, abs=0.5)
    for slope in (10.0, -20.0):
        tilted = clean(lobe_ui=0.8, hm1_ratio=0.02, h1_ratio=-0.10, tail_slope_mv_ui=slope)
        assert tilted.balance_slope_mv_ui() == pytest.approx(slope, abs=0.1)


def test_balance_refuses_a_limited_pulse():
    with pytest.raises(ValueError):
        clean(limit_mv=100.0).balance_slope_mv_ui()


def test_cubic_kernel_balance_is_steep():
    assert clean(hm1_ratio=0.05, h1_ratio=-0.10).balance_slope_mv_ui() > 250.0


def test_two_poles_raise_the_balance_slope_and_delay_the_peak():
    narrow = dict(lobe_ui=0.8, hm1_ratio=0.02, h1_ratio=-0.10, h2_ratio=0.03, tail_slope_mv_ui=10.0)
    before, after = clean(**narrow), clean(poles_ghz=(2.5, 2.5), **narrow)
    assert 60.0 <= after.balance_slope_mv_ui() <= 150.0
    assert np.argmax(after.pulse_mv) > np.argmax(before.pulse_mv)
    assert max(after.pulse_mv) < max(before.pulse_mv)
    # a section settles to its input, so the area of the pulse stays
    assert sum(after.pulse_mv) == pytest.approx(sum(before.pulse_mv), rel=1e-3)


@pytest.mark.parametrize("settings", [dict(lobe_ui=1.2), dict(lobe_ui=0.3), dict(tail_slope_mv_ui=10.0),
                                      dict(lobe_ui=0.8, poles_ghz=(0.0,))])
def test_garbled_pulse_shapes_fail(settings):
    with pytest.raises(ValueError):
        clean(**settings)


def test_a_tap_change_spoils_the_next_word_only():
    p = clean(slicer_noise_mv=0.0, tap_kick_mv=44.0, tap_time_constant_ns=2.2)
    moved = Link(p, ppm=0.0, start_phase_ui=0.3)
    code = moved.eye_centre_code()
    steady = Link(p, ppm=0.0, start_phase_ui=0.3)

    # taps at 300 mV sit on the main cursor, where a kick or an unsettled tap flips decisions; a
    # change passed with one word is decided with the next and delivered two words later
    run(moved, 6, pi_code=code, level_e=70, level_o=80)
    run(steady, 6, pi_code=code, level_e=75, level_o=75)
    _, err = run(moved, 6, pi_code=code, level_e=75, level_o=75)
    _, settled = run(steady, 6, pi_code=code, level_e=75, level_o=75)
    assert moved.kicked_words == 2 and steady.kicked_words == 1
    assert err[3 * 16:4 * 16] != settled[3 * 16:4 * 16]
    assert err[4 * 16:] == settled[4 * 16:]


def test_the_kick_goes_to_the_other_tap_in_the_direction_of_the_change():
    p = clean(slicer_noise_mv=0.0, tap_kick_mv=400.0, tap_time_constant_ns=1e-3)
    link = Link(p, ppm=0.0, start_phase_ui=0.3)
    code = link.eye_centre_code()
    run(link, 6, pi_code=code, level_e=1, level_o=0)

    # the even tap falls by one code: the odd slicer's first two samples read 400 mV low, so they
    # decide 1 on a 300 mV eye whatever the data, and the later odd samples follow the data
    data, err = run(link, 4, pi_code=code, level_e=0, level_o=0)
    word, bits = err[3 * 16:4 * 16], data[3 * 16:4 * 16]
    assert word[1] == 1 and word[3] == 1
    assert word[5::2] == bits[5::2] and word[0::2] == bits[0::2]

    # a rise kicks the other way
    data, err = run(link, 4, pi_code=code, level_e=1, level_o=0)
    assert err[3 * 16 + 1] == 0 and err[3 * 16 + 3] == 0
