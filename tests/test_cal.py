import numpy as np
import pytest

from bench.cal import window_stats
from bench.stimulus import LaneError


def test_window_stats_of_a_sine_on_an_offset():
    time = np.arange(0, 100e-9, 1e-12)
    wave = 2e-3 + 5e-3 * np.sin(2 * np.pi * 1e9 * time)
    peak, mean = window_stats(time, wave, 10e-9, 90e-9)
    assert mean == pytest.approx(2e-3, abs=2e-6)
    assert peak == pytest.approx(7e-3, rel=1e-3)


def test_window_stats_peak_of_either_sign():
    time = np.arange(0, 10e-9, 1e-12)
    for sign in (1.0, -1.0):
        wave = np.where((time > 4e-9) & (time < 5e-9), sign * 3e-3, 1e-3)
        peak, mean = window_stats(time, wave, 1e-9, 9e-9)
        assert peak == pytest.approx(3e-3)
        assert mean == pytest.approx(1e-3 + (sign * 3e-3 - 1e-3) / 8, rel=1e-2)


def test_window_stats_rejects_garbled_input():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(LaneError):
        window_stats(time, np.zeros(5), 1e-9, 2e-9)
    with pytest.raises(LaneError):
        window_stats(time, np.full_like(time, np.nan), 1e-9, 2e-9)
    with pytest.raises(LaneError):
        window_stats(time, np.zeros_like(time), 5e-9, 20e-9)
