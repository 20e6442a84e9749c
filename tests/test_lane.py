import numpy as np
import pytest

from bench.lane import agreement, centre_error_ui, centre_errors, held_code
from bench.stimulus import SPICEINIT, UI, LaneError, pi_controls, run_ngspice, transmitter_pwl, write_spiceinit
from model import measure, prbs


def weights(code):
    controls = pi_controls(code)
    odd = sum(controls["therm"])
    return controls["pi_sel"], 8 - odd, odd


@pytest.mark.parametrize("code, select, odd_units", [
    (0, [0, 0], 0), (3, [0, 0], 3), (8, [0, 1], 8), (11, [0, 1], 5),
    (16, [1, 1], 0), (20, [1, 1], 4), (24, [1, 0], 8), (31, [1, 0], 1),
])
def test_pi_controls_known_codes(code, select, odd_units):
    controls = pi_controls(code)
    assert controls["pi_sel"] == select
    assert sum(controls["therm"]) == odd_units
    assert controls["therm"] == sorted(controls["therm"], reverse=True)


def test_pi_select_boundaries_have_a_zero_weight_side():
    # the logic moves a select on the side of the boundary where its input carries no unit
    for code in range(32):
        (select_odd, select_even), even, odd = weights(code)
        (next_odd, next_even), next_even_weight, next_odd_weight = weights(code + 1)
        if select_even != next_even:
            assert even == 0 or next_even_weight == 0, code
        if select_odd != next_odd:
            assert odd == 0 or next_odd_weight == 0, code


def lane_eye(height, left, right, phase):
    time = np.arange(0, 200 * UI, UI / 50)
    bits = np.array(prbs.prbs7(127) * 2)[:190]
    # a trapezoid eye whose crossings sit at left and right (fractions of the UI)
    slot = (time / UI) % 1
    index = np.minimum((time / UI).astype(int), len(bits) - 1)
    level = np.where(bits[index] == 1, 1.0, -1.0)
    ramp = np.clip(np.minimum(slot - left, right - slot) / 0.05, -1, 1)
    signal = height / 2 * level * ramp
    return measure.eye(time, signal, UI, 0.0, bits[:180], 2e-12, sample_phase=phase * UI)


def test_centre_error_is_the_distance_from_the_middle_of_the_eye():
    eye = lane_eye(200.0, 0.2, 0.8, 0.62)
    assert centre_error_ui(eye) == pytest.approx(0.12, abs=0.01)
    early = lane_eye(200.0, 0.2, 0.8, 0.38)
    assert centre_error_ui(early) == pytest.approx(0.12, abs=0.01)
    assert centre_error_ui(lane_eye(200.0, 0.2, 0.8, 0.5)) < 0.01
    with pytest.raises(KeyError):
        centre_error_ui({"height": 200.0, "width_ui": 0.6})


def test_agreement_in_both_orders():
    transistor = {"height": 100.0, "width_ui": 0.60}
    model = {"height": 120.0, "width_ui": 0.52}
    assert agreement(model, transistor) == pytest.approx((20.0, 0.08))
    assert agreement({"height": 80.0, "width_ui": 0.68}, transistor) == pytest.approx((20.0, 0.08))
    assert agreement(transistor, model)[0] == pytest.approx(100 * 20 / 120)
    with pytest.raises(ZeroDivisionError):
        agreement(model, {"height": 0.0, "width_ui": 0.6})


def test_transmitter_swing_and_edges():
    positive, negative = transmitter_pwl([1, 0, 0, 1], 5e-9, level_v=1.0, common=0.9)
    points = np.array(positive.split(), dtype=float).reshape(-1, 2)
    complement = np.array(negative.split(), dtype=float).reshape(-1, 2)
    differential = points[:, 1] - complement[:, 1]
    assert differential.max() == pytest.approx(1.0)
    assert differential.min() == pytest.approx(-1.0)
    assert differential[0] == 0.0
    assert points[1, 0] == pytest.approx(5e-9)
    rise = points[2, 0] - points[1, 0]
    assert rise * 0.6 == pytest.approx(60e-12)


def test_spiceinit_replaces_a_truncated_file_and_leaves_no_temporary(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_run_without_the_compatibility_mode_fails(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.0000000000e-01" in run_ngspice(deck, tmp_path / "divider.log")

    # without the mode in .spiceinit the run is refused
    import bench.stimulus as stimulus
    monkeypatch.setattr(stimulus, "SPICEINIT", SPICEINIT.replace("set ngbehavior=hsa\n", ""))
    (tmp_path / ".spiceinit").unlink()
    with pytest.raises(LaneError, match="compatibility mode"):
        run_ngspice(deck, tmp_path / "divider.log")


def test_a_deck_that_lost_a_shortened_line_fails(tmp_path):
    from bench.lane import PI_RISING_ONLY
    from bench.stimulus import run_deck

    setup = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(LaneError, match="no longer holds"):
        run_deck(setup, "pi", "bench/pi.sp", PI_RISING_ONLY + (("let nokit = 1", ""),))
    assert not (tmp_path / "pi.sp").exists()


def test_error_rate_takes_the_worse_data_slicer_in_both_orders():
    from bench.lane import error_rate_exponent
    from model.link import LinkParameters

    settings = dict(hm1_ratio=0.0, h1_ratio=0.0, slicer_noise_mv=30.0)
    even_worse = LinkParameters.synthetic(offsets_mv=(60.0, 0.0, 0.0, 0.0), **settings)
    odd_worse = LinkParameters.synthetic(offsets_mv=(0.0, 60.0, 0.0, 0.0), **settings)
    clean = LinkParameters.synthetic(**settings)
    trims = {"de": 0, "do": 0, "ee": 0, "eo": 0}
    code = 0
    expected = even_worse.error_rate_exponent(even_worse.sample_phase_ui(code), 60.0)
    assert error_rate_exponent(even_worse, code, trims) == pytest.approx(expected)
    assert error_rate_exponent(odd_worse, code, trims) == pytest.approx(expected)
    assert error_rate_exponent(clean, code, trims) > expected + 1
    # a trim that cancels the offset restores the rate
    assert error_rate_exponent(even_worse, code, {**trims, "de": -24}) == pytest.approx(
        error_rate_exponent(clean, code, trims))


def fake_blocks(monkeypatch, calls):
    import bench.lane as lane
    from model import blocks

    def record(name, value):
        def run(*args, **kwargs):
            calls.append(name)
            return value
        return run

    phases = np.linspace(0.0, 950.0, 32)
    levels = np.linspace(0.0, 550.0, 128)
    offsets = {"de": 0.4, "do": 0.4, "ee": -9.0, "eo": -9.9}
    front = {"pulse_mid": [0.0, 0.1, 0.2, 0.1, 0.0], "taps": [1.0], "limit": 0.5, "sharpness": 5.0,
             "output_limit": 0.5, "output_sharpness": 5.0, "cal_feedthrough": 0.01, "dc_gain": 0.9}
    monkeypatch.setattr(lane, "pi_table", record("pi", (phases, np.zeros(32), {"skew_ps": 0.0})))
    monkeypatch.setattr(lane, "aperture", record("aperture", 70e-12))
    monkeypatch.setattr(lane, "level_table", record("levels", (levels, offsets, 3.0)))
    monkeypatch.setattr(lane, "slicer_noise", record("slicer_noise", 0.5))
    monkeypatch.setattr(blocks, "pulse_limits", record("front", front))
    monkeypatch.setattr(blocks, "noise_mv", record("front_noise", 0.6))
    monkeypatch.setattr(lane.psij, "lane_jitter_ui",
                        record("jitter", {"rj_rms_ui": 0.002, "dj_pp_ui": 0.012, "dj_pp_ps": 6.0}))


def test_the_model_carries_noise_and_jitter_from_its_own_runs(tmp_path, monkeypatch, capsys):
    from bench.lane import build_model

    setup = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "name": "tt"}
    calls = []
    fake_blocks(monkeypatch, calls)
    full, aperture_s = build_model(setup, tmp_path / "channel.spice")
    assert sorted(calls) == ["aperture", "front", "front_noise", "jitter", "levels", "pi", "slicer_noise"]
    assert (full.slicer_noise_mv, full.front_noise_mv, full.rj_rms_ui, full.dj_pp_ui) == (0.5, 0.6, 0.002, 0.012)
    assert aperture_s == 70e-12
    assert "dj_pp_ps = 6.00" in capsys.readouterr().out


def test_a_failed_block_run_fails_the_build(tmp_path, monkeypatch):
    import bench.lane as lane
    from bench.lane import build_model

    fake_blocks(monkeypatch, [])

    def broken(setup):
        raise LaneError("the model_levels deck printed no threshold_o_c0")

    monkeypatch.setattr(lane, "level_table", broken)
    setup = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "name": "tt"}
    with pytest.raises(LaneError, match="threshold_o_c0"):
        build_model(setup, tmp_path / "channel.spice")


class LinearLink:
    """Sampling point 0.0625 UI a code from the eye centre at code 10."""

    def phase_error_ui(self, code):
        return ((code - 10) * 0.0625 + 0.5) % 1.0 - 0.5


def test_held_code_is_nearest_the_mean_sampling_point():
    link = LinearLink()
    assert held_code(link, 12, 0.0) == 10
    assert held_code(link, 8, 0.0) == 10
    assert held_code(link, 12, 0.07) == 11
    assert held_code(link, 12, -0.07) == 9


def test_held_code_wraps_and_stays_within_a_quarter_turn():
    link = LinearLink()
    # codes 10 and 26 both sit on an eye centre, one UI apart
    assert held_code(link, 30, 0.0) == 26
    assert held_code(link, 1, 0.0) == 26
    assert held_code(link, 4, 0.0) == 10


def test_held_code_without_a_mean_fails():
    with pytest.raises(LaneError):
        held_code(LinearLink(), 12, None)
    with pytest.raises(LaneError):
        held_code(LinearLink(), 12, float("nan"))


def test_centre_errors_take_the_worst_mean_and_the_worst_held_code():
    first = ({"phase_error_ui": 0.02}, -0.115)
    second = ({"phase_error_ui": -0.087}, 0.03)
    assert centre_errors([first, second]) == pytest.approx((0.087, 0.115))
    assert centre_errors([second, first]) == pytest.approx((0.087, 0.115))
    assert centre_errors([first]) == pytest.approx((0.02, 0.115))


@pytest.mark.parametrize("trained", [[], [({"phase_error_ui": None}, 0.01)], [({"phase_error_ui": float("nan")}, 0.01)],
                                     [({}, 0.01)]])
def test_centre_errors_fail_without_a_mean(trained):
    with pytest.raises((LaneError, KeyError)):
        centre_errors(trained)


def test_the_model_run_of_the_pi_deck_drives_both_rails_from_the_walk():
    import re

    from bench.lane import pi_model_substitutions
    from bench.stimulus import ROOT

    deck = (ROOT / "bench" / "pi.sp").read_text()
    for old, new in pi_model_substitutions():
        assert deck.count(old) == 1
        deck = deck.replace(old, new)
    assert "xretime" not in deck and not re.search(r"^\+ .* pi_retime$", deck, re.M)
    sources = {rail: (plus, minus, gain) for rail, plus, minus, gain in
               re.findall(r"^e(\w+) \w+ (\w+) \S+ (\w+) (-?1)$", deck, re.M)}
    rails = ["sel1", "sel0"] + [f"therm{bit}" for bit in range(8)]
    assert set(sources) == set(rails) | {rail.replace("sel", "sel_b").replace("therm", "therm_b") for rail in rails}
    for rail in rails:
        assert sources[rail] == ("0", "0", "1")
        # the complement is vdd less the control
        complement = rail.replace("sel", "sel_b").replace("therm", "therm_b")
        assert sources[complement] == ("vdd", "0", "-1")


def test_the_model_run_of_a_pi_deck_without_the_retime_register_fails(tmp_path, monkeypatch):
    import bench.lane as lane

    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "pi.sp").write_text("nokit\nxbias iref vbn_ctle vbn_pi vdd 0 rx_bias\n.end\n")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(LaneError, match="no pi_retime"):
        lane.pi_model_substitutions()
