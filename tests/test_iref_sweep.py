import pytest

from bench.iref_sweep import LIMITS, SweepError, common, figures, judge, rows, tolerance

LIMITS_TEXT = """
[[spec]]
name = "pi_step_min_drawn"
figure = "pi.step_min_ps"
min = 10

[[spec]]
name = "pi_step_max_drawn"
figure = "pi.step_max_ps"
max = 55

[[spec]]
name = "slicer_clock_high"
figure = "pi.high_min_ps"
min = 450

[[spec]]
name = "slicer_clock_low"
figure = "pi.low_min_ps"
min = 450
"""

GOOD = {"step_min_ps": 19.7, "step_max_ps": 43.2, "high_min_ps": 467.0, "low_min_ps": 485.0}


def test_rows_come_from_the_locked_limits():
    table = rows(LIMITS.read_text())
    assert table["pi_step_min_drawn"] == ("step_min_ps", 10, None)
    assert table["pi_step_max_drawn"] == ("step_max_ps", None, 55)
    assert table["slicer_clock_low"][0] == "low_min_ps"


def test_a_limits_file_without_a_row_fails():
    with pytest.raises(SweepError):
        rows(LIMITS_TEXT.replace('name = "slicer_clock_low"', 'name = "other"'))


def test_figures_are_read_from_the_echoed_lines():
    log = "vddclk 1.71\nstep_min_ps = 12.5\nstep_max_ps = -61.2\nhigh_min_ps = 4.7e2\nNote: done\n"
    assert figures(log) == {"step_min_ps": 12.5, "step_max_ps": -61.2, "high_min_ps": 470.0}


def test_a_run_without_figures_fails_every_row():
    found = figures("error: 3 clock edges not found\n")
    assert found == {}
    assert len(judge(found, rows(LIMITS_TEXT))) == 4


def test_each_bound_and_a_missing_figure_fail_their_row():
    table = rows(LIMITS_TEXT)
    assert judge(GOOD, table) == []
    assert judge({**GOOD, "step_min_ps": 9.9}, table) == ["pi_step_min_drawn"]
    assert judge({**GOOD, "step_min_ps": -20.0}, table) == ["pi_step_min_drawn"]
    assert judge({**GOOD, "step_max_ps": 55.1}, table) == ["pi_step_max_drawn"]
    assert judge({**GOOD, "high_min_ps": 449.0}, table) == ["slicer_clock_high"]
    missing = dict(GOOD)
    del missing["low_min_ps"]
    assert judge(missing, table) == ["slicer_clock_low"]
    assert judge({**GOOD, "step_max_ps": float("nan")}, table) == ["pi_step_max_drawn"]


def test_tolerance_is_the_passing_run_around_nominal():
    results = {14.0: ["pi_step_min_drawn"], 16.0: [], 20.0: [], 24.0: [], 26.0: ["pi_step_max_drawn"]}
    assert tolerance(results) == (16.0, 24.0)
    results = {14.0: [], 16.0: ["slicer_clock_low"], 20.0: [], 24.0: ["pi_step_max_drawn"], 26.0: []}
    assert tolerance(results) == (20.0, 20.0)


def test_tolerance_needs_the_nominal_point_to_hold():
    assert tolerance({16.0: [], 20.0: ["slicer_clock_high"], 24.0: []}) is None
    with pytest.raises(SweepError):
        tolerance({16.0: [], 24.0: []})


def test_common_span_is_the_narrower_bound_in_either_order():
    for spans in ([(16.0, 26.0), (14.0, 24.0)], [(14.0, 24.0), (16.0, 26.0)]):
        assert common(spans) == (16.0, 24.0)
    assert common([(16.0, 20.0), None]) is None
