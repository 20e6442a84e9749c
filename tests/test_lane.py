import numpy as np
import pytest

from bench.lane import choose_code
from bench.stimulus import CLOCK_DELAY, CLOCK_EDGE, SPICEINIT, TX_START, UI, LaneError, pi_controls, run_ngspice, transmitter_pwl, write_spiceinit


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


def test_choose_code_picks_the_nearest_phase_and_its_sign():
    table = np.arange(32) * 31.25e-12
    aperture = 70e-12
    clock_rise = CLOCK_DELAY + CLOCK_EDGE / 2
    centre = clock_rise + 10 * 31.25e-12 + aperture - TX_START + 5e-12
    code, residual = choose_code(table, aperture, centre)
    assert code in (10, 26)
    assert residual == pytest.approx(-5e-12, abs=1e-13)

    code, residual = choose_code(table, aperture, centre - 10e-12)
    assert residual == pytest.approx(5e-12, abs=1e-13)


def test_choose_code_wraps_modulo_the_unit_interval():
    table = np.arange(32) * 31.25e-12
    clock_rise = CLOCK_DELAY + CLOCK_EDGE / 2
    centre = clock_rise + 31 * 31.25e-12 + 2 * UI - TX_START
    code, residual = choose_code(table, 0.0, centre)
    assert code in (15, 31)
    assert abs(residual) < 1e-13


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
