import numpy as np
import pytest

from bench import pi_step
from bench.stimulus import pi_controls
from bench.pi_step import (APERTURE, StepError, applied_after, control_instants, count_errors, decisions, eye_margin, moving_unit,
                           pulse_widths, retime_nodesets, settled_phase, step_controls)

PERIOD = 1e-9


def edges_from(phase, count, moved=None):
    edges = phase + PERIOD * np.arange(count)
    for index, shift in (moved or {}).items():
        edges[index] += shift
    return edges


def eye_wave(time, first_transition):
    """An eye of +-0.25 V that toggles every period, positive before its first transition."""
    periods = np.floor((time - first_transition) / PERIOD) + 1
    return np.where(periods % 2 == 0, 0.25, -0.25)


def slicer_outputs(time, edges, eye, keep=()):
    """Latch outputs that take the sign of the eye at each edge plus the aperture, and keep the
    previous decision at the edges listed in keep."""
    decision = np.zeros_like(time)
    state = 1.0
    for index, edge in enumerate(edges):
        if index not in keep:
            state = float(np.sign(np.interp(edge + APERTURE, time, eye)))
        decision[time >= edge + 100e-12] = state
    return 0.9 + 0.8 * decision, 0.9 - 0.8 * decision


def scene(keep=(), drop=(), count=20, phase=0.3e-9):
    time = np.arange(0, (count + 2) * PERIOD, 1e-12)
    edges = edges_from(phase, count)
    eye = eye_wave(time, phase + APERTURE + PERIOD / 4)
    positive, negative = slicer_outputs(time, edges, eye, keep)
    edges = np.delete(edges, list(drop))
    return time, edges, [(positive, negative)], eye


def test_settled_phase_is_the_median_position():
    edges = edges_from(0.3e-9, 8, {5: 4e-12})
    assert settled_phase(edges, 10e-9) == pytest.approx(4.3e-9, abs=1e-15)


def test_settled_phase_refuses_a_moving_clock_and_too_few_edges():
    with pytest.raises(StepError, match="settled"):
        settled_phase(edges_from(0.3e-9, 8, {7: 60e-12}), 10e-9)
    with pytest.raises(StepError, match="needed"):
        settled_phase(edges_from(0.3e-9, 3), 10e-9)


def test_clean_slicers_make_no_error():
    time, edges, outputs, eye = scene()
    counts = count_errors(time, edges, outputs, eye, 2e-9, 18e-9, 8e-9)
    assert counts["wrong"] == 0 and counts["lost"] == 0
    assert counts["decisions"] == counts["slots"] == 16


def test_a_kept_decision_after_the_step_is_one_wrong_decision():
    time, edges, outputs, eye = scene(keep=(12,))
    counts = count_errors(time, edges, outputs, eye, 2e-9, 18e-9, 8e-9)
    assert counts["wrong"] == 1 and counts["lost"] == 0


def test_a_missing_edge_loses_the_decision_of_every_slicer_on_the_clock():
    time, edges, outputs, eye = scene(drop=(13,))
    counts = count_errors(time, edges, outputs * 2, eye, 2e-9, 18e-9, 8e-9)
    assert counts["lost"] == 2


def test_swapped_slicer_outputs_fail_before_the_step():
    time, edges, outputs, eye = scene()
    swapped = [(negative, positive) for positive, negative in outputs]
    with pytest.raises(StepError, match="do not follow the eye"):
        count_errors(time, edges, swapped, eye, 2e-9, 18e-9, 8e-9)


def test_two_edges_at_one_slot_fail():
    with pytest.raises(StepError, match="clock edges within"):
        decisions(np.array([1.0e-9, 1.1e-9, 2.0e-9]), [1.05e-9], 10e-12)


def test_eye_margin_is_taken_from_the_sampling_instant():
    assert eye_margin([0.3e-9], [0.3e-9 + APERTURE + 0.2e-9]) == pytest.approx(0.2e-9)
    assert eye_margin([0.3e-9], [0.3e-9 + APERTURE + 0.45e-9]) == pytest.approx(0.05e-9)


def test_applied_instant_is_taken_from_the_last_edge_before_the_change():
    after = applied_after([2.3e-9, 3.9e-9], [1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9])
    assert after == pytest.approx([0.3e-9, 0.9e-9])
    with pytest.raises(StepError, match="before the first clock edge"):
        applied_after([0.5e-9], [1.0e-9])


def test_a_control_instant_is_taken_from_the_later_of_either_clock():
    ck0 = [1.0e-9, 2.0e-9, 3.0e-9]
    ck180 = [1.5e-9, 2.5e-9, 3.5e-9]

    # 40 ps after a ck180 edge although 540 ps after ck0, with the clocks in both orders
    for clocks in ({"ck0": ck0, "ck180": ck180}, {"ck180": ck180, "ck0": ck0}):
        assert control_instants({"rail": [2.54e-9]}, clocks) == pytest.approx([0.04e-9])
    assert applied_after([2.54e-9], ck0) == pytest.approx([0.54e-9])

    # every change of both rails, the nearer one on either rail
    clocks = {"ck0": ck0, "ck180": ck180}
    near_true = control_instants({"true": [2.03e-9], "bar": [2.30e-9]}, clocks)
    near_bar = control_instants({"true": [2.30e-9], "bar": [2.03e-9]}, clocks)
    assert min(near_true) == pytest.approx(0.03e-9)
    assert min(near_bar) == pytest.approx(0.03e-9)
    assert sorted(near_true) == pytest.approx([0.03e-9, 0.30e-9])

    with pytest.raises(StepError, match="before the first clock edge"):
        control_instants({"true": [2.3e-9], "bar": [0.9e-9]}, clocks)


def test_pulse_widths_tell_high_from_low():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.where((time % PERIOD) < 0.4e-9, 1.8, 0.0)
    high, low = pulse_widths(time, wave, 0.9, 1e-9, 9e-9)
    assert high == pytest.approx(0.4e-9, abs=2e-12) and low == pytest.approx(0.6e-9, abs=2e-12)
    high, low = pulse_widths(time, 1.8 - wave, 0.9, 1e-9, 9e-9)
    assert high == pytest.approx(0.6e-9, abs=2e-12) and low == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(StepError, match="no complete"):
        pulse_widths(time, np.zeros_like(time), 0.9, 1e-9, 9e-9)


def test_a_step_moves_one_unit_and_keeps_the_selects():
    low, high = step_controls((4, 5))
    assert low["therm"] == [1, 1, 1, 1, 0, 0, 0, 0] and high["therm"] == [1, 1, 1, 1, 1, 0, 0, 0]
    low, high = step_controls((7, 8))
    assert high["therm"] == [1] * 8 and high["pi_sel"] == low["pi_sel"] == [0, 0]
    low, high = step_controls((12, 13))
    assert low["therm"].count(1) - high["therm"].count(1) == 1
    assert moving_unit((20, 21)) == 4 and moving_unit((0, 1)) == 0


def test_steps_of_more_than_one_code_are_refused():
    for pair in ((4, 6), (5, 4), (31, 32)):
        with pytest.raises(StepError):
            step_controls(pair)


def test_steps_take_the_offsets_in_turn():
    times = pi_step.step_times([0, 250, 500], start=10e-9, period=4e-9)
    assert times == pytest.approx([10e-9, 14.25e-9, 18.5e-9])


def test_the_retime_register_starts_holding_the_code():
    # code 24: selects 1 and 0, every unit on; a swapped select or an inverted latch node shows
    lines = retime_nodesets(1.8, pi_controls(24))
    values = dict(word.split("=") for line in lines for word in line.split()[1:])
    assert len(lines) == 10 and len(values) == 80
    for flop in ("xfirst", "xsecond"):
        assert values[f"v(xretime.{flop}[9].a_634_159_net)"] == "1.8" and values[f"v(xretime.{flop}[9].a_891_413_net)"] == "1.8"
        assert values[f"v(xretime.{flop}[9].a_466_413_net)"] == "0" and values[f"v(xretime.{flop}[9].a_1059_315_net)"] == "0"
        assert values[f"v(xretime.{flop}[8].a_891_413_net)"] == "0" and values[f"v(xretime.{flop}[8].a_1059_315_net)"] == "1.8"
        assert values[f"v(xretime.{flop}[3].a_891_413_net)"] == "1.8"
    values = dict(word.split("=") for line in retime_nodesets(1.8, pi_controls(4)) for word in line.split()[1:])
    assert values["v(xretime.xsecond[4].a_891_413_net)"] == "0" and values["v(xretime.xsecond[3].a_891_413_net)"] == "1.8"
