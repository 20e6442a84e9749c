import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.stimulus import (CLOCK_DELAY, CLOCK_LEVELS, CLOCK_PERIOD, ROOT, LaneError, clock_lines, clock_path_lines,
                            corner, signal, simulate)
from model import measure, rawfile
from model import psij as psij_model
from model.netlist import subcircuit_elements
from model.psij import peak_to_peak
from model.psij import worst_clock as worst

# a mid-quadrant code and a boundary code
CODES = [4, 0]
CLOCKS = ("ck0", "ck180")
THRESHOLD = 0.9

RIPPLE_HZ = 243e6
RIPPLE_SOURCE_MVPP = 54.0
PACKAGE_OHM = 0.2
PACKAGE_HENRY = 0.2e-9

# the phase still drifts by about 1 ps 8 ns after the clocks start, which the fitted line takes up,
# and 33 edges sample the ripple at phases no more than 0.05 periods apart
SETTLE = 8e-9
WINDOW = 33e-9
STEP = "1p"
MAX_STEP = "2p"
MIN_EDGES = 31

CLOCK_PATH = "clock_path"
CLOCK_PATH_LEAVES = ("pi_slice", "pi_unit", "clk_chain", "clk_couple")
KIT_DEVICE = "sky130_fd_pr__"


class PsijError(RuntimeError):
    pass


# jitter

def rising_edges(time, wave, start, stop, threshold=THRESHOLD):
    edges = measure.crossings(time, wave, threshold, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def grid_errors(edges, period=CLOCK_PERIOD, min_edges=MIN_EDGES, ripple_hz=RIPPLE_HZ):
    """Edge times less an ideal grid fitted to them (mean period and offset removed).

    The grid is fitted together with a sine and cosine at the ripple frequency, which are left in
    the result: over a few ripple periods a line fitted alone takes up part of the ripple and reads
    up to 5% high."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < min_edges:
        raise PsijError(f"{len(edges) if edges.ndim == 1 else 'no'} edges, at least {min_edges} needed")
    if not np.all(np.isfinite(edges)):
        raise PsijError("an edge time is not finite")
    gaps = np.diff(edges)
    if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        where = int(np.argmax(np.abs(gaps - period)))
        raise PsijError(f"edge {where + 1} lies {gaps[where] * 1e12:.0f} ps after the one before, so an edge is "
                        "missing or extra")
    index = np.arange(len(edges), dtype=float)
    phase = 2 * np.pi * ripple_hz * period * index
    basis = np.column_stack([np.ones_like(index), index, np.sin(phase), np.cos(phase)])
    (offset, slope, _, _), *_ = np.linalg.lstsq(basis, edges - edges[0], rcond=None)
    errors = edges - edges[0] - (offset + slope * index)
    return errors - np.mean(errors)


def ripple_pp(time, wave, start, stop, frequency=RIPPLE_HZ, step=1e-12):
    """Peak-to-peak of the component at frequency, by a least-squares fit on a uniform grid."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise PsijError("time and supply must be 1-D arrays of one length")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PsijError("the ripple window lies outside the waveform")
    grid = np.arange(start, stop, step)
    sampled = np.interp(grid, time, wave)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return 2 * float(np.hypot(sine, cosine)), float(np.max(sampled) - np.min(sampled))


# device count

def subcircuits(text):
    try:
        return subcircuit_elements(text)
    except ValueError as error:
        raise PsijError(str(error)) from error


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value.strip("'\"{}")
    return values


def flat_devices(cells, top, nets=None, path=""):
    if top not in cells:
        raise PsijError(f"no subcircuit {top} in the netlist")
    ports, elements = cells[top]
    nets = nets or {port: port for port in ports}

    def net(name):
        name = name.lower()
        if name in nets:
            return nets[name]
        return "0" if name in ("0", "gnd") else f"{path}{name}"

    devices = []
    for line in elements:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind not in "xm":
            raise PsijError(f"{top}: element {words[0]} is not a kit device")
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if split < 3:
            raise PsijError(f"{top}: cannot read '{line}'")
        model, terminals = words[split - 1].lower(), [net(word) for word in words[1:split - 1]]
        if model in cells:
            inner = cells[model][0]
            if len(inner) != len(terminals):
                raise PsijError(f"{words[0]} gives {len(terminals)} nets to {model}, which has {len(inner)} ports")
            devices += flat_devices(cells, model, dict(zip(inner, terminals)), f"{path}{words[0].lower()}.")
        elif model.startswith(KIT_DEVICE) or kind == "m":
            devices.append((model, terminals, parameters(words[split:])))
        else:
            raise PsijError(f"{top}: {words[0]} calls {model}, which is neither a subcircuit nor a kit device")
    return devices


def merged_count(devices):
    """Devices left after merging parallel ones of the same type, terminals and length."""
    kinds = set()
    for model, terminals, values in devices:
        length = values.get("l", "")
        try:
            length = round(float(length), 12)
        except ValueError:
            pass
        if "fet" in model:
            if len(terminals) != 4:
                raise PsijError(f"transistor {model} has {len(terminals)} terminals")
            drain, gate, source, body = terminals
            key = (model, length, frozenset((drain, source)), gate, body)
        else:
            key = (model, length, frozenset(terminals[:2]), tuple(terminals[2:]))
        kinds.add(key)
    return len(kinds)


def clock_path_cells(*texts):
    """Subcircuits of the texts, the earlier text winning: the simulated netlist comes first, so an
    extracted clock path stands in for the hand-written level, as it does in the deck."""
    cells = {}
    for text in texts:
        for name, cell in subcircuits(text).items():
            cells.setdefault(name, cell)
    return cells


def clock_path_devices(*texts):
    devices = flat_devices(clock_path_cells(*texts), CLOCK_PATH)
    if not devices:
        raise PsijError("the clock path holds no device")
    return merged_count(devices)


def netlist_source(netlist, level):
    """Extracted when the simulated netlist holds the clock path itself, else its schematic leaves
    under the hand-written level."""
    if CLOCK_PATH in subcircuits(netlist):
        return "extracted"
    cells = clock_path_cells(netlist, level)
    if not all(name in cells for name in CLOCK_PATH_LEAVES):
        raise PsijError("the netlist lacks a clock-path leaf")
    return "schematic"


# bench

def deck_body(setup, code, source_mvpp=RIPPLE_SOURCE_MVPP):
    vdd, vddclk = setup["vdd"], setup["vddclk"]
    lines = [
        "vvdd vdd 0 {vdd}",
        "ibias 0 iref 20u",
        "xbias iref vbn_ctle vbn_pi vdd 0 rx_bias",
        "",
        "* vddclk from a board supply with the ripple, behind the package",
        f"vsupply supply_source 0 dc {vddclk} sin({vddclk} {source_mvpp / 2e3:.5f} {RIPPLE_HZ:.6e} 0 0 0)",
        f"rpackage supply_source package {PACKAGE_OHM}",
        f"lpackage package vddclk {PACKAGE_HENRY:.3e}",
        "",
    ]
    lines += clock_lines(setup) + [""] + clock_path_lines(setup, code)
    lines += [
        "* deserialiser on the ungated clocks, its retimed enables left open",
        f"vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})",
        "rrst rst_source rst_n 1k",
        "xdeser de do ee eo ck0d ck180d rst_n ck_en ck_en0_open ck_en180_open",
        "+ data7 data6 data5 data4 data3 data2 data1 data0",
        "+ err7 err6 err5 err4 err3 err2 err1 err0",
        "+ clk250 clk125 vdd 0 deser",
    ]
    return lines


def simulate_code(setup, code, stop, step=STEP, max_step=MAX_STEP):
    vectors = ["ck0", "ck180", "vddclk", "xclock.vddpi", "i(vsupply)"]
    return simulate(setup, f"psij_c{code}", deck_body(setup, code), stop, vectors, levels=CLOCK_LEVELS,
                    step=step, max_step=max_step, supplies=("i(vsupply)",))


def measure_code(data, start, stop):
    time = data["time"]
    errors = {clock: grid_errors(rising_edges(time, signal(data, clock), start, stop)) for clock in CLOCKS}
    ripple, supply_pp = ripple_pp(time, signal(data, "vddclk"), start, stop)
    core, _ = ripple_pp(time, signal(data, "xclock.vddpi"), start, stop)
    return errors, ripple, supply_pp, core


def model_error_pct(model, simulated):
    if not (np.isfinite(model) and np.isfinite(simulated)) or simulated <= 0 or model < 0:
        raise PsijError(f"cannot compare a model jitter of {model} ps with {simulated} ps from ngspice")
    return 100 * abs(model - simulated) / simulated


def model_jitter(setup, code, ripple_mvpp):
    return psij_model.predict(setup["dir"], setup["header"], setup["netlist"], dict(os.environ), code, ripple_mvpp,
                              RIPPLE_HZ)


def run(args):
    setup = corner()
    start = CLOCK_DELAY + SETTLE
    stop = start + WINDOW
    with ThreadPoolExecutor(len(args.codes)) as pool:
        runs = {code: pool.submit(simulate_code, setup, code, stop + 1e-9, args.step, args.max_step)
                for code in args.codes}
        results = {code: measure_code(job.result(), start, stop) for code, job in runs.items()}

    figures = {}
    for code in args.codes:
        errors, ripple, supply_pp, core = results[code]
        for clock in CLOCKS:
            figures[(code, clock)] = peak_to_peak(errors[clock]) * 1e12
            print(f"jitter_{clock}_c{code}_ps = {figures[(code, clock)]:.2f}")
            print(f"edges_{clock}_c{code} = {len(errors[clock])}")
        print(f"ripple_c{code}_mvpp = {ripple * 1e3:.2f}")
        print(f"vddclk_pp_c{code}_mv = {supply_pp * 1e3:.2f}")
        print(f"vddpi_ripple_c{code}_mvpp = {core * 1e3:.2f}")
    (worst_code, worst_clock), jitter = worst(figures)
    ripple = min(results[code][1] for code in args.codes) * 1e3
    print(f"jitter_pp_ps = {jitter:.2f}")
    print(f"worst_code = {worst_code}")
    print(f"ripple_mvpp = {ripple:.2f}")

    netlists = (Path(setup["netlist"]).read_text(), (ROOT / "spice/clock_path.spice").read_text())
    print(f"clock_path_devices = {clock_path_devices(*netlists)}")

    errors = results[worst_code][0]
    record = {"corner": setup["name"], "code": worst_code, "threshold_v": THRESHOLD, "ripple_hz": RIPPLE_HZ,
              "ripple_mvpp": results[worst_code][1] * 1e3, "source": netlist_source(*netlists),
              "errors_ps": {clock: [round(value * 1e12, 4) for value in errors[clock]] for clock in CLOCKS}}
    (setup["dir"] / "psij_edges.json").write_text(json.dumps(record, indent=1) + "\n")

    predicted = model_jitter(setup, worst_code, results[worst_code][1] * 1e3)
    for clock in CLOCKS:
        print(f"model_jitter_{clock}_ps = {float(predicted['pp_ps'][clock]):.2f}")
    model = float(predicted["jitter_pp_ps"])
    print(f"model_jitter_pp_ps = {model:.2f}")
    print(f"model_error_pct = {model_error_pct(model, jitter):.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default=STEP)
    parser.add_argument("--max-step", default=MAX_STEP)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    args = parser.parse_args()
    try:
        run(args)
    except (PsijError, LaneError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
        print(f"psij failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
