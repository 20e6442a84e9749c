import re
from pathlib import Path

import numpy as np
import pytest

from bench.psij import (MIN_EDGES, WINDOW, PsijError, clock_path_devices, grid_errors, model_error_pct, netlist_source,
                        peak_to_peak, ripple_pp, rising_edges, subcircuits, worst)

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1e-9


def displaced_edges(pp, count=150, period=1.0003e-9, offset=0.37e-9, cycles_per_edge=0.243, phase=0.4):
    index = np.arange(count)
    return offset + period * index + pp / 2 * np.sin(2 * np.pi * cycles_per_edge * index + phase)


def clock_wave(rises, falls, high=1.8, edge=50e-12, step=2e-12):
    # a trapezoid clock whose ramps start at the given times
    time = np.arange(0, rises[-1] + 2e-9, step)
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return time, high * level


def test_sinusoidal_displacement_read_back():
    errors = grid_errors(displaced_edges(10e-12))
    assert peak_to_peak(errors) * 1e12 == pytest.approx(10.0, abs=0.5)
    assert abs(np.mean(errors)) < 1e-15


def test_the_bench_window_reads_the_ripple_at_every_phase():
    count = int(round(WINDOW / PERIOD))
    for phase in np.linspace(0, 2 * np.pi, 24, endpoint=False):
        edges = displaced_edges(10e-12, count=count, phase=phase)
        assert 9.9 < peak_to_peak(grid_errors(edges)) * 1e12 < 10.05
        assert 19.8 < peak_to_peak(grid_errors(displaced_edges(20e-12, count=count, phase=phase))) * 1e12 < 20.1


def test_jitter_off_the_ripple_frequency_is_kept():
    # the ripple terms only steady the fitted line, so a displacement at the word clock reads as it
    # does against a line fitted alone
    index = np.arange(int(round(WINDOW / PERIOD)))
    edges = 2.5e-9 + 1.0002e-9 * index + 4e-12 * np.where(index % 8 < 4, 1.0, -1.0)
    slope, offset = np.polyfit(index, edges, 1)
    line_alone = peak_to_peak(edges - (offset + slope * index))
    assert line_alone * 1e12 > 8.0
    assert peak_to_peak(grid_errors(edges)) == pytest.approx(line_alone, abs=0.1e-12)


def test_mean_period_and_offset_are_removed():
    edges = 2.5e-9 + 1.002e-9 * np.arange(150)
    assert peak_to_peak(grid_errors(edges)) < 1e-15


def test_rising_edges_of_a_clock_waveform():
    index = np.arange(160)
    rises = 1e-9 + PERIOD * index + 6e-12 * np.sin(2 * np.pi * 0.243 * index)
    falls = rises + 0.5e-9
    time, wave = clock_wave(rises, falls)
    edges = rising_edges(time, wave, 5e-9, 155e-9)
    # 0.9 V of a 1.8 V swing is half way up a 50 ps ramp
    assert edges[0] - rises[np.searchsorted(rises, 5e-9 - 25e-12)] == pytest.approx(25e-12, abs=0.1e-12)
    assert peak_to_peak(grid_errors(edges)) * 1e12 == pytest.approx(12.0, abs=0.5)


def test_only_rising_edges_are_timed():
    index = np.arange(160)
    rises = 1e-9 + PERIOD * index
    falls = rises + 0.5e-9 + 20e-12 * np.sin(2 * np.pi * 0.243 * index)
    time, wave = clock_wave(rises, falls)
    assert peak_to_peak(grid_errors(rising_edges(time, wave, 5e-9, 155e-9))) < 0.1e-12
    inverted = rising_edges(time, 1.8 - wave, 5e-9, 155e-9)
    assert peak_to_peak(grid_errors(inverted)) * 1e12 == pytest.approx(40.0, abs=0.5)


def test_missing_extra_or_too_few_edges_raise():
    edges = displaced_edges(10e-12)
    with pytest.raises(PsijError):
        grid_errors(np.delete(edges, 70))
    with pytest.raises(PsijError):
        grid_errors(np.sort(np.append(edges, edges[70] + 0.3e-9)))
    with pytest.raises(PsijError):
        grid_errors(edges[:MIN_EDGES - 1])
    assert len(grid_errors(edges[:MIN_EDGES])) == MIN_EDGES
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(PsijError):
        grid_errors(garbled)
    with pytest.raises(ValueError):
        peak_to_peak([])


def test_worst_in_both_orders():
    assert worst({(4, "ck0"): 21.5, (0, "ck180"): 17.0}) == ((4, "ck0"), 21.5)
    assert worst({(0, "ck180"): 17.0, (4, "ck0"): 21.5}) == ((4, "ck0"), 21.5)
    assert worst({(0, "ck0"): 30.1, (4, "ck180"): 29.9}) == ((0, "ck0"), 30.1)
    with pytest.raises(ValueError):
        worst({})


def test_ripple_is_the_component_at_the_ripple_frequency():
    time = np.arange(0, 200e-9, 1e-12)
    supply = 1.71 + 0.025 * np.sin(2 * np.pi * 243e6 * time + 1.0)
    spikes = np.where((time % 1e-9) < 30e-12, 0.01, 0.0)
    fitted, raw = ripple_pp(time, supply + spikes, 20e-9, 170e-9)
    assert fitted * 1e3 == pytest.approx(50.0, abs=0.5)
    assert raw * 1e3 == pytest.approx(60.0, abs=0.5)
    with pytest.raises(PsijError):
        ripple_pp(time, supply, 20e-9, 300e-9)
    with pytest.raises(PsijError):
        ripple_pp(time, supply[:10], 20e-9, 170e-9)


CELLS = """
.subckt pair a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1
XM2 b g a vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=2 m=1
XM3 a g b vss sky130_fd_pr__nfet_01v8 L=0.3 W=1
XM4 a a b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
cwire1 a vss 5f
.ends
.subckt filter top vss
XR1 top inner sky130_fd_pr__res_generic_po W=5 L=5 m=1
XC1 vss inner vss vss sky130_fd_pr__nfet_01v8 L=5 W=20 mult=72 m=72
XC2 vss inner vss vss sky130_fd_pr__nfet_01v8 L=5 W=20
.ends
"""


def test_parallel_devices_merge_and_others_do_not():
    top = ".subckt clock_path a b g vss\nx1 a b g vss pair\nx2 a mid g vss pair\nx3 a vss filter\n.ends\n"
    # x1: XM1 and XM2 merge (drain and source swapped), XM3 (length) and XM4 (gate) stay
    # x2: a new source net, so three more; the filter's capacitor units merge
    assert clock_path_devices(CELLS, top) == 3 + 3 + 2
    # a second pair with a and b swapped merges with the first, except XM4, whose gate moves
    merged = ".subckt clock_path a b g vss\nx1 a b g vss pair\nx2 b a g vss pair\n.ends\n"
    assert clock_path_devices(CELLS, merged) == 4


def test_garbled_or_missing_netlists_raise():
    with pytest.raises(PsijError):
        clock_path_devices(CELLS)
    with pytest.raises(PsijError):
        clock_path_devices(CELLS, ".subckt clock_path a vss\nx1 a vss nosuchcell\n.ends\n")
    with pytest.raises(PsijError):
        clock_path_devices(CELLS, ".subckt clock_path a b vss\nx1 a b vss pair\n.ends\n")
    with pytest.raises(PsijError):
        clock_path_devices(CELLS, ".subckt clock_path a vss\nr1 a vss 50\n.ends\n")
    with pytest.raises(PsijError):
        subcircuits(".subckt clock_path a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15\n")
    with pytest.raises(PsijError):
        subcircuits("+ L=0.15\n")


def test_schematic_clock_path_count():
    texts = [(ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in ("pi_slice", "clk_chain", "clk_couple")]
    texts.append((ROOT / "spice/clock_path.spice").read_text())
    assert clock_path_devices(*texts) == 148


def test_model_error_in_both_directions():
    assert model_error_pct(13.2, 12.0) == pytest.approx(10.0)
    assert model_error_pct(10.8, 12.0) == pytest.approx(10.0)
    assert model_error_pct(24.0, 12.0) == pytest.approx(100.0)
    for model, simulated in ((12.0, 0.0), (float("nan"), 12.0), (-1.0, 12.0)):
        with pytest.raises(PsijError):
            model_error_pct(model, simulated)


def test_netlist_source():
    leaves = "".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in ("pi_slice", "clk_chain", "clk_couple"))
    level = (ROOT / "spice/clock_path.spice").read_text()
    assert netlist_source(leaves, level) == "schematic"
    drawn = ".subckt clock_path a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert netlist_source(leaves + drawn, level) == "extracted"
    two = "".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in ("pi_slice", "clk_chain"))
    with pytest.raises(PsijError):
        netlist_source(two, level)


def test_extracted_clock_path_stands_in_for_the_level():
    leaves = [(ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in ("pi_slice", "clk_chain", "clk_couple")]
    level = (ROOT / "spice/clock_path.spice").read_text()
    drawn = (".subckt clock_path a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "X1 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 a b g vss sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    # the netlist comes first and wins; the hand-written level would give 148
    assert clock_path_devices(*leaves, drawn, level) == 2
    assert clock_path_devices(*leaves, level, drawn) == 148
