"""Supply-induced jitter of the clock path by the analytic method of E. Park, "Analytical Probability
Density Calculation of Power-Supply-Induced Jitter in High-Speed Tx Circuits", M.S. thesis, 2015,
Sections 2.2 and 2.4. Equation and table numbers below are the thesis's own.
"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter

from bench.stimulus import (CLOCK_DELAY, CLOCK_EDGE, CLOCK_LEVELS, CLOCK_PERIOD, LaneError, clock_lines,
                            clock_path_lines, control_block, netlist_cells, operating_point, pi_controls, preamble,
                            run_ngspice)
from model import rawfile
from model.netlist import subcircuit_elements

THRESHOLD = 0.9
SOURCE_OHM = 50.0
UNITS = 8

# random term added to the deterministic density; the transient has no device noise, so this
# is an assumption and is kept out of the peak-to-peak figures
SIGMA_PS = 1.0

PHASES = 256
STEP = 0.5e-12
WINDOW = (-0.05e-9, 1.3e-9)
FILTER_LEAD = 40e-9
FILTER_STEP = 5e-12

# vddpi takes about 20 ns to settle through its filter once the clocks run
STEP_STOP = 30.5e-9
STEP_CYCLES = range(24, 28)

DEVICE_STEP = 0.02
GATE_STEP = 0.05
VTC_STEP = 0.002
RAIL_OFFSETS = (-0.1, -0.05, 0.0, 0.05)
SATURATION_FROM = 0.5
GATE_FIT_FROM = 0.55
TRIODE_TO = 0.15
FIT_TOLERANCE = 0.12
CAPACITANCE_RANGE = (1e-18, 5e-12)


class CalibrationError(LaneError):
    pass


# netlist

def subcircuits(text):
    try:
        return {name: elements for name, (_, elements) in subcircuit_elements(text).items()}
    except ValueError as error:
        raise CalibrationError(str(error)) from error


@dataclass
class Instance:
    nodes: list
    model: str
    parameters: str

    def line(self, name, nodes):
        if len(nodes) != len(self.nodes):
            raise CalibrationError(f"{self.model} has {len(self.nodes)} terminals, {len(nodes)} given")
        return f"x{name} {' '.join(nodes)} {self.model} {self.parameters}"


def instance(line):
    words = line.split()
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise CalibrationError(f"cannot read the instance '{line}'")
    return Instance([word.lower() for word in words[1:split - 1]], words[split - 1].lower(), " ".join(words[split:]))


def find_device(cells, cell, kind, gate, drain, source=None):
    """The transistor of a cell with that gate and a drain (or source) on that net."""
    if cell not in cells:
        raise CalibrationError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in cells[cell]:
        if line[0].lower() != "x":
            continue
        device = instance(line)
        if kind not in device.model or len(device.nodes) != 4:
            continue
        d, g, s, _ = device.nodes
        ends = {d, s}
        if g == gate.lower() and drain.lower() in ends and (source is None or source.lower() in ends):
            found.append(device)
    if len(found) != 1:
        raise CalibrationError(f"{cell}: {len(found)} {kind} devices with gate {gate} on {drain}, one expected")
    return found[0]


def find_filter(cells):
    devices = [instance(line) for line in cells.get("clk_couple", []) if line[0].lower() == "x"]
    resistors = [device for device in devices if "res" in device.model]
    capacitors = [device for device in devices if "fet" in device.model and device.nodes[1] == "vddpi"
                  and device.nodes[0] == device.nodes[2]]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise CalibrationError(f"clk_couple holds {len(resistors)} filter resistors and {len(capacitors)} MOS "
                               "capacitors, one of each expected")
    return resistors[0], capacitors[0]


def clock_path_devices(text):
    cells = subcircuits(text)
    return {
        "mux_n": find_device(cells, "pi_slice", "nfet", "pi_sel_b[0]", "even", "ck_i"),
        "mux_p": find_device(cells, "pi_slice", "pfet", "pi_sel[0]", "even", "ck_i"),
        "slew_p": find_device(cells, "pi_slice", "pfet", "even", "ramp_even"),
        "slew_switch": find_device(cells, "pi_slice", "nfet", "even", "ramp_even"),
        "slew_tail": find_device(cells, "pi_slice", "nfet", "vbn_pi", "tail_even"),
        "unit_gate_n": find_device(cells, "pi_unit", "nfet", "therm_b", "unit", "ramp_even"),
        "unit_gate_p": find_device(cells, "pi_unit", "pfet", "therm", "unit", "ramp_even"),
        "unit_p": find_device(cells, "pi_unit", "pfet", "unit", "mix"),
        "unit_n": find_device(cells, "pi_unit", "nfet", "unit", "mix"),
        "first_p": find_device(cells, "clk_chain", "pfet", "mix", "mid"),
        "first_n": find_device(cells, "clk_chain", "nfet", "mix", "mid"),
        "nand_p": find_device(cells, "clk_chain", "pfet", "mid", "ck"),
        "nand_n": find_device(cells, "clk_chain", "nfet", "mid", "ck"),
        "nand_enable": find_device(cells, "clk_chain", "nfet", "ck_en", "stack"),
        "filter": find_filter(cells),
    }


# decks

def _setup(folder, header, netlist, corner_env):
    try:
        vdd = float(corner_env["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise CalibrationError("SIGNOFF_VDD is missing from the corner") from None
    return {"dir": Path(folder).resolve(), "header": Path(header).resolve(), "netlist": Path(netlist).resolve(),
            "vdd": vdd, "vddclk": float(corner_env.get("SIGNOFF_VDDCLK", vdd)),
            "name": corner_env.get("SIGNOFF_CORNER", "unknown")}


def _run(setup, name, title, body, control, levels=()):
    folder = setup["dir"]
    deck = folder / f"{name}.sp"
    lines = preamble(setup, title, levels) + body + [".control", "set num_threads=1", "set filetype=binary"]
    deck.write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    return run_ngspice(deck, folder / f"{name}.log")


def _read(path, what):
    if not path.exists():
        raise CalibrationError(f"ngspice wrote no {what} ({path.name})")
    data, _ = rawfile.read(path)
    return data


def bias_lines():
    return ["vvdd vdd 0 {vdd}", "ibias 0 iref 20u", "xbias iref vbn_ctle vbn_pi vdd 0 rx_bias"]


def device_sweeps(setup, devices, rails):
    """I-V sweeps of every driving device, stage transfers at four supplies, the gates and the filter.

    Each sweep is a deck of its own with the bias held at its operating point, so that no point
    solves more than the devices swept."""
    folder, vclk, vpi = setup["dir"], setup["vddclk"], rails["vddpi"]
    fixed = [f"vbias vbn_pi 0 {rails['vbn_pi']:.5f}", f"vvdd vdd 0 {setup['vdd']:.5f}"]
    decks = []

    # device i-v: pull-downs from ground, pull-ups from their rail
    sweeps = {
        "slew_stack": ("n", vclk), "unit_n": ("n", vpi), "first_n": ("n", vpi), "nand_stack": ("n", vclk),
        "slew_p": ("p", vpi), "unit_p": ("p", vpi), "first_p": ("p", vclk), "nand_p": ("p", vclk),
    }
    for name, (kind, full) in sweeps.items():
        body = fixed + ["vg g 0 0", "vd d 0 0"]
        if name == "slew_stack":
            body += [devices["slew_switch"].line("a", ["d", "g", "t", "0"]),
                     devices["slew_tail"].line("b", ["t", "vbn_pi", "0", "0"])]
        elif name == "nand_stack":
            body += [devices["nand_n"].line("a", ["d", "g", "t", "0"]),
                     devices["nand_enable"].line("b", ["t", "vdd", "0", "0"])]
        elif kind == "n":
            body.append(devices[name].line("a", ["d", "g", "0", "0"]))
        else:
            body += [f"vs s 0 {full:.5f}", devices[name].line("a", ["d", "g", "s", "s"])]
        low, top = (0.0, full + 0.1) if kind == "n" else (-0.1, full)
        sweep = f"dc vd {low:.4f} {top:.4f} {DEVICE_STEP} vg {low:.4f} {top:.4f} {GATE_STEP}"
        decks.append((f"psij_iv_{name}", body, [sweep, f"write {folder / f'psij_iv_{name}.raw'} v(g) v(d) i(vd)"]))

    # stage transfers, each on its own rail
    stages = {
        "slew": (vpi, [devices["slew_p"].line("p", ["o", "i", "r", "r"]),
                       devices["slew_switch"].line("n", ["o", "i", "t", "0"]),
                       devices["slew_tail"].line("t", ["t", "vbn_pi", "0", "0"])]),
        "unit": (vpi, [devices["unit_p"].line("p", ["o", "i", "r", "r"]),
                       devices["unit_n"].line("n", ["o", "i", "0", "0"])]),
        "first": (vclk, [devices["first_p"].line("p", ["o", "i", "r", "r"]),
                         devices["first_n"].line("n", ["o", "i", "0", "0"])]),
        "nand": (vclk, [devices["nand_p"].line("p", ["o", "i", "r", "r"]),
                        devices["nand_n"].line("n", ["o", "i", "t", "0"]),
                        devices["nand_enable"].line("e", ["t", "vdd", "0", "0"])]),
    }
    for name, (full, lines) in stages.items():
        low, high = full + RAIL_OFFSETS[0], full + RAIL_OFFSETS[-1]
        step = RAIL_OFFSETS[1] - RAIL_OFFSETS[0]
        sweep = f"dc vi 0 {high:.4f} {VTC_STEP} vr {low:.4f} {high + 1e-4:.4f} {step:.4f}"
        decks.append((f"psij_vtc_{name}", fixed + ["vi i 0 0", f"vr r 0 {full:.5f}"] + lines,
                      [sweep, f"write {folder / f'psij_vtc_{name}.raw'} v(i) v(o) v(r)"]))

    # gates as resistors, 10 mV across at every level of the swing
    for name, (n_device, p_device) in {"mux": ("mux_n", "mux_p"), "unit_gate": ("unit_gate_n", "unit_gate_p")}.items():
        body = ["vcm a 0 0", "vac c a 0.01", f"vb b 0 {vpi:.5f}", f"von on 0 {vclk:.5f}",
                devices[n_device].line("n", ["c", "on", "a", "0"]), devices[p_device].line("p", ["c", "0", "a", "b"])]
        decks.append((f"psij_gate_{name}", body,
                      [f"dc vcm 0 {vclk:.4f} {DEVICE_STEP}", f"write {folder / f'psij_gate_{name}.raw'} v(a) i(vac)"]))

    # filter elements: resistor at 20 mV, MOS capacitor at its bias and the ripple frequency
    resistor, capacitor = devices["filter"]
    body = [f"vfa fa 0 {vclk:.5f}", f"vfb fb 0 {vclk - 0.02:.5f}",
            resistor.line("r", ["fb", "fa"] + resistor.nodes[2:]),
            f"vcg cg 0 dc {vpi:.5f} ac 1", capacitor.line("c", ["0", "cg", "0", "0"])]
    decks.append(("psij_filter", body, ["op", f"write {folder / 'psij_filter_r.raw'} i(vfa)",
                                        f"ac lin 1 {rails['ripple_hz']:.6e} {rails['ripple_hz']:.6e}",
                                        f"write {folder / 'psij_filter_c.raw'} i(vcg)"]))

    for name, body, control in decks:
        for stale in folder.glob(f"{name}*.raw"):
            stale.unlink()
        _run(setup, name, f"sernap psij model {name[len('psij_'):].replace('_', ' ')}", body, control)
    return {
        "iv": {name: _read(folder / f"psij_iv_{name}.raw", f"{name} sweep") for name in sweeps},
        "kinds": {name: kind for name, (kind, _) in sweeps.items()},
        "full": {name: full for name, (_, full) in sweeps.items()},
        "vtc": {name: _read(folder / f"psij_vtc_{name}.raw", f"{name} transfer") for name in stages},
        "nominal": {name: full for name, (full, _) in stages.items()},
        "gate": {name: _read(folder / f"psij_gate_{name}.raw", f"{name} gate sweep") for name in ("mux", "unit_gate")},
        "filter_r": _read(folder / "psij_filter_r.raw", "filter resistor point"),
        "filter_c": _read(folder / "psij_filter_c.raw", "filter capacitor point"),
    }


def slice_nodes(slice_name, drawn):
    """Saved nodes of a slice: the schematic nests them in the slice and unit instances, and the
    extracted clock path, which is flat, joins the same instance and net names with underscores."""
    inner = f"xclock.xslice_{slice_name}" + ("_" if drawn else ".")
    units = [f"{inner}xunit[{k}]" + ("_" if drawn else ".") + "unit" for k in (0, 7)]
    clock = "ck0" if slice_name == "a" else "ck180"
    return {"even": f"{inner}even", "odd": f"{inner}odd", "ramp_even": f"{inner}ramp_even",
            "ramp_odd": f"{inner}ramp_odd", "unit_odd": units[0], "unit_even": units[1],
            "mix": f"xclock.mix_{slice_name}", "mid": f"xclock.mid_{slice_name}", "ck": clock}


def drawn_clock_path(setup):
    """True when the netlist holds the clock path itself, extracted from its layout."""
    return "clock_path" in netlist_cells(setup["netlist"])


def step_body(setup, code):
    lines = bias_lines() + [f"vvddclk vddclk 0 {setup['vddclk']}"] + clock_lines(setup)
    lines += clock_path_lines(setup, code)
    lines += [
        "* deserialiser clock pins; the ungated branch is buffered from mid, so its load sets no phase",
        "cload_ck0d ck0d 0 35f",
        "cload_ck180d ck180d 0 35f",
    ]
    return lines


def step_run(setup, code, drawn):
    """The loaded clock path on a clean supply: the nominal edge of every stage, for the load capacitances."""
    name = f"psij_step_c{code}"
    folder = setup["dir"]
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    head = preamble(setup, f"sernap psij model step, code {code}", CLOCK_LEVELS) + step_body(setup, code)
    nodesets, _ = operating_point(setup, name, head)
    vectors = ["cki", "ckq", "ckib", "ckqb", "vbn_pi", "xclock.vddpi"]
    vectors += sorted({node for slice_name in "ab" for node in slice_nodes(slice_name, drawn).values()})
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(head + nodesets + control_block(raw, STEP_STOP, vectors, step="1p", max_step="2p"))
                    + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    data = _read(raw, "step waveforms")
    if data["time"][-1] < STEP_STOP * 0.999:
        raise CalibrationError(f"{name}: transient stopped at {data['time'][-1]:.3e} s")
    return data


# fits

@dataclass
class Device:
    """Piecewise-linear transistor of Table 2.

    Saturation carries G_m V + g_m (v_gs - V) + lambda v_ds and triode v_ds / r_on, whichever is
    smaller. Below full drive, lambda and 1 / r_on scale with the drive, so an off device carries
    nothing."""
    large_gm: float
    small_gm: float
    lam: float
    r_on: float
    full: float

    def drive(self, v_gs):
        return np.maximum(0.0, self.large_gm * self.full + self.small_gm * (np.asarray(v_gs) - self.full))

    def norton(self, v_gs, v_ds):
        """Current and conductance of the device at its present drive, the region chosen by the smaller current."""
        drive = self.drive(v_gs)
        scale = drive / (self.large_gm * self.full)
        saturated = drive + self.lam * scale * v_ds
        triode = v_ds * scale / self.r_on
        in_triode = triode < saturated
        conductance = np.where(in_triode, scale / self.r_on, self.lam * scale)
        source = np.where(in_triode, 0.0, drive)
        return source, conductance

    def current(self, v_gs, v_ds):
        source, conductance = self.norton(v_gs, v_ds)
        return source + conductance * v_ds


def fit_device(v_gs, v_ds, current, full):
    """Least-squares Table 2 parameters of one device from its i-v sweep (magnitudes, full gate drive `full`)."""
    v_gs, v_ds, current = (np.asarray(x, dtype=float).ravel() for x in (v_gs, v_ds, current))
    if not (v_gs.shape == v_ds.shape == current.shape) or not np.all(np.isfinite(current)):
        raise CalibrationError("the i-v sweep must give matching finite arrays")
    if v_gs.max() < full - 1e-6 or v_ds.max() < full - 1e-6 or v_ds.min() > 0.02 * full:
        raise CalibrationError(f"the i-v sweep misses a region: gate to {v_gs.max():.3f} V, drain "
                               f"{v_ds.min():.3f} to {v_ds.max():.3f} V, {full:.3f} V needed")

    # saturation: upper half of the drain swing over the upper gate range
    saturated = (v_ds >= SATURATION_FROM * full) & (v_ds <= full + 1e-9) & (v_gs >= GATE_FIT_FROM * full)
    if saturated.sum() < 12 or len(np.unique(np.round(v_gs[saturated], 6))) < 3:
        raise CalibrationError("the i-v sweep has too few points in saturation")
    basis = np.column_stack([np.full(saturated.sum(), full), v_gs[saturated] - full, v_ds[saturated]])
    (large, small, lam), *_ = np.linalg.lstsq(basis, current[saturated], rcond=None)
    predicted = basis @ np.array([large, small, lam])
    error = np.sqrt(np.mean((predicted - current[saturated]) ** 2)) / np.max(np.abs(current[saturated]))
    if error > FIT_TOLERANCE:
        raise CalibrationError(f"the saturation fit does not converge: rms error {error * 100:.1f}% of the peak")

    # triode: full gate, small drain voltage, through the origin
    on = np.abs(v_gs - v_gs[np.argmin(np.abs(v_gs - full))]) < 1e-6
    triode = on & (v_ds > 0) & (v_ds <= TRIODE_TO * full)
    if triode.sum() < 3:
        raise CalibrationError("the i-v sweep has too few points in triode")
    conductance = np.sum(v_ds[triode] * current[triode]) / np.sum(v_ds[triode] ** 2)

    if large <= 0 or small < 0 or lam < 0 or conductance <= 0:
        raise CalibrationError(f"unphysical fit: G_m {large:.3e}, g_m {small:.3e}, lambda {lam:.3e}, "
                               f"1/r_on {conductance:.3e}")
    return Device(float(large), float(small), float(lam), float(1 / conductance), float(full))


def check_monotonic(values, rising, what):
    steps = np.diff(np.asarray(values, dtype=float))
    # the solver leaves steps of a few microvolts near the rails
    tolerance = 1e-4 * float(np.max(np.abs(values)))
    bad = steps < -tolerance if rising else steps > tolerance
    if np.any(bad):
        raise CalibrationError(f"{what} is not monotonic")


def device_from_sweep(data, name, kind, full):
    try:
        gate, drain, current = (np.asarray(data[key], dtype=float) for key in ("g", "d", "i(vd)"))
    except KeyError as error:
        raise CalibrationError(f"the {name} sweep lacks {error}") from None
    if kind == "n":
        v_gs, v_ds, magnitude = gate, drain, -current
    else:
        v_gs, v_ds, magnitude = full - gate, full - drain, current
    # the drive must rise with the gate at every drain voltage
    for level in np.unique(np.round(v_ds, 6)):
        if level < 0.1 * full:
            continue
        pick = np.abs(v_ds - level) < 1e-6
        order = np.argsort(v_gs[pick])
        check_monotonic(magnitude[pick][order], True, f"drain current against gate at {level:.2f} V")
    return fit_device(v_gs, v_ds, magnitude, full)


@dataclass
class Threshold:
    """Switching threshold of a stage, linear in its own supply: V_M + slope (supply - nominal)."""
    level: float
    slope: float
    nominal: float

    def at(self, supply):
        return self.level + self.slope * (np.asarray(supply) - self.nominal)


def switching_threshold(v_in, v_out, rails, nominal):
    """Input where the falling transfer crosses half its supply, at every supply of the sweep."""
    v_in, v_out, rails = (np.asarray(x, dtype=float) for x in (v_in, v_out, rails))
    levels = []
    for rail in np.unique(np.round(rails, 5)):
        pick = np.abs(rails - rail) < 1e-4
        x, y = v_in[pick], v_out[pick]
        order = np.argsort(x)
        x, y = x[order], y[order]
        check_monotonic(y, False, f"the stage transfer at {rail:.3f} V")
        if y[0] < 0.5 * rail or y[-1] > 0.5 * rail:
            raise CalibrationError(f"the stage transfer at {rail:.3f} V misses its switching region")
        levels.append((rail, float(np.interp(0.5 * rail, y[::-1], x[::-1]))))
    if len(levels) < 2:
        raise CalibrationError("the stage transfer was swept at fewer than two supplies")
    supply, threshold = np.array(levels).T
    slope, intercept = np.polyfit(supply - nominal, threshold, 1)
    return Threshold(float(intercept), float(slope), float(nominal))


def gate_resistance(data):
    """A transmission gate as one resistor: the inverse of its mean conductance over the swing."""
    current = np.abs(np.asarray(data[[key for key in data if key.startswith("i(")][0]], dtype=float))
    if np.any(current <= 0):
        raise CalibrationError("a transmission gate conducts nothing at some level")
    return float(1 / np.mean(current / 0.01))


# waveforms

def first_order(x, step, tau, start=None):
    """x convolved with h(t) = exp(-t / tau) / tau (equation 11), exact for x linear between samples.

    The output starts at `start` (x[0] when not given) on the first sample."""
    x = np.asarray(x, dtype=float)
    if tau <= 0 or step <= 0:
        raise CalibrationError("a time constant and a step must be positive")
    if len(x) < 2:
        return x.copy()
    a = math.exp(-step / tau)
    b = tau * (1 - a) / step
    initial = x[0] if start is None else np.broadcast_to(np.asarray(start, dtype=float), x[0].shape)
    state = np.expand_dims((b - a) * x[0] + a * initial, 0)
    rest, _ = lfilter([1 - b, b - a], [1, -a], x[1:], axis=0, zi=state)
    return np.concatenate([np.expand_dims(np.asarray(initial, dtype=float), 0), rest], axis=0)


def crossing_times(time, wave, level, rising, after=None):
    """First crossing of `level` in the given direction on every column, after index `after`, interpolated."""
    wave = np.asarray(wave, dtype=float)
    flat = wave.ndim == 1
    if flat:
        wave = wave[:, None]
    level = np.broadcast_to(np.asarray(level, dtype=float), wave.shape)
    above = wave >= level
    crossed = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    if after is not None:
        index = np.arange(len(time) - 1)[:, None]
        crossed &= index >= np.asarray(after)[None, :] - 1
    if not np.all(crossed.any(axis=0)):
        raise CalibrationError(f"a {'rising' if rising else 'falling'} crossing of the model waveform is missing")
    first = np.argmax(crossed, axis=0)
    columns = np.arange(wave.shape[1])
    before, beyond = wave[first, columns] - level[first, columns], wave[first + 1, columns] - level[first + 1, columns]
    fraction = before / (before - beyond)
    times = time[first] + fraction * (time[first + 1] - time[first])
    return (times[0] if flat else times), first + 1


@dataclass
class Group:
    """Units that switch together: the hold device until the input crosses the threshold, the drive device after."""
    count: int
    gate: np.ndarray
    threshold: np.ndarray
    hold: Device
    drive: Device


def stage(time, rail, capacitance, groups, rising, until=None):
    """Output of one stage, equation 10 taken step by step with the Thevenin sources of Table 2.

    A rising output is pulled down by its hold devices and up by its drive devices (gate drive
    rail - input); a falling output is held up and driven down (gate drive = input). With `until`,
    the run ends once every column has passed that level, and the last value is held."""
    steps = len(time)
    rail = np.asarray(rail, dtype=float)
    width = rail.shape[1]
    switched = [crossing_times(time, g.gate, g.threshold, not rising)[1] for g in groups if g.count]
    active = [g for g in groups if g.count]
    output = np.empty((steps, width))
    value = np.zeros(width) if rising else rail[0].copy()
    for n in range(steps):
        output[n] = value
        if n == steps - 1:
            break
        if until is not None and n % 16 == 0 and np.all(value > until if rising else value < until):
            output[n:] = value
            break
        top = rail[n]
        source = np.zeros(width)
        conductance = np.zeros(width)
        for group, at in zip(active, switched):
            after = n >= at
            up_gate, down_gate = top - group.gate[n], group.gate[n]
            up, down = (group.drive, group.hold) if rising else (group.hold, group.drive)
            up_source, up_conductance = up.norton(up_gate, top - value)
            down_source, down_conductance = down.norton(down_gate, value)
            up_on = after if rising else ~after
            # pull-up current into the node is J - G v with J = I + G rail; pull-down is -(I + G v)
            source += group.count * np.where(up_on, up_source + up_conductance * top, -down_source)
            conductance += group.count * np.where(up_on, up_conductance, down_conductance)
        step = time[n + 1] - time[n]
        safe = np.maximum(conductance, 1e-15)
        target = source / safe
        value = target + (value - target) * np.exp(-step * safe / capacitance)
    return output


@dataclass
class SlicePlan:
    """Source edges of one slice at one code, from the earlier of the two, and its unit counts."""
    origin: float
    even_edge: float
    odd_edge: float
    even_units: int
    odd_units: int


def slice_plan(code, slice_name):
    controls = pi_controls(code)
    select_odd, select_even = controls["pi_sel"]
    odd_units = sum(controls["therm"])
    edges = {"cki": 0.0, "ckq": 0.25e-9, "ckib": 0.5e-9, "ckqb": 0.75e-9}
    inputs = ({"ck_i": "cki", "ck_ib": "ckib", "ck_q": "ckq", "ck_qb": "ckqb"} if slice_name == "a" else
              {"ck_i": "ckib", "ck_ib": "cki", "ck_q": "ckqb", "ck_qb": "ckq"})
    even = edges[inputs["ck_ib" if select_even else "ck_i"]]
    odd = edges[inputs["ck_qb" if select_odd else "ck_q"]]
    odd = min((odd + shift for shift in (-CLOCK_PERIOD, 0.0, CLOCK_PERIOD)), key=lambda t: abs(abs(t - even) - 0.25e-9))
    origin = min(even, odd)
    return SlicePlan(origin, even - origin, odd - origin, UNITS - odd_units, odd_units)


def node_order(plan):
    order = []
    for name, units in (("even", plan.even_units), ("odd", plan.odd_units)):
        if units:
            order += [name, f"ramp_{name}", f"unit_{name}"]
    return order + ["mix", "mid", "ck"]


@dataclass
class Model:
    """Everything fitted at one corner: devices, thresholds, gates, filter and stage capacitances."""
    devices: dict
    thresholds: dict
    mux_ohm: float
    unit_gate_ohm: float
    filter_ohm: float
    filter_farad: float
    vddclk: float
    vddpi: float
    capacitance: dict


def source_edge(time, start, high):
    return np.clip((time - start) / CLOCK_EDGE, 0.0, 1.0) * high


def filter_tau(model):
    return model.filter_ohm * model.filter_farad


def rails(model, ripple_vpp, ripple_hz, phases, time, parts):
    """vddclk with the ripple at every phase, and vddpi as its convolution with the filter's response."""
    phase = np.asarray(phases, dtype=float)[None, :]
    amplitude = ripple_vpp / 2
    clock = model.vddclk + amplitude * np.sin(2 * np.pi * ripple_hz * time[:, None] + phase)
    count = int(round(FILTER_LEAD / FILTER_STEP))
    lead = time[0] - FILTER_STEP * np.arange(count, -1, -1)
    tau = filter_tau(model)
    settled = first_order(amplitude * np.sin(2 * np.pi * ripple_hz * lead[:, None] + phase), FILTER_STEP, tau,
                          start=np.zeros(len(phases)))[-1]
    ripple = amplitude * np.sin(2 * np.pi * ripple_hz * time[:, None] + phase)
    core = model.vddpi + first_order(ripple, time[1] - time[0], tau, start=settled)
    if not parts.get("vddpi", True):
        core = np.full_like(clock, model.vddpi)
    chain = clock if parts.get("inverter", True) else np.full_like(clock, model.vddclk)
    nand = clock if parts.get("nand", True) else np.full_like(clock, model.vddclk)
    return chain, nand, core


def edge_waves(model, plan, capacitance, time, chain, nand, core, known=None, stop_at=None, whole=True):
    """Waveforms of one slice from its source edges to the slicer clock, in stage order.

    Nodes already in `known` are taken as they are; the run ends after `stop_at`, whose waveform
    is held from its timing level on unless `whole`."""
    waves = dict(known or {})
    levels = node_levels(model)
    width = core.shape[1]
    devices, thresholds = model.devices, model.thresholds
    units = {"even": plan.even_units, "odd": plan.odd_units}
    edges = {"even": plan.even_edge, "odd": plan.odd_edge}

    def level(node):
        return levels[node][0] if node == stop_at and not whole else None

    for node in node_order(plan):
        if node in waves:
            pass
        elif node in ("even", "odd"):
            source = np.repeat(source_edge(time, edges[node], model.vddclk)[:, None], width, axis=1)
            waves[node] = first_order(source, STEP, (SOURCE_OHM + model.mux_ohm) * capacitance[node])
        elif node.startswith("ramp_"):
            name = node[len("ramp_"):]
            slew = Group(1, waves[name], thresholds["slew"].at(core), devices["slew_p"], devices["slew_stack"])
            waves[node] = stage(time, core, capacitance[node], [slew], False, level(node))
        elif node.startswith("unit_"):
            ramp = waves[f"ramp_{node[len('unit_'):]}"]
            waves[node] = first_order(ramp, STEP, model.unit_gate_ohm * capacitance["unit"])
        elif node == "mix":
            groups = [Group(count, waves[f"unit_{name}"], thresholds["unit"].at(core), devices["unit_n"],
                            devices["unit_p"]) for name, count in units.items() if count]
            waves[node] = stage(time, core, capacitance[node], groups, True, level(node))
        elif node == "mid":
            first = Group(1, waves["mix"], thresholds["first"].at(chain), devices["first_p"], devices["first_n"])
            waves[node] = stage(time, chain, capacitance[node], [first], False, level(node))
        else:
            last = Group(1, waves["mid"], thresholds["nand"].at(nand), devices["nand_stack"], devices["nand_p"])
            waves[node] = stage(time, nand, capacitance[node], [last], True, level(node))
        if node == stop_at:
            break
    return waves


# the level at which each node's edge is timed, and its direction
def node_levels(model):
    t = model.thresholds
    return {"even": (t["slew"].level, True), "odd": (t["slew"].level, True),
            "ramp_even": (t["unit"].level, False), "ramp_odd": (t["unit"].level, False),
            "unit_even": (t["unit"].level, False), "unit_odd": (t["unit"].level, False),
            "mix": (t["first"].level, True), "mid": (t["nand"].level, False), "ck": (THRESHOLD, True)}


def spice_edges(data, slice_name, plan, levels, drawn):
    """Mean crossing time of every node of a slice in the step run, from the earlier source edge."""
    nodes = slice_nodes(slice_name, drawn)
    time = data["time"]
    order = node_order(plan)
    found = {name: [] for name in order}
    for cycle in STEP_CYCLES:
        start = CLOCK_DELAY + cycle * CLOCK_PERIOD + plan.origin
        seen = {"source_even": start + plan.even_edge, "source_odd": start + plan.odd_edge}
        for name in order:
            if name in ("even", "odd"):
                after = seen[f"source_{name}"]
            elif name.startswith("ramp_"):
                after = seen[name[len("ramp_"):]]
            elif name.startswith("unit_"):
                after = seen[f"ramp_{name[len('unit_'):]}"]
            elif name == "mix":
                after = min(seen[key] for key in ("unit_even", "unit_odd") if key in seen)
            else:
                after = seen[{"mid": "mix", "ck": "mid"}[name]]
            if nodes[name] not in data:
                raise CalibrationError(f"the step run saved no {nodes[name]}")
            pick = (time >= after) & (time <= after + CLOCK_PERIOD)
            if pick.sum() < 3:
                raise CalibrationError(f"the step run is too short for cycle {cycle}")
            level, rising = levels[name]
            crossing, _ = crossing_times(time[pick], data[nodes[name]][pick], level, rising)
            seen[name] = float(crossing)
            found[name].append(seen[name] - start)
    spread = {name: float(np.ptp(values)) for name, values in found.items()}
    worst = max(spread, key=spread.get)
    if spread[worst] > 5e-12:
        raise CalibrationError(f"the step run has not settled: {worst} moves {spread[worst] * 1e12:.1f} ps over cycles")
    return {name: float(np.mean(values)) for name, values in found.items()}


def calibrate(model, plan, targets):
    """Stage load capacitances that put each model edge on the step run's edge (the thesis takes them from SPICE)."""
    time = np.arange(*WINDOW, STEP)
    core, chain = np.full((len(time), 1), model.vddpi), np.full((len(time), 1), model.vddclk)
    levels = node_levels(model)
    capacitance, known = {}, {}

    # a load so large that the edge leaves the window counts as later than any target
    beyond = WINDOW[1] - WINDOW[0]

    def late(name, value, missing=None):
        trial = dict(capacitance, **{name: value})
        waves = edge_waves(model, plan, trial, time, chain, chain, core, known, stop_at=name, whole=False)
        level, rising = levels[name]
        try:
            found, _ = crossing_times(time, waves[name], level, rising)
        except CalibrationError:
            if missing is None:
                raise
            return missing
        return float(found[0]) - targets[name]

    def solve(name):
        low, high = (math.log(c) for c in CAPACITANCE_RANGE)
        try:
            early, slow = late(name, math.exp(low)), late(name, math.exp(high), beyond)
        except CalibrationError as error:
            raise CalibrationError(f"the {name} stage cannot be calibrated: {error}") from None
        if not early < 0 < slow:
            raise CalibrationError(f"the {name} stage cannot reach the step run's edge ({early * 1e12:+.1f} ps "
                                   f"with the least load, {slow * 1e12:+.1f} ps with the most)")
        try:
            return math.exp(brentq(lambda x: late(name, math.exp(x), beyond), low, high, xtol=1e-4))
        except (RuntimeError, ValueError) as error:
            raise CalibrationError(f"the {name} load does not converge: {error}") from None

    for node in node_order(plan):
        if node.startswith("unit_"):
            # the unit gate follows its ramp with the lag of the gate resistor and the unit's input
            lag = targets[node] - targets[f"ramp_{node[len('unit_'):]}"]
            if lag <= 0:
                raise CalibrationError(f"the unit gate on {node} switches before its ramp")
            capacitance.setdefault("unit", lag / model.unit_gate_ohm)
        else:
            capacitance[node] = solve(node)
        known = edge_waves(model, plan, capacitance, time, chain, chain, core, known, stop_at=node)
    return capacitance


def build(setup, code):
    """Fits at the corner and the calibrated stage loads of both slices at `code`."""
    netlist_text = Path(setup["netlist"]).read_text()
    devices = clock_path_devices(netlist_text)
    drawn = drawn_clock_path(setup)
    step = step_run(setup, code, drawn)
    window = (step["time"] >= CLOCK_DELAY + STEP_CYCLES[0] * CLOCK_PERIOD) & \
             (step["time"] <= CLOCK_DELAY + (STEP_CYCLES[-1] + 1) * CLOCK_PERIOD)

    # rail and bias as the running clock path holds them, not as its operating point
    def mean(node):
        if node not in step:
            raise CalibrationError(f"the step run saved no {node}")
        return float(np.trapezoid(step[node][window], step["time"][window]) / np.ptp(step["time"][window]))

    vddpi, bias = mean("xclock.vddpi"), mean("vbn_pi")
    sweeps = device_sweeps(setup, devices, {"vddpi": vddpi, "vbn_pi": bias, "ripple_hz": setup["ripple_hz"]})

    fitted = {name: device_from_sweep(sweeps["iv"][name], name, sweeps["kinds"][name], sweeps["full"][name])
              for name in sweeps["iv"]}
    thresholds = {}
    for name, data in sweeps["vtc"].items():
        try:
            gate, out, rail = (data[key] for key in ("i", "o", "r"))
        except KeyError as error:
            raise CalibrationError(f"the {name} transfer lacks {error}") from None
        thresholds[name] = switching_threshold(gate, out, rail, sweeps["nominal"][name])
    resistance = 0.02 / abs(float(sweeps["filter_r"]["i(vfa)"][0]))
    current = complex(sweeps["filter_c"]["i(vcg)"][0])
    capacitor = abs(current.imag) / (2 * np.pi * setup["ripple_hz"])
    model = Model(fitted, thresholds, gate_resistance(sweeps["gate"]["mux"]),
                  gate_resistance(sweeps["gate"]["unit_gate"]), resistance, capacitor, setup["vddclk"], vddpi, {})
    levels = node_levels(model)
    for slice_name in "ab":
        plan = slice_plan(code, slice_name)
        targets = spice_edges(step, slice_name, plan, levels, drawn)
        model.capacitance[slice_name] = calibrate(model, plan, targets)
    return model


# jitter

def edge_times(model, code, ripple_vpp, ripple_hz, phases=PHASES, parts=None):
    """Slicer-clock edge time of both slices at every ripple phase."""
    time = np.arange(*WINDOW, STEP)
    angles = 2 * np.pi * np.arange(phases) / phases
    chain, nand, core = rails(model, ripple_vpp, ripple_hz, angles, time, parts or {})
    times = {}
    for slice_name, clock in (("a", "ck0"), ("b", "ck180")):
        plan = slice_plan(code, slice_name)
        waves = edge_waves(model, plan, model.capacitance[slice_name], time, chain, nand, core)
        times[clock], _ = crossing_times(time, waves["ck"], THRESHOLD, True)
    return angles, times


def change_of_variable(phases, delays, grid, period=2 * np.pi):
    """Density of y = delay(x) for x uniform over one period, equation 19 on the piecewise-linear delay.

    Every segment between samples carries probability dx / period spread evenly over its range of y,
    which is f_X / |dy/dx| summed over every root; the result is averaged over the cells of `grid`."""
    phases, delays, grid = (np.asarray(v, dtype=float) for v in (phases, delays, grid))
    if phases.ndim != 1 or phases.shape != delays.shape or len(phases) < 4:
        raise ValueError("phases and delays must be 1-D arrays of one length, at least 4")
    if np.any(np.diff(phases) <= 0) or phases[-1] - phases[0] >= period:
        raise ValueError("phases must rise within one period")
    if grid.ndim != 1 or len(grid) < 3 or np.any(np.diff(grid) <= 0):
        raise ValueError("the grid must rise")
    start, stop = delays, np.roll(delays, -1)
    mass = np.diff(np.append(phases, phases[0] + period)) / period
    low, high = np.minimum(start, stop), np.maximum(start, stop)
    edges = np.concatenate([[grid[0] - (grid[1] - grid[0]) / 2], (grid[1:] + grid[:-1]) / 2,
                            [grid[-1] + (grid[-1] - grid[-2]) / 2]])
    if low.min() < edges[0] or high.max() > edges[-1]:
        raise ValueError("the grid does not cover the delays")
    span = np.maximum(high - low, 1e-30)
    cumulative = np.clip((edges[:, None] - low[None, :]) / span[None, :], 0.0, 1.0)
    cumulative = np.where(high[None, :] - low[None, :] > 0, cumulative, (edges[:, None] >= low[None, :]).astype(float))
    probability = cumulative @ mass
    return np.diff(probability) / np.diff(edges)


def gaussian_convolution(grid, density, sigma):
    """The density convolved with a zero-mean Gaussian of `sigma`, on the same uniform grid."""
    grid, density = np.asarray(grid, dtype=float), np.asarray(density, dtype=float)
    step = grid[1] - grid[0]
    if not np.allclose(np.diff(grid), step, rtol=1e-6):
        raise ValueError("the grid must be uniform")
    if sigma <= 0:
        return density.copy()
    half = int(math.ceil(6 * sigma / step))
    offsets = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    kernel /= kernel.sum()
    return np.convolve(density, kernel, mode="same")


def jitter_density(phases, delays_ps, sigma_ps=SIGMA_PS, step_ps=0.05):
    """Time grid (ps, about the mean), deterministic density and density with the Gaussian, per ps."""
    delays = np.asarray(delays_ps, dtype=float) - np.mean(delays_ps)
    margin = 6 * sigma_ps + 2 * step_ps
    grid = np.arange(delays.min() - margin, delays.max() + margin + step_ps, step_ps)
    deterministic = change_of_variable(phases, delays, grid)
    return grid, deterministic, gaussian_convolution(grid, deterministic, sigma_ps)


def peak_to_peak(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("no finite delays")
    return float(np.max(delays) - np.min(delays))


def worst_clock(figures):
    """Name and value of the larger peak-to-peak figure."""
    if not figures:
        raise ValueError("no figure to choose from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def predict(folder, header, netlist, corner_env, code, ripple_mvpp, ripple_hz=243e6, sigma_ps=SIGMA_PS):
    """Deterministic peak-to-peak jitter of ck0 and ck180 at `code` and the jitter density.

    Writes and runs its decks in `folder`, with the corner's model header and cell netlist. For
    example, inside a command bench:

        result = predict(setup["dir"], setup["header"], setup["netlist"], dict(os.environ), 4, 50.0)
        print(f"model_jitter_pp_ps = {result['jitter_pp_ps']:.2f}")

    Returns a dict with `pp_ps` (per clock), `jitter_pp_ps` and `worst_clock`, `sigma_ps`,
    `time_ps` and `density` (the worst clock's density with the Gaussian, per ps),
    `deterministic_density`, the ripple on vddpi and the fitted parts."""
    if ripple_mvpp <= 0 or ripple_hz <= 0:
        raise ValueError("the ripple must have a positive amplitude and frequency")
    setup = _setup(folder, header, netlist, corner_env)
    setup["ripple_hz"] = ripple_hz
    model = build(setup, code)
    phases, times = edge_times(model, code, ripple_mvpp * 1e-3, ripple_hz)
    pp = {clock: peak_to_peak(values) * 1e12 for clock, values in times.items()}
    clock, jitter = worst_clock(pp)
    grid, deterministic, density = jitter_density(phases, times[clock] * 1e12, sigma_ps)

    parts = {}
    # ripple on one part of the path at a time: slew stages and mixer, first inverter, nand
    for part in ("vddpi", "inverter", "nand"):
        only = {name: name == part for name in ("vddpi", "inverter", "nand")}
        _, alone = edge_times(model, code, ripple_mvpp * 1e-3, ripple_hz, parts=only)
        parts[part] = peak_to_peak(alone[clock]) * 1e12
    response = 1 / abs(1 + 2j * np.pi * ripple_hz * filter_tau(model))
    result = {
        "corner": setup["name"], "code": code, "ripple_mvpp": ripple_mvpp, "ripple_hz": ripple_hz,
        "pp_ps": pp, "worst_clock": clock, "jitter_pp_ps": jitter, "sigma_ps": sigma_ps,
        "phases": phases, "delays_ps": {name: (values - values.mean()) * 1e12 for name, values in times.items()},
        "time_ps": grid, "density": density, "deterministic_density": deterministic,
        "vddpi_ripple_mvpp": ripple_mvpp * response, "filter_ohm": model.filter_ohm,
        "filter_pf": model.filter_farad * 1e12,
        "vddpi": model.vddpi, "parts_pp_ps": parts, "model": model,
    }
    save(result, Path(folder) / f"psij_model_c{code}.json")
    return result


def save(result, path):
    """The figures and densities of a prediction as JSON, for the plot."""
    record = {key: value for key, value in result.items() if key not in ("model", "phases")}
    record["capacitance_ff"] = {name: {node: value * 1e15 for node, value in loads.items()}
                                for name, loads in result["model"].capacitance.items()}

    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, np.ndarray):
            return [round(float(item), 6) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return float(value)
        return value

    Path(path).write_text(json.dumps(plain(record), indent=1) + "\n")


def lane_jitter_ui(folder, header, netlist, corner_env, codes=(0, 4), ripple_mvpp=50.0, ripple_hz=243e6,
                   sigma_ps=SIGMA_PS, unit_interval=500e-12):
    """Deterministic peak-to-peak and random rms jitter in UI for the bit-by-bit model, worst of `codes`.

        jitter = lane_jitter_ui(setup["dir"], setup["header"], setup["netlist"], dict(os.environ))
        dj_pp_ui, rj_rms_ui = jitter["dj_pp_ui"], jitter["rj_rms_ui"]

    Each code runs at once in a folder of its own, because their decks share names.
    """
    def one(code):
        where = Path(folder) / f"jitter_c{code}"
        where.mkdir(parents=True, exist_ok=True)
        return code, predict(where, header, netlist, corner_env, code, ripple_mvpp, ripple_hz, sigma_ps)

    with ThreadPoolExecutor(len(codes)) as pool:
        results = dict(pool.map(one, codes))
    code = max(results, key=lambda key: results[key]["jitter_pp_ps"])
    return {"dj_pp_ui": results[code]["jitter_pp_ps"] * 1e-12 / unit_interval,
            "rj_rms_ui": sigma_ps * 1e-12 / unit_interval, "code": code,
            "dj_pp_ps": results[code]["jitter_pp_ps"]}
