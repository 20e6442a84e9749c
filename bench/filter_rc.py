import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/filter_rc")
CELL = "clock_path"
BENCH = "filter_rc"
RIPPLE_HZ = 243e6
FILTER_NET = "vddpi"

# the mixer unit's pmos and the filter capacitor's fingers, as drawn
UNIT_PMOS_W = 0.84
CAP_FINGER_L = 5.0
UNITS = 16

UNIT_GATE = re.compile(r"^xslice_([ab])_xunit\[(\d+)\]_unit")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FilterError(RuntimeError):
    pass


# netlist

def elements(text):
    """Resistors and devices of a flat extracted netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    resistors, devices = [], []
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].lower()
        if kind == "r":
            if len(fields) < 4:
                raise FilterError(f"resistor line cut short: {line}")
            try:
                ohms = float(fields[3])
            except ValueError:
                raise FilterError(f"resistor value not a number: {line}") from None
            resistors.append((fields[1], fields[2], ohms))
        elif kind == "x":
            devices.append(fields)
    return resistors, devices


def net(node):
    return node.split("__")[0]


def device_parts(fields):
    models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
    if not models:
        raise FilterError(f"device without a kit model: {' '.join(fields)}")
    model = fields[models[0]]
    nodes = fields[1:models[0]]
    parameters = {}
    for field in fields[models[0] + 1:]:
        key, _, value = field.partition("=")
        parameters[key.lower()] = value
    return model, nodes, parameters


def filter_sites(devices, expected=UNITS):
    """vddpi nodes of the mixer units' pmos sources, the capacitor's gates and the resistor's end."""
    units, caps, resistor = {}, [], []
    for fields in devices:
        model, nodes, parameters = device_parts(fields)
        if model.endswith("res_generic_po"):
            resistor += [node for node in nodes[:2] if net(node) == FILTER_NET]
            continue
        if len(nodes) < 4:
            continue
        drain, gate, source = nodes[:3]
        width = float(parameters.get("w", "nan"))
        length = float(parameters.get("l", "nan"))
        if model.endswith("pfet_01v8") and abs(width - UNIT_PMOS_W) < 1e-6:
            match = UNIT_GATE.match(gate)
            supply = [node for node in (drain, source) if net(node) == FILTER_NET]
            if match and supply:
                name = match.group(1) + match.group(2)
                if name in units:
                    raise FilterError(f"unit {name} found twice")
                units[name] = supply[0]
        elif model.endswith("nfet_01v8") and abs(length - CAP_FINGER_L) < 1e-6 and net(gate) == FILTER_NET:
            caps.append(gate)
    if len(units) != expected:
        raise FilterError(f"{len(units)} mixer units on {FILTER_NET}, {expected} expected")
    if not caps:
        raise FilterError(f"no capacitor finger on {FILTER_NET}")
    if len(resistor) != 1:
        raise FilterError(f"{len(resistor)} filter resistor ends on {FILTER_NET}, 1 expected")
    return units, caps, resistor[0]


# strap resistance

def metal_node(node, neighbours):
    """The wire node that a device terminal reaches through its lowest resistance.

    Magic puts the diffusion and gate resistance of a device between its terminal and the wire, so
    a strap is measured from there and not from the terminal."""
    wires = [(ohms, other) for ohms, other in neighbours.get(node, []) if not re.search(r"t\d+$", other)]
    if not wires:
        return node
    return min(wires)[1]


def strap_ohms(resistors, units, caps):
    """Resistance from each unit's wire node to the capacitor's wire nodes tied together."""
    neighbours = {}
    for a, b, ohms in resistors:
        if net(a) != FILTER_NET or net(b) != FILTER_NET:
            continue
        if ohms <= 0:
            raise FilterError(f"resistor of {ohms} ohm between {a} and {b}")
        neighbours.setdefault(a, []).append((ohms, b))
        neighbours.setdefault(b, []).append((ohms, a))

    cap_wires = {metal_node(node, neighbours) for node in caps}
    missing = sorted(node for node in cap_wires | set(units.values()) if node not in neighbours)
    if missing:
        raise FilterError(f"nodes without resistors: {', '.join(missing[:4])}")

    # only the part of the net that reaches the capacitor, so that the matrix is not singular
    reached = set(cap_wires)
    frontier = list(cap_wires)
    while frontier:
        node = frontier.pop()
        for _, other in neighbours[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    free = sorted(reached - cap_wires)
    position = {node: k for k, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for node in free:
        for ohms, other in neighbours[node]:
            conductance[position[node], position[node]] += 1.0 / ohms
            if other in position:
                conductance[position[node], position[other]] -= 1.0 / ohms

    ohms = {}
    for name, node in units.items():
        wire = metal_node(node, neighbours)
        if wire not in reached:
            raise FilterError(f"unit {name} has no resistive path to the capacitor")
        if wire in cap_wires:
            ohms[name] = 0.0
            continue
        current = np.zeros(len(free))
        current[position[wire]] = 1.0
        ohms[name] = float(np.linalg.solve(conductance, current)[position[wire]])
    return ohms


# ac deck

def deck(units, caps, resistor):
    lines = [
        "vddpi filter ripple at 243 MHz on the extracted clock path",
        "",
        "vclk vddclk 0 dc {vddclk} ac 1",
        "vlogic vlogic 0 {vdd}",
        "ibias vlogic vbn_pi 20u",
        "xbias vbn_pi vbn_pi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
        "",
        "* bench clocks held and code 0",
        "vcki cki 0 {vddclk}",
        "vckq ckq 0 {vddclk}",
        "vckib ckib 0 0",
        "vckqb ckqb 0 0",
        "vsel pi_sel 0 0",
        "vsel_b pi_sel_b 0 {vddclk}",
        "ven ck_en 0 {vdd}",
        "",
        "xdut cki ckq ckib ckqb pi_sel pi_sel pi_sel_b pi_sel_b",
        "+ pi_sel pi_sel pi_sel pi_sel pi_sel pi_sel pi_sel pi_sel",
        "+ pi_sel_b pi_sel_b pi_sel_b pi_sel_b pi_sel_b pi_sel_b pi_sel_b pi_sel_b",
        f"+ ck_en ck_en vbn_pi ck0 ck180 ck0d ck180d vddclk 0 {CELL}",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {RIPPLE_HZ:.6g} {RIPPLE_HZ:.6g}",
    ]
    probes = [(f"unit_{name}", node) for name, node in sorted(units.items())]
    probes += [(f"cap_{k}", node) for k, node in enumerate(caps)]
    probes.append(("resistor", resistor))
    for name, node in probes:
        lines.append(f"let {name}_db = -db(v(xdut.{node}))")
        lines.append(f'echo "{name}_db = $&{name}_db"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FilterError(f"figure not a number: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FilterError(f"{len(missing)} figures not printed, the first {missing[0]}")
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise FilterError(f"figure {bad[0]} is not finite")
    return figures


def summary(figures, units, caps):
    unit_db = {name: figures[f"unit_{name}_db"] for name in units}
    cap_db = [figures[f"cap_{k}_db"] for k in range(len(caps))]
    worst = min(unit_db, key=unit_db.get)
    return {"units_db": unit_db[worst], "worst_unit": worst, "cap_db": min(cap_db)}


# run

def configuration(parasitics, deck_path, layout):
    return "\n".join([
        'include = "signoff/clock_path.limits.toml"',
        f'name = "clock_path_{parasitics}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{layout}"',
        'schematic = "build/clock_path/clock_path.spice"',
        "",
        "[[cell]]",
        f'name = "{CELL}"',
        f'parasitics = "{parasitics}"',
        "",
        "[[bench]]",
        f'name = "{BENCH}"',
        f'deck = "{deck_path}"',
        "",
    ])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FilterError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return result.stdout


def simulate(parasitics, units, caps, resistor, corner, layout):
    deck_path = WORK / f"{BENCH}_{parasitics}.sp"
    config = WORK / f"clock_path_{parasitics}.toml"
    (ROOT / deck_path).write_text(deck(units, caps, resistor))
    (ROOT / config).write_text(configuration(parasitics, deck_path, layout))
    out = WORK / f"sim_{parasitics}"
    run(["signoff", "sim", str(config), BENCH, "--corner", corner, "--out", str(out)], ROOT / WORK / f"sim_{parasitics}.log")

    # the summary line that signoff prints is cut short, so the figures come from the run's own log
    log = ROOT / out / "spec" / BENCH / corner / "run.log"
    if not log.is_file():
        raise FilterError(f"{log} not written")
    names = [f"unit_{name}_db" for name in units] + [f"cap_{k}_db" for k in range(len(caps))] + ["resistor_db"]
    return read_figures(log.read_text(), names)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("CORNER", "tt_27C_1v80"))
    parser.add_argument("--layout", default="build/layout/clock_path.gds")
    args = parser.parse_args(argv)
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)

    config = WORK / "clock_path_rc.toml"
    (ROOT / config).write_text(configuration("rc", WORK / f"{BENCH}_rc.sp", args.layout))
    run(["signoff", "extract", str(config), CELL], ROOT / WORK / "extract.log")
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not extracted.is_file():
        raise FilterError(f"{extracted} not written")
    resistors, devices = elements(extracted.read_text())
    units, caps, resistor = filter_sites(devices)
    ohms = strap_ohms(resistors, units, caps)

    # the capacitance-only netlist has one vddpi node, so every probe of that run reads it
    rc = summary(simulate("rc", units, caps, resistor, args.corner, args.layout), units, caps)
    lumped = {name: FILTER_NET for name in units}
    c = summary(simulate("c", lumped, [FILTER_NET] * len(caps), FILTER_NET, args.corner, args.layout), units, caps)

    worst = max(ohms, key=ohms.get)
    print(f"corner = {args.corner}")
    print(f"strap_max_ohm = {ohms[worst]:.3f}  (unit {worst})")
    print(f"rc_units_db = {rc['units_db']:.2f}  (unit {rc['worst_unit']})")
    print(f"rc_cap_db = {rc['cap_db']:.2f}")
    print(f"c_units_db = {c['units_db']:.2f}")
    print(f"c_cap_db = {c['cap_db']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FilterError as error:
        print(f"filter_rc: {error}", file=sys.stderr)
        sys.exit(1)
