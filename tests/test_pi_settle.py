import subprocess
import sys

import numpy as np
import pytest

from bench.pi_settle import (SettleError, check_controls, edge_delays, hold_phase, hold_times, settled_steps)
from bench.stimulus import CLOCK_PERIOD

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9


def reference(stop=200 * NS, first=2.2 * NS):
    return first + CLOCK_PERIOD * np.arange(int((stop - first) / CLOCK_PERIOD) + 1)


def clock(phases, windows, reference_edges):
    """ck0 edges at a given phase after each reference edge inside each window."""
    edges = []
    for phase, (start, stop) in zip(phases, windows):
        inside = reference_edges[(reference_edges + phase >= start) & (reference_edges + phase <= stop)]
        edges.extend(inside + phase)
    return np.array(edges)


def held(phases):
    steps, windows, _ = hold_times()
    ref = reference()
    edges = clock(phases, windows, ref)
    return [hold_phase(ref, edges, start, stop) for start, stop in windows]


def test_known_steps_up_and_down():
    result = held([300 * PS, 310 * PS, 300.5 * PS])
    assert [round(phase / PS, 3) for phase, _ in result] == [300.0, 310.0, 300.5]
    assert all(abs(drift) < 1e-15 for _, drift in result)
    up, down = settled_steps([phase for phase, _ in result])
    assert up == pytest.approx(10 * PS, abs=1e-15)
    assert down == pytest.approx(9.5 * PS, abs=1e-15)


def test_a_phase_that_falls_gives_a_negative_step():
    up, down = settled_steps([phase for phase, _ in held([310 * PS, 300 * PS, 312 * PS])])
    assert up == pytest.approx(-10 * PS, abs=1e-15)
    assert down == pytest.approx(-12 * PS, abs=1e-15)


@pytest.mark.parametrize("phases, smaller", [((300, 312, 303), 9), ((303, 312, 300), 9)])
def test_the_smaller_step_in_either_order(phases, smaller):
    up, down = settled_steps([p * PS for p in phases])
    assert min(up, down) == pytest.approx(smaller * PS, abs=1e-15)


def test_steps_across_the_end_of_the_period():
    result = held([995 * PS, 5 * PS, 996 * PS])
    up, down = settled_steps([phase for phase, _ in result])
    assert up == pytest.approx(10 * PS, abs=1e-15)
    assert down == pytest.approx(9 * PS, abs=1e-15)


def test_a_phase_that_wraps_inside_a_window_keeps_one_side():
    ref = reference(40 * NS)
    # edges 0.1 ps after a reference edge and 0.1 ps before one, read as 0.1 and 999.9 ps
    inside = ref[(ref > 20 * NS) & (ref < 40 * NS)]
    edges = inside + np.where(np.arange(len(inside)) % 2, -0.1, 0.1) * PS
    phase, drift = hold_phase(ref, edges, 20 * NS, 40 * NS)
    assert abs(drift) < 0.2 * PS
    assert phase == pytest.approx(0.1 * PS, abs=0.1 * PS) or phase == pytest.approx(-0.1 * PS, abs=0.1 * PS)


def test_a_moving_phase_shows_its_drift():
    ref = reference(40 * NS)
    inside = ref[(ref >= 20 * NS) & (ref <= 39.5 * NS)]
    edges = inside + np.linspace(300, 302, len(inside)) * PS
    phase, drift = hold_phase(ref, edges, 20 * NS, 40 * NS)
    assert phase == pytest.approx(301 * PS, abs=0.01 * PS)
    assert drift == pytest.approx(1.6 * PS, abs=0.2 * PS)


def test_a_missing_clock_edge_fails():
    ref = reference(40 * NS)
    edges = ref[(ref >= 20 * NS) & (ref <= 39.5 * NS)] + 300 * PS
    with pytest.raises(SettleError):
        hold_phase(ref, np.delete(edges, 7), 20 * NS, 40 * NS)
    with pytest.raises(SettleError):
        hold_phase(ref, edges[:3], 20 * NS, 40 * NS)


def test_a_missing_reference_edge_fails():
    ref = reference(40 * NS)
    edges = ref[(ref >= 20 * NS) & (ref <= 39.5 * NS)] + 300 * PS
    with pytest.raises(SettleError):
        hold_phase(np.delete(ref, 25), edges, 20 * NS, 40 * NS)


@pytest.mark.parametrize("ref, edges", [([], [1e-9]), ([1e-9, 2e-9], []), ([1e-9, 2e-9], [0.5e-9]),
                                        ([1e-9, 2e-9], [np.nan]), ([[1e-9, 2e-9]], [1.5e-9])])
def test_garbled_edges_fail(ref, edges):
    with pytest.raises(SettleError):
        edge_delays(ref, edges)


def test_settled_steps_need_three_holds():
    with pytest.raises(SettleError):
        settled_steps([1e-10, 2e-10])


def test_controls_must_move_once_a_step_outside_the_windows():
    steps, windows, _ = hold_times()
    check_controls([steps[0] + 2.5 * NS, steps[1] + 2.7 * NS], steps, windows)
    with pytest.raises(SettleError):
        check_controls([steps[0] + 2.5 * NS], steps, windows)
    with pytest.raises(SettleError):
        check_controls([steps[0] + 2.5 * NS, steps[1] - 1 * NS], steps, windows)
    with pytest.raises(SettleError):
        check_controls([steps[0] + 2.5 * NS, steps[1] + 9 * NS], steps, windows)


def test_a_control_leaving_its_operating_point_is_no_step():
    steps, windows, _ = hold_times()
    check_controls([0.08 * NS, steps[0] + 2.5 * NS, steps[1] + 2.7 * NS], steps, windows)
    with pytest.raises(SettleError):
        check_controls([windows[0][0] + 1 * NS, steps[0] + 2.5 * NS, steps[1] + 2.7 * NS], steps, windows)


def test_hold_times_end_each_window_at_its_step():
    steps, windows, stop = hold_times(60 * NS, 20 * NS, 2 * NS)
    assert steps == pytest.approx([62 * NS, 122 * NS])
    assert windows == [pytest.approx((42 * NS, 62 * NS)), pytest.approx((102 * NS, 122 * NS)),
                       pytest.approx((162 * NS, 182 * NS))]
    assert stop == pytest.approx(182 * NS)


def test_the_bench_fails_outside_signoff():
    ran = subprocess.run([sys.executable, "-m", "bench.pi_settle"], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert ran.returncode == 1
    assert "run through signoff" in ran.stderr
