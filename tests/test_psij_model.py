import json
import math

import numpy as np
import pytest

from bench import plot_psij
from bench.stimulus import ROOT
from model import psij
from model.psij import CalibrationError, Device, Group, Threshold

FULL = 1.8


def synthetic_sweep(device, full=FULL):
    """I-V of the Table 2 form: G_m V + g_m (v_gs - V) + lambda v_ds, or v_ds / r_on where that is smaller."""
    gates, drains = np.meshgrid(np.arange(0, full + 0.1001, 0.05), np.arange(0, full + 0.1001, 0.02))
    drive = device.drive(gates)
    saturated = drive + device.lam * drains
    triode = drains / device.r_on * drive / (device.large_gm * full)
    return gates.ravel(), drains.ravel(), np.minimum(saturated, triode).ravel()


# change of variable

def test_sinusoidal_delay_gives_the_arcsine_density():
    phases = np.arange(2048) * 2 * np.pi / 2048
    amplitude = 6.0
    grid = np.arange(-8, 8.0001, 0.02)
    density = psij.change_of_variable(phases, amplitude * np.sin(phases), grid)
    inside = np.abs(grid) < 0.8 * amplitude
    expected = 1 / (np.pi * np.sqrt(amplitude ** 2 - grid[inside] ** 2))
    assert density[inside] == pytest.approx(expected, rel=2e-3)
    assert np.sum(density) * 0.02 == pytest.approx(1.0, abs=1e-9)
    assert np.all(density[np.abs(grid) > amplitude + 0.02] == 0)
    assert psij.peak_to_peak(amplitude * np.sin(phases)) == pytest.approx(2 * amplitude, rel=1e-5)


def test_density_keeps_the_sign_of_a_one_sided_delay():
    phases = np.arange(512) * 2 * np.pi / 512
    delays = 4.0 * np.maximum(np.sin(phases), 0)
    grid = np.arange(-2, 6.0001, 0.05)
    density = psij.change_of_variable(phases, delays, grid)
    assert np.sum(density[grid < -0.1]) == 0
    assert np.sum(density[np.abs(grid) < 0.03]) * 0.05 == pytest.approx(0.5, abs=0.01)


def test_gaussian_keeps_the_mass_and_widens():
    phases = np.arange(1024) * 2 * np.pi / 1024
    grid, deterministic, density = psij.jitter_density(phases, 5 * np.sin(phases), sigma_ps=1.0)
    step = grid[1] - grid[0]
    assert np.sum(density) * step == pytest.approx(1.0, abs=1e-6)
    spread = lambda values: np.sqrt(np.sum(values * grid ** 2) * step)
    assert spread(density) ** 2 == pytest.approx(spread(deterministic) ** 2 + 1.0, rel=0.02)


def test_change_of_variable_refuses_garbled_input():
    phases = np.arange(16) * 2 * np.pi / 16
    with pytest.raises(ValueError):
        psij.change_of_variable(phases, np.sin(phases)[:-1], np.linspace(-2, 2, 50))
    with pytest.raises(ValueError):
        psij.change_of_variable(phases[::-1], np.sin(phases), np.linspace(-2, 2, 50))
    with pytest.raises(ValueError, match="does not cover"):
        psij.change_of_variable(phases, 3 * np.sin(phases), np.linspace(-2, 2, 50))
    with pytest.raises(ValueError):
        psij.peak_to_peak([])


# thevenin fits

def test_fit_recovers_known_conductances():
    known = Device(large_gm=0.6e-3, small_gm=1.1e-3, lam=25e-6, r_on=300.0, full=FULL)
    fitted = psij.fit_device(*synthetic_sweep(known), full=FULL)
    assert fitted.large_gm == pytest.approx(known.large_gm, rel=0.03)
    assert fitted.small_gm == pytest.approx(known.small_gm, rel=0.05)
    assert fitted.lam == pytest.approx(known.lam, rel=0.1)
    assert fitted.r_on == pytest.approx(known.r_on, rel=0.03)


def test_fit_follows_a_doubled_device():
    known = Device(large_gm=0.6e-3, small_gm=1.1e-3, lam=25e-6, r_on=300.0, full=FULL)
    gates, drains, current = synthetic_sweep(known)
    doubled = psij.fit_device(gates, drains, 2 * current, full=FULL)
    assert doubled.large_gm == pytest.approx(2 * known.large_gm, rel=0.03)
    assert doubled.r_on == pytest.approx(known.r_on / 2, rel=0.03)


def test_fit_of_a_wrong_shape_fails():
    gates, drains = np.meshgrid(np.arange(0, 1.9001, 0.05), np.arange(0, 1.9001, 0.02))
    current = 1e-3 * np.sin(6 * drains) ** 2 * gates
    with pytest.raises(CalibrationError, match="does not converge"):
        psij.fit_device(gates.ravel(), drains.ravel(), current.ravel(), full=FULL)


def test_fit_of_a_sweep_without_its_upper_half_fails():
    known = Device(large_gm=0.6e-3, small_gm=1.1e-3, lam=25e-6, r_on=300.0, full=FULL)
    gates, drains, current = synthetic_sweep(known)
    keep = drains < 0.8
    with pytest.raises(CalibrationError, match="misses a region"):
        psij.fit_device(gates[keep], drains[keep], current[keep], full=FULL)


def test_device_sweep_falling_with_gate_fails():
    known = Device(large_gm=0.6e-3, small_gm=1.1e-3, lam=25e-6, r_on=300.0, full=FULL)
    gates, drains, current = synthetic_sweep(known)
    data = {"g": gates, "d": drains, "i(vd)": current * (1 + 0.5 * np.sin(8 * gates))}
    with pytest.raises(CalibrationError, match="not monotonic"):
        psij.device_from_sweep(data, "x", "n", FULL)


def test_device_sweep_of_a_pmos_reads_from_the_rail():
    known = Device(large_gm=0.4e-3, small_gm=0.9e-3, lam=20e-6, r_on=500.0, full=FULL)
    source_gate, source_drain, current = synthetic_sweep(known)
    data = {"g": FULL - source_gate, "d": FULL - source_drain, "i(vd)": current}
    fitted = psij.device_from_sweep(data, "p", "p", FULL)
    assert fitted.large_gm == pytest.approx(known.large_gm, rel=0.03)
    with pytest.raises(CalibrationError, match="lacks"):
        psij.device_from_sweep({"g": source_gate}, "p", "p", FULL)


# switching threshold

def vtc(threshold, supply):
    inputs = np.arange(0, supply + 0.05, 0.002)
    return inputs, supply / (1 + np.exp((inputs - threshold) / 0.03))


def test_switching_threshold_and_its_supply_slope():
    inputs, outputs, rails = [], [], []
    for supply in (1.61, 1.66, 1.71, 1.76):
        x, y = vtc(0.80 + 0.45 * (supply - 1.71), supply)
        inputs.append(x), outputs.append(y), rails.append(np.full_like(x, supply))
    found = psij.switching_threshold(np.concatenate(inputs), np.concatenate(outputs), np.concatenate(rails), 1.71)
    assert found.level == pytest.approx(0.80, abs=1e-3)
    assert found.slope == pytest.approx(0.45, abs=0.01)
    assert found.at(1.76) == pytest.approx(0.8225, abs=1e-3)


def test_rising_transfer_fails():
    x, y = vtc(0.8, 1.71)
    with pytest.raises(CalibrationError, match="not monotonic"):
        psij.switching_threshold(x, 1.71 - y, np.full_like(x, 1.71), 1.71)


def test_transfer_that_never_switches_fails():
    x, y = vtc(0.8, 1.71)
    keep = x < 0.6
    with pytest.raises(CalibrationError, match="misses its switching region"):
        psij.switching_threshold(x[keep], y[keep], np.full(keep.sum(), 1.71), 1.71)


# convolution and stages

def test_first_order_response_to_a_ripple():
    tau, frequency, step = 3e-9, 243e6, 5e-12
    time = np.arange(0, 60e-9, step)
    filtered = psij.first_order(np.sin(2 * np.pi * frequency * time), step, tau, start=0.0)
    omega = 2 * np.pi * frequency
    late = time > 40e-9
    expected = np.sin(omega * time[late] - math.atan(omega * tau)) / math.hypot(1, omega * tau)
    assert filtered[late] == pytest.approx(expected, abs=1e-4)
    assert np.ptp(filtered[late]) == pytest.approx(2 / math.hypot(1, omega * tau), rel=1e-3)


def test_first_order_lags_a_ramp_by_tau():
    step, tau = 1e-12, 20e-12
    time = np.arange(0, 400e-12, step)
    output = psij.first_order(time / 1e-9, step, tau)
    assert output[-1] == pytest.approx((time[-1] - tau) / 1e-9, rel=1e-4)


def test_constant_current_discharge():
    # a pull-down in saturation with no output conductance is a current source: C dV/dt = -I
    current, capacitance = 100e-6, 20e-15
    source = Device(large_gm=current / FULL, small_gm=0.0, lam=1e-12, r_on=1e2, full=FULL)
    holder = Device(large_gm=1e-3, small_gm=1e-3, lam=1e-6, r_on=1e3, full=FULL)
    time = np.arange(0, 400e-12, 0.5e-12)
    gate = np.where(time >= 50e-12, FULL, 0.0)[:, None]
    rail = np.full((len(time), 1), FULL)
    group = Group(1, gate, np.full_like(rail, FULL / 2), holder, source)
    output = psij.stage(time, rail, capacitance, [group], rising=False)
    crossing, _ = psij.crossing_times(time, output[:, 0], FULL / 2, rising=False)
    assert crossing - 50e-12 == pytest.approx(capacitance * FULL / 2 / current, rel=0.01)


def test_crossing_that_never_happens_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(CalibrationError, match="missing"):
        psij.crossing_times(time, np.zeros_like(time), 0.9, rising=True)


# worst clock

@pytest.mark.parametrize("figures, expected", [({"ck0": 17.0, "ck180": 12.5}, "ck0"),
                                               ({"ck0": 12.5, "ck180": 17.0}, "ck180")])
def test_worst_clock_in_both_orders(figures, expected):
    assert psij.worst_clock(figures) == (expected, 17.0)


def test_worst_clock_of_nothing_fails():
    with pytest.raises(ValueError):
        psij.worst_clock({})


# calibration on a synthetic clock path

def synthetic_model():
    n = Device(large_gm=0.30e-3, small_gm=0.5e-3, lam=10e-6, r_on=3e3, full=FULL)
    p = Device(large_gm=0.25e-3, small_gm=0.45e-3, lam=10e-6, r_on=4e3, full=FULL)
    stack = Device(large_gm=0.15e-3, small_gm=0.02e-3, lam=5e-6, r_on=5e3, full=FULL)
    devices = {"slew_p": p, "slew_stack": stack, "unit_n": n, "unit_p": p, "first_p": p, "first_n": n,
               "nand_p": p, "nand_stack": n}
    thresholds = {name: Threshold(0.8, 0.45, FULL) for name in ("slew", "unit", "first", "nand")}
    return psij.Model(devices, thresholds, mux_ohm=200.0, unit_gate_ohm=2e3, filter_ohm=48.0, filter_farad=60e-12,
                      vddclk=FULL, vddpi=FULL, capacitance={})


def synthetic_targets(model, plan, capacitance):
    time = np.arange(*psij.WINDOW, psij.STEP)
    flat = np.full((len(time), 1), FULL)
    waves = psij.edge_waves(model, plan, capacitance, time, flat, flat, flat)
    levels = psij.node_levels(model)
    return {name: float(psij.crossing_times(time, waves[name], *levels[name])[0][0]) for name in psij.node_order(plan)}


def test_calibration_recovers_known_loads():
    model = synthetic_model()
    plan = psij.slice_plan(4, "a")
    known = {"even": 60e-15, "odd": 60e-15, "ramp_even": 40e-15, "ramp_odd": 40e-15, "unit": 3e-15, "mix": 25e-15,
             "mid": 30e-15, "ck": 50e-15}
    found = psij.calibrate(model, plan, synthetic_targets(model, plan, known))
    for name in ("even", "ramp_even", "ramp_odd", "mix", "mid", "ck"):
        assert found[name] == pytest.approx(known[name], rel=0.02), name


def test_calibration_that_cannot_reach_the_edge_fails():
    model = synthetic_model()
    plan = psij.slice_plan(0, "a")
    targets = {name: -50e-12 for name in psij.node_order(plan)}
    with pytest.raises(CalibrationError, match="cannot reach"):
        psij.calibrate(model, plan, targets)


def test_slice_plan_pairs_edges_250_ps_apart():
    for code in range(32):
        for slice_name in "ab":
            plan = psij.slice_plan(code, slice_name)
            assert abs(plan.even_edge - plan.odd_edge) == pytest.approx(0.25e-9, abs=1e-15)
            assert plan.even_units + plan.odd_units == 8
    assert psij.slice_plan(4, "a").odd_edge - psij.slice_plan(4, "a").even_edge == pytest.approx(0.25e-9)
    assert psij.slice_plan(12, "a").even_edge - psij.slice_plan(12, "a").odd_edge == pytest.approx(0.25e-9)
    assert psij.slice_plan(0, "b").origin == pytest.approx(0.5e-9)


# netlist

NETLIST = """
.subckt clk_chain mix mid_other ck_en ck ckd mid vddclk vss
XM1 mid mix vddclk vddclk sky130_fd_pr__pfet_01v8 l=0.15 w=3 m=1
XM2 mid mix vss vss sky130_fd_pr__nfet_01v8 l=0.15
+ w=1.5 m=1
XM9 mid mid_other vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 m=1
.ends
.subckt clk_couple mix_a mix_b vddclk vddpi vss
XR1 vddpi vddclk sky130_fd_pr__res_generic_po w=5 l=5 m=1
XM5 vss vddpi vss vss sky130_fd_pr__nfet_01v8 l=5 w=20 mult=72 m=72
.ends
"""


def test_devices_are_found_by_their_nets():
    cells = psij.subcircuits(NETLIST)
    first = psij.find_device(cells, "clk_chain", "nfet", "mix", "mid")
    assert first.parameters.endswith("w=1.5 m=1")
    assert first.line("test", ["d", "g", "0", "0"]).startswith("xtest d g 0 0 sky130_fd_pr__nfet_01v8")
    resistor, capacitor = psij.find_filter(cells)
    assert resistor.nodes == ["vddpi", "vddclk"] and "mult=72" in capacitor.parameters


def test_a_missing_device_fails():
    cells = psij.subcircuits(NETLIST)
    with pytest.raises(CalibrationError, match="0 pfet devices"):
        psij.find_device(cells, "clk_chain", "pfet", "mid", "ck")
    with pytest.raises(CalibrationError, match="no subcircuit"):
        psij.find_device(cells, "pi_slice", "pfet", "even", "ramp_even")


# plot

def test_plot_reads_both_records(tmp_path):
    (tmp_path / "psij_edges.json").write_text(json.dumps(
        {"corner": "ss_n40C_1v71", "code": 4, "source": "schematic",
         "errors_ps": {"ck0": list(8 * np.sin(np.arange(150) * 1.527)), "ck180": [0.0] * 150}}))
    grid = np.arange(-12, 12, 0.05)
    (tmp_path / "psij_model_c4.json").write_text(json.dumps(
        {"time_ps": list(grid), "density": list(np.exp(-grid ** 2 / 50) / np.sqrt(50 * np.pi)),
         "deterministic_density": list(np.zeros_like(grid)), "pp_ps": {"ck0": 16.0, "ck180": 15.0}, "sigma_ps": 1.0,
         "worst_clock": "ck0"}))
    output = tmp_path / "psij.png"
    plot_psij.plot(tmp_path, output)
    assert output.stat().st_size > 1000


def test_plot_without_the_bench_record_fails(tmp_path):
    with pytest.raises(plot_psij.PlotError, match="missing"):
        plot_psij.plot(tmp_path, tmp_path / "psij.png")


def test_histogram_of_known_errors():
    bins, density = plot_psij.histogram([-2.0, -2.0, 2.0, 2.0], bin_ps=1.0)
    assert np.sum(density * np.diff(bins)) == pytest.approx(1.0)
    assert density[np.searchsorted(bins, -2.0, side="right") - 1] == pytest.approx(0.5)
    with pytest.raises(plot_psij.PlotError):
        plot_psij.histogram([1.0])


# lane interface

@pytest.mark.parametrize("figures, code", [({0: 12.0, 4: 9.0}, 0), ({0: 9.0, 4: 12.0}, 4)])
def test_lane_jitter_takes_the_worst_code_in_ui(monkeypatch, tmp_path, figures, code):
    folders = {}

    def predict(folder, header, netlist, env, which, *rest):
        folders[which] = folder
        return {"jitter_pp_ps": figures[which]}

    monkeypatch.setattr(psij, "predict", predict)
    jitter = psij.lane_jitter_ui(tmp_path, "header", "netlist", {}, codes=(0, 4), sigma_ps=1.0)
    # each code in a folder of its own, since the two runs write decks of the same names
    assert folders == {0: tmp_path / "jitter_c0", 4: tmp_path / "jitter_c4"}
    assert all(folder.is_dir() for folder in folders.values())
    assert jitter["code"] == code
    assert jitter["dj_pp_ui"] == pytest.approx(12.0 / 500)
    assert jitter["rj_rms_ui"] == pytest.approx(1.0 / 500)


def test_predict_refuses_no_ripple(tmp_path):
    with pytest.raises(ValueError):
        psij.predict(tmp_path, "header", "netlist", {"SIGNOFF_VDD": "1.8"}, 0, 0.0)


def test_saved_slice_nodes_follow_the_schematic_and_the_extracted_names():
    from model.psij import slice_nodes
    from model.netlist import subcircuit_elements
    schematic, drawn = slice_nodes("a", False), slice_nodes("b", True)
    assert schematic["ramp_even"] == "xclock.xslice_a.ramp_even"
    assert schematic["unit_odd"] == "xclock.xslice_a.xunit[0].unit"
    assert drawn["unit_even"] == "xclock.xslice_b_xunit[7]_unit"
    assert drawn["ck"] == "ck180" and schematic["ck"] == "ck0"
    # the schematic names are those of the built netlist: unit k is instance xunit[k] of pi_slice
    cells = subcircuit_elements((ROOT / "build/xschem/pi_slice.spice").read_text())
    instances = {line.split()[0].lower() for line in cells["pi_slice"][1]}
    assert {"xunit[0]", "xunit[7]"} <= instances
    assert any(line.split()[1] == "unit" for line in cells["pi_unit"][1])
