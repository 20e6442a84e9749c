import pytest

from bench.plot_training import trace_series


def entry(word, state, code=0):
    return {"word": word, "pi_code": code, "level": 10, "n": 0, "state": state, "phase_error": 0.0}


def test_series_starts_before_the_sequencer_leaves_settling():
    trace = [entry(k, "settle") for k in range(1000)] + [entry(1000 + k, "calibrate", k % 32) for k in range(10)]
    series = trace_series({"trace": trace})
    assert series["word"][0] == 1000 - 256
    assert series["pi_code"][-1] == 9
    assert len(series["state"]) == 256 + 10


def test_missing_trace_fails():
    with pytest.raises(ValueError):
        trace_series({"values": {}})


def test_missing_field_fails():
    trace = [{"word": 0, "pi_code": 0, "state": "run"}]
    with pytest.raises(ValueError):
        trace_series({"trace": trace})


def test_sequencer_stuck_in_settling_fails():
    with pytest.raises(ValueError):
        trace_series({"trace": [entry(k, "settle") for k in range(5)]})
