import numpy as np
import pytest

from bench.pulse import check_settled
from bench.stimulus import LaneError
from model import pulse
from model.link import LinkParameters

UI = 500e-12
OFFSETS = np.arange(-4e-9, 8e-9, 1e-12)


def triangle(peak, rise, fall, height=0.3):
    """Pulse with linear edges: zero at peak - rise and at peak + fall."""
    before = 1 - (peak - OFFSETS) / rise
    after = 1 - (OFFSETS - peak) / fall
    return height * np.clip(np.where(OFFSETS < peak, before, after), 0, None)


def test_cursors_of_a_triangle():
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI)
    found = pulse.cursors(OFFSETS, response, UI, 1e-9)
    assert found.main == pytest.approx(0.3, rel=1e-6)
    assert found.pre == pytest.approx(0.3 / 3, rel=1e-6)
    assert found.post == pytest.approx(0.3 * 0.6, rel=1e-6)


def test_cursors_follow_the_sign_of_the_tail():
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI) - triangle(1.5e-9, 0.5 * UI, 0.5 * UI, height=0.2)
    found = pulse.cursors(OFFSETS, response, UI, 1e-9)
    assert found.post == pytest.approx(0.3 * 0.6 - 0.2, rel=1e-6)
    assert found.post < 0 < found.pre


def test_mm_lock_of_a_symmetric_pulse_is_the_peak():
    response = triangle(1.2e-9, 2 * UI, 2 * UI)
    assert pulse.mm_lock_offset(OFFSETS, response, UI, 1.2e-9) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("rise, fall, expected", [(1.5, 2.5, 0.25), (2.5, 1.5, -0.25), (1.2, 2.8, 0.4)])
def test_mm_lock_of_an_uneven_triangle(rise, fall, expected):
    # equal cursors where (ui - x) / rise = (ui + x) / fall, so x = ui (fall - rise) / (rise + fall)
    response = triangle(1e-9, rise * UI, fall * UI)
    assert pulse.mm_lock_offset(OFFSETS, response, UI, 1e-9) == pytest.approx(expected, abs=1e-4)


def test_mm_lock_nearest_to_the_centre():
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI)
    assert pulse.mm_lock_offset(OFFSETS, response, UI, 1.1e-9) == pytest.approx(0.05, abs=1e-4)


def test_mm_lock_fails_without_a_balance():
    response = triangle(1e-9, 1.1 * UI, 5 * UI)
    with pytest.raises(ValueError, match="no Mueller-Muller balance"):
        pulse.mm_lock_offset(OFFSETS, response, UI, 1e-9)


@pytest.mark.parametrize("rise, fall", [(1.5, 2.5), (2.5, 1.5), (1.2, 3.0)])
def test_balance_slope_of_a_triangle(rise, fall):
    # h-1 climbs the leading edge and h1 descends the trailing one, 0.3 V (1 / rise + 1 / fall) per UI
    response = triangle(1e-9, rise * UI, fall * UI)
    expected = 0.3 * (1 / rise + 1 / fall)
    assert pulse.balance_slope(OFFSETS, response, UI, 1e-9) == pytest.approx(expected, rel=1e-3)
    assert pulse.balance_slope(OFFSETS, -response, UI, 1e-9) == pytest.approx(-expected, rel=1e-3)


def test_balance_slope_falls_where_the_post_cursor_climbs():
    # a dip after the peak makes h1 rise by 0.3 / 0.6 - 0.3 / 2.5 per UI while h-1 rises by 0.3 / 1.5
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI) - triangle(1.3e-9, 0.3 * UI, 0.6 * UI)
    assert pulse.cursors(OFFSETS, response, UI, 1e-9).main == pytest.approx(0.3, rel=1e-6)
    assert pulse.balance_slope(OFFSETS, response, UI, 1e-9) == pytest.approx(0.2 - 0.38, rel=1e-3)


def test_balance_slope_is_the_least_squares_line_over_the_window():
    # a parabola in the balance fits to its slope at the centre, a flat top to zero
    curve = 0.05 * ((OFFSETS - 1e-9) / UI) ** 2
    shaped = triangle(1e-9, 1.5 * UI, 2.5 * UI) + np.where(OFFSETS < 0.8e-9, curve, 0)
    assert pulse.balance_slope(OFFSETS, shaped, UI, 1e-9) == pytest.approx(0.32 - 0.1, rel=1e-3)
    flat = np.clip(triangle(1e-9, 4 * UI, 4 * UI, height=0.6), None, 0.3)
    assert pulse.balance_slope(OFFSETS, flat, UI, 1e-9) == pytest.approx(0, abs=1e-9)


def test_balance_slope_rejects_garbled_pulses():
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI)
    with pytest.raises(ValueError):
        pulse.balance_slope(OFFSETS, response[:-1], UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.balance_slope(OFFSETS, np.where(OFFSETS > 1.4e-9, np.nan, response), UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.balance_slope(OFFSETS[::-1], response, UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.balance_slope(OFFSETS, response, -UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.balance_slope(OFFSETS, response, UI, 1e-9, half_width=0)
    with pytest.raises(ValueError, match="outside"):
        pulse.balance_slope(OFFSETS, response, UI, 7.5e-9)


def test_link_pulse_of_a_linear_model_holds_its_cursors():
    link = LinkParameters.synthetic(h0_mv=300.0, hm1_ratio=0.05, h1_ratio=-0.1, h2_ratio=0.2, delay_ui=2.0)
    offsets, response = pulse.link_pulse(link, UI)
    found = pulse.cursors(offsets, response, UI, 2 * UI)
    assert found == pytest.approx((0.015, 0.3, -0.03), abs=1e-9)

    # the keys kernel has slope -+0.5 per UI at +-1 UI and h2 adds +0.5 of its own at h1; the least-squares
    # line over +-0.1 UI adds 3w/16 of the kernel's jump in curvature (+7.5%) and loses 3w^2/5 of its cubic (-0.6%)
    expected = 0.3 * (1 - 0.5 * 0.2) * (1 + 0.075 - 0.006)
    assert pulse.balance_slope(offsets, response, UI, 2 * UI) == pytest.approx(expected, rel=2e-3)


def test_link_pulse_passes_the_limiters():
    plain = LinkParameters.synthetic(h0_mv=300.0, hm1_ratio=0.0, h1_ratio=0.0)
    limited = LinkParameters.synthetic(h0_mv=300.0, hm1_ratio=0.0, h1_ratio=0.0, output_limit_mv=300.0)
    _, linear = pulse.link_pulse(plain, UI)
    offsets, clipped = pulse.link_pulse(limited, UI)

    # a run of -1 sits at -212 mV on the limiter and the +1 bit at +212 mV
    limit = 300.0 / 2 ** 0.5 * 1e-3
    assert np.max(linear) == pytest.approx(0.3, rel=1e-6)
    assert np.interp(2 * UI, offsets, clipped) == pytest.approx(limit, rel=1e-6)


def test_link_pulse_rejects_a_step_that_does_not_divide_the_ui():
    link = LinkParameters.synthetic()
    link.pulse_step_ui = 0.3
    with pytest.raises(ValueError, match="divide"):
        pulse.link_pulse(link, UI)


def test_eye_centre_of_a_symmetric_pulse():
    response = triangle(1.3e-9, 1.6 * UI, 1.6 * UI)
    assert pulse.eye_centre(OFFSETS, response, UI) == pytest.approx(1.3e-9, abs=3e-12)


def test_garbled_pulses_fail():
    response = triangle(1e-9, 1.5 * UI, 2.5 * UI)
    with pytest.raises(ValueError):
        pulse.cursors(OFFSETS, response[:-1], UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.cursors(OFFSETS[::-1], response, UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.cursors(OFFSETS, np.where(OFFSETS > 0, np.nan, response), UI, 1e-9)
    with pytest.raises(ValueError):
        pulse.cursors(OFFSETS, response, 0.0, 1e-9)
    with pytest.raises(ValueError):
        pulse.cursors([], [], UI, 1e-9)
    with pytest.raises(ValueError, match="outside"):
        pulse.cursors(OFFSETS, response, UI, 7.8e-9)
    with pytest.raises(ValueError, match="outside"):
        pulse.mm_lock_offset(OFFSETS, response, UI, -3.5e-9)


def test_settled_front_end_passes_and_a_drifting_one_fails():
    time = np.linspace(0, 150e-9, 1501)
    settled = 1.44 - 0.3 * np.exp(-time / 10e-9)
    check_settled("run", time, settled, 150e-9, 1.8)
    with pytest.raises(LaneError, match="not settled"):
        check_settled("run", time, 1.44 - 0.3 * np.exp(-time / 40e-9), 150e-9, 1.8)
    with pytest.raises(LaneError, match="not settled"):
        check_settled("run", time, np.full_like(time, 1.79), 150e-9, 1.8)


def test_settle_check_rejects_garbled_waveforms():
    time = np.linspace(0, 150e-9, 1501)
    with pytest.raises(LaneError):
        check_settled("run", time, np.full(10, 1.44), 150e-9, 1.8)
    with pytest.raises(LaneError):
        check_settled("run", time, np.full_like(time, np.nan), 150e-9, 1.8)
    with pytest.raises(LaneError, match="does not cover"):
        check_settled("run", time[time > 140e-9], np.full(np.count_nonzero(time > 140e-9), 1.44), 150e-9, 1.8)
