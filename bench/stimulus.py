import os
import re
import subprocess
import tempfile
from pathlib import Path

from model import rawfile

ROOT = Path(__file__).resolve().parent.parent

UI = 500e-12
CLOCK_PERIOD = 1e-9
TX_START = 5e-9
TX_EDGE = 100e-12
CLOCK_DELAY = 2e-9
LOGIC_EDGE = 100e-12
CLOCK_EDGE = 50e-12
LEVELS = ["spice/front_end.spice", "spice/slicer_bank.spice", "spice/clock_path.spice", "spice/clock_route.spice",
          "spice/sernap_rx.spice"]


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class LaneError(RuntimeError):
    pass


def bus(name, width):
    return " ".join(f"{name}[{i}]" for i in reversed(range(width)))


def pi_controls(code):
    quadrant, fine = divmod(code % 32, 8)
    odd_units = fine if quadrant % 2 == 0 else 8 - fine
    select_even = quadrant in (1, 2)
    select_odd = quadrant in (2, 3)
    therm = [1 if k < odd_units else 0 for k in range(8)]
    return {"pi_sel": [int(select_odd), int(select_even)], "therm": therm}


def corner():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            raise LaneError(f"{key} is not set; run through signoff")
    return {
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "dir": Path(env["SIGNOFF_DIR"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vddclk": float(env.get("SIGNOFF_VDDCLK", env["SIGNOFF_VDD"])),
        "name": env.get("SIGNOFF_CORNER", "unknown"),
    }


def netlist_cells(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())}


def drawn_levels(setup, levels=LEVELS):
    """The hand-written levels whose cell the netlist holds itself, extracted from its layout."""
    cells = netlist_cells(setup["netlist"]) if levels else set()
    return [level for level in levels if Path(level).stem.lower() in cells]


def preamble(setup, title, levels=LEVELS, extra=()):
    lines = [f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}"]
    # a drawn level comes extracted in the netlist, so its hand-written copy is left out
    drawn = drawn_levels(setup, levels)
    lines += [f".include {ROOT / level}" for level in levels if level not in drawn]
    lines += [f".include {path}" for path in extra]
    return lines


def write_spiceinit(folder):
    # runs start in parallel from one folder; a plain rewrite let one ngspice read an empty file,
    # so the file is replaced whole and only when it differs
    target = folder / ".spiceinit"
    if target.exists() and target.read_text() == SPICEINIT:
        return
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as stream:
        stream.write(SPICEINIT)
    os.replace(temporary, target)


def run_ngspice(deck_path, log_path):
    # the same compatibility mode as the sign-off tool's own deck runs
    write_spiceinit(deck_path.parent)
    result = subprocess.run(["ngspice", "-b", deck_path.name], capture_output=True, text=True, cwd=deck_path.parent)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LaneError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    if "Compatibility modes selected: hs a" not in result.stdout + result.stderr:
        raise LaneError(f"ngspice ran {deck_path.name} without the hsa compatibility mode, see {log_path}")
    fatal = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", result.stdout + result.stderr)
    if fatal and "no error" not in fatal.group(0).lower():
        raise LaneError(f"ngspice reported '{fatal.group(0).strip()}' on {deck_path.name}")
    return result.stdout


def printed_figures(text):
    figures = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


def transmitter_pwl(bits, start, level_v, common):
    points = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = level_v if bit else -level_v
        edge = start + k * UI
        if target != level:
            points.append((edge, level))
            points.append((edge + TX_EDGE, target))
            level = target
    positive = " ".join(f"{t:.6e} {common + v / 2:.6f}" for t, v in points)
    negative = " ".join(f"{t:.6e} {common - v / 2:.6f}" for t, v in points)
    return positive, negative


def transmitter_lines(bits, start=TX_START, level_v=1.0):
    # +-1.0 V differential open circuit is 1.0 Vppd into the matched 100 ohm
    positive, negative = transmitter_pwl(bits, start, level_v=level_v, common=0.9)
    return [
        f"vtxp txp_source 0 pwl({positive})",
        f"vtxn txn_source 0 pwl({negative})",
        "rtxp txp_source txp 50",
        "rtxn txn_source txn 50",
        "xchannel txp txn inp inn channel",
    ]


def clock_lines(setup):
    high = setup["vddclk"]
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = []
    for name, delay in (("cki", 0.0), ("ckq", 0.25e-9), ("ckib", 0.5e-9), ("ckqb", 0.75e-9)):
        start = CLOCK_DELAY + delay
        lines.append(f"v{name} {name}_source 0 pulse(0 {high} {start:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"r{name} {name}_source {name} 50")
    return lines


def sign_magnitude(value, width=6):
    magnitude = abs(int(value))
    if magnitude >= 1 << (width - 1):
        raise LaneError(f"trim {value} is outside the {width}-bit sign-magnitude range")
    return (1 << (width - 1) if value < 0 else 0) | magnitude


def control_lines(setup, code, level_e, level_o, trims=None, pd=0, cal=0, ck_en=1, vcm_fast=0, idle=None):
    vdd = setup["vdd"]
    controls = pi_controls(code)
    trims = trims or {}
    lines = []

    def drive(node, bit, high):
        lines.append(f"v_{node.replace('[', '_').replace(']', '')} {node} 0 {high if bit else 0}")

    for i, bit in zip((1, 0), controls["pi_sel"]):
        drive(f"pi_sel[{i}]", bit, vdd)
    for k, bit in enumerate(controls["therm"]):
        drive(f"pi_therm[{k}]", bit, vdd)
    for name, level in (("level_e", level_e), ("level_o", level_o)):
        if not 0 <= level < 128:
            raise LaneError(f"{name} code {level} is outside 0 to 127")
        for i in range(7):
            drive(f"{name}[{i}]", (level >> i) & 1, vdd)
    for trim in ("trim_de", "trim_do", "trim_ee", "trim_eo"):
        word = sign_magnitude(trims.get(trim, 0))
        for i in range(6):
            drive(f"{trim}[{i}]", (word >> i) & 1, vdd)
    if idle is None:
        drive("pd", pd, vdd)
        drive("ck_en", ck_en, vdd)
    else:
        # the logic's idle: slicer clocks stopped and the CTLE off from start to stop
        start, stop = idle
        for node, rest, during in (("pd", 0, vdd), ("ck_en", vdd, 0)):
            points = ((0, rest), (start, rest), (start + LOGIC_EDGE, during), (stop, during), (stop + LOGIC_EDGE, rest))
            lines.append(f"v_{node} {node} 0 pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")")
    drive("cal", cal, vdd)
    drive("vcm_fast", vcm_fast, vdd)
    lines.append(f"vrst rst_source 0 pwl(0 0 {CLOCK_DELAY + 3e-9:.4e} 0 {CLOCK_DELAY + 3.1e-9:.4e} {vdd})")
    lines.append("rrst rst_source rst_n 1k")
    lines.append("ibias 0 iref 20u")
    return lines


# the levels that clock_path_lines instance
CLOCK_LEVELS = ["spice/clock_path.spice", "spice/clock_route.spice"]


def clock_path_lines(setup, code):
    """Interpolator controls at a code, the clock path and its four slicer loads as in the lane."""
    vdd, vddclk = setup["vdd"], setup["vddclk"]
    controls = pi_controls(code)
    lines = []
    for i, bit in zip((1, 0), controls["pi_sel"]):
        lines.append(f"vsel{i} pi_sel[{i}] 0 {vddclk if bit else 0}")
        lines.append(f"vsel_b{i} pi_sel_b[{i}] 0 {0 if bit else vddclk}")
    for k, bit in enumerate(controls["therm"]):
        lines.append(f"vtherm{k} pi_therm[{k}] 0 {vddclk if bit else 0}")
        lines.append(f"vtherm_b{k} pi_therm_b[{k}] 0 {0 if bit else vddclk}")
    return lines + [
        "ven ck_en 0 {vdd}",
        "",
        "xclock cki ckq ckib ckqb " + bus("pi_sel", 2) + " " + bus("pi_sel_b", 2),
        "+ " + bus("pi_therm", 8),
        "+ " + bus("pi_therm_b", 8),
        "+ ck_en ck_en vbn_pi ck0 ck180 ck0d ck180d vddclk 0 clock_path",
        "",
        "xroute ck0 ck180 ck0d ck180d 0 clock_route",
        "",
        "* slicers at the ctle output common mode",
        f"vinp inp 0 {vdd - 0.35 + 0.05:.4f}",
        f"vinn inn 0 {vdd - 0.35 - 0.05:.4f}",
    ] + slicer_load_lines(vdd) + [""]


def slicer_load_lines(vdd):
    """Two slicers on each slicer clock, their levels at the level DAC's reference."""
    return [
        f"vref ref_source 0 {vdd * 334 / 462:.4f}",
        "rref ref_source lvl_ref 3.5k",
        "cref lvl_ref 0 220f",
        "xde ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 de de_b vdd 0 slicer",
        "xee ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 ee ee_b vdd 0 slicer",
        "xdo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 do do_b vdd 0 slicer",
        "xeo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 eo eo_b vdd 0 slicer",
    ]


def receiver_instance():
    return [
        "xrx inp inn cki ckq ckib ckqb iref vdd vddclk 0",
        "+ " + bus("pi_sel", 2) + " " + bus("pi_therm", 8),
        "+ " + bus("level_e", 7) + " " + bus("level_o", 7),
        "+ " + bus("trim_de", 6) + " " + bus("trim_do", 6),
        "+ " + bus("trim_ee", 6) + " " + bus("trim_eo", 6),
        "+ pd cal ck_en vcm_fast rst_n",
        "+ " + bus("data", 8) + " " + bus("err", 8) + " clk250 clk125 sernap_rx",
        "vvdd vdd 0 {vdd}",
        "vvddclk vddclk 0 {vddclk}",
    ]


def control_block(raw, stop, vectors, step="5p", max_step="20p"):
    # ngspice reads data[0] as an index unless the name is quoted
    names = " ".join(f'"{name}"' if "[" in name else name for name in vectors)
    # klu and bypass halve the run time of the whole receiver
    return [
        ".options klu bypass=1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {names}",
        f"tran {step} {stop:.4e} 0 {max_step}",
        f"write {raw} {names}",
        ".endc",
        ".end",
    ]


def operating_point(setup, name, head):
    # klu's gmin stepping can settle on a false operating point of the whole receiver (about 0.3 A
    # from vdd, board capacitors uncharged) without a message, so the point is found with the
    # default solver first and handed to the klu transient as nodesets
    folder = setup["dir"]
    raw = folder / f"{name}_op.raw"
    deck = folder / f"{name}_op.sp"
    control = [".options bypass=1", ".control", "set num_threads=1", "set filetype=binary", "op",
               f"write {raw} all", ".endc", ".end"]
    deck.write_text("\n".join(head + control) + "\n")
    run_ngspice(deck, folder / f"{name}_op.log")
    if not raw.exists():
        raise LaneError(f"{name}: ngspice wrote no operating point")
    data, _ = rawfile.read(raw)
    nodes = [(node, float(values[0])) for node, values in data.items()
             if not node.startswith(("i(", "@")) and "#" not in node and "{" not in node]
    if not nodes:
        raise LaneError(f"{name}: the operating point holds no node voltage")
    lines = []
    for start in range(0, len(nodes), 20):
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodes[start:start + 20]))
    return lines, data


def simulate(setup, name, body, stop, vectors, levels=LEVELS, extra=(), step="5p", max_step="20p",
             supplies=("i(vvdd)", "i(vvddclk)"), start=None):
    """A transient from its own operating point, or from `start`, the nodesets and point that
    operating_point found for a deck that starts alike."""
    folder = setup["dir"]
    raw = folder / f"{name}.raw"
    deck = folder / f"{name}.sp"
    head = preamble(setup, f"sernap {name}", levels, extra) + body
    nodesets, point = start if start is not None else operating_point(setup, name, head)
    lines = head + nodesets + control_block(raw, stop, vectors, step=step, max_step=max_step)
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    if not raw.exists():
        raise LaneError(f"{name}: ngspice wrote no waveforms")
    data, _ = rawfile.read(raw)
    if data["time"][-1] < stop * 0.999:
        raise LaneError(f"{name}: transient stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    for supply in supplies:
        if supply in data and supply in point:
            expected, found = float(point[supply][0]), float(data[supply][0])
            if abs(found - expected) > 0.1 * abs(expected) + 1e-4:
                raise LaneError(f"{name}: the transient started from another operating point "
                                f"({supply} {found * 1e3:.2f} mA against {expected * 1e3:.2f} mA)")
    return data


def signal(data, name):
    if name.lower() in data:
        return data[name.lower()]
    raise LaneError(f"vector {name} missing from the waveforms")


def run_deck(setup, name, deck_file, substitutions=()):
    text = (ROOT / deck_file).read_text().replace("$ROOT", str(ROOT))
    for old, new in substitutions:
        if old not in text:
            raise LaneError(f"{deck_file} no longer holds '{old}', so it cannot be shortened")
        text = text.replace(old, new)
    # as in preamble, a drawn level comes extracted in the netlist and its own file is left out
    for level in drawn_levels(setup):
        text = text.replace(f".include {ROOT / level}\n", "")
    title, _, body = text.partition("\n")
    folder = setup["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(preamble(setup, title.lstrip("* "), levels=())) + "\n" + body)
    output = run_ngspice(deck, folder / f"{name}.log")
    return printed_figures(output)


def front_end_lines(setup, cal="0"):
    return [
        f"xfront inp inn sp sn iref vbn_pi 0 {cal} 0 vdd 0 front_end",
        "xslicers sp sn ck0 ck180 " + " ".join(["0"] * 38) + " de do ee eo vdd 0 slicer_bank",
        "vvdd vdd 0 {vdd}",
        "ibias 0 iref 20u",
    ] + [
        f"vck0 ck0_source 0 pulse(0 {setup['vdd']} 0.2n {CLOCK_EDGE} {CLOCK_EDGE} 0.45n 1n)",
        "rck0 ck0_source ck0 50",
        f"vck180 ck180_source 0 pulse(0 {setup['vdd']} 0.7n {CLOCK_EDGE} {CLOCK_EDGE} 0.45n 1n)",
        "rck180 ck180_source ck180 50",
    ]
