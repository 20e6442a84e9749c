import numpy as np
import pytest
from scipy.stats import norm

from bench import plot_bathtub
from bench.plot_bathtub import PlotError, bathtubs, narrowest, opening, sampling_points
from model.link import LinkParameters


def clean_eye(**changes):
    # no intersymbol interference, so every sample at the pulse peak is +-300 mV
    settings = dict(h0_mv=300.0, hm1_ratio=0.0, h1_ratio=0.0, pi_start_ui=2.0, slicer_noise_mv=1.0,
                    offsets_mv=(1.0, 2.0, 0.0, 0.0), trim_step_mv=2.5)
    settings.update(changes)
    return LinkParameters.synthetic(**settings)


def test_sampling_points_follow_code_offset_and_trim():
    points = sampling_points(clean_eye(), 3, {"de": 2, "do": -1})
    assert points["de"] == pytest.approx((2.0 + 3 / 16, 1.0 + 2 * 2.5))
    assert points["do"] == pytest.approx((2.0 + 3 / 16, 2.0 - 2.5))


def test_vertical_opening_of_a_clean_eye():
    # 64 ones and 63 zeros a period, each edge where its own bits reach 1e-12
    thresholds = np.arange(-310.0, 310.0 + 1e-9, 1.0)
    curves = bathtubs(clean_eye(), {"de": (2.0, 0.0)}, np.array([0.0]), thresholds)
    expected = (300 - norm.isf(1e-12 * 127 / 64)) + (300 - norm.isf(1e-12 * 127 / 63))
    assert opening(thresholds, curves["de"][1], 0.0) == pytest.approx(expected, abs=0.05)
    at_297 = -np.log10(64 / 127 * norm.sf(3.0) + 63 / 127 * norm.sf(597.0))
    assert curves["de"][1][np.argmin(np.abs(thresholds - 297.0))] == pytest.approx(at_297, rel=1e-6)


def test_opening_of_a_known_curve():
    axis = np.linspace(-1.0, 1.0, 201)
    exponents = 20 - 40 * np.abs(axis - 0.1)
    assert opening(axis, exponents, 0.1) == pytest.approx(0.4)
    assert opening(axis, exponents, 0.9) == 0.0


def test_narrowest_in_both_orders():
    assert narrowest({"de": 0.4, "do": 0.3}) == ("do", 0.3)
    assert narrowest({"do": 0.3, "de": 0.4}) == ("do", 0.3)
    assert narrowest({"de": 0.2, "do": 0.3}) == ("de", 0.2)


def test_opening_that_reaches_the_sweep_end_fails():
    axis = np.linspace(-1.0, 1.0, 21)
    with pytest.raises(PlotError, match="sweep wider"):
        opening(axis, np.full(21, 20.0), 0.0)


def test_opening_needs_a_rising_axis():
    with pytest.raises(PlotError):
        opening(np.array([0.0, 2.0, 1.0]), np.array([1.0, 20.0, 1.0]), 1.0)


def test_load_fails_without_trained_codes(tmp_path):
    clean_eye().save(tmp_path / "link.json")
    (tmp_path / "command.log").write_text("code = 5\ntrim_de = 1\nerror_rate_exponent = 20.0\n")
    with pytest.raises(PlotError, match="trim_do"):
        plot_bathtub.load(tmp_path)


def test_load_fails_on_a_garbled_model(tmp_path):
    (tmp_path / "link.json").write_text("{\"pulse_mv\": [1, 2]}\n")
    (tmp_path / "command.log").write_text("code = 5\ntrim_de = 1\ntrim_do = 0\nerror_rate_exponent = 20.0\n")
    with pytest.raises(PlotError, match="link.json"):
        plot_bathtub.load(tmp_path)
