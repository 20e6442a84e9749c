"""Netlist helpers: kit standard cells, as extracted from their layouts, appended to a leaf netlist."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/kit_cells"
PREFIX = "sky130_fd_sc_hd__"
GENERATED = re.compile(r"^([A-Za-z0-9_]+)#$")


def subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def logical_lines(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_elements(text):
    """Ports and element lines of every subcircuit, keyed by its name in lower case."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} is not closed before {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without a subcircuit")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells


def used_cells(text):
    names = set()
    for line in text.splitlines():
        if line[:1].lower() == "x":
            for word in line.split()[1:]:
                if word.lower().startswith(PREFIX):
                    names.add(word.lower())
    return names


def drawn_cell(name, kit_ports, folder=EXTRACTED):
    """The extracted subcircuit of a kit cell, with its ports in the order of the kit's netlist."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SystemExit(f"no extracted netlist of {name} in {folder}")
    cells = subcircuit_elements(path.read_text())
    if name not in cells:
        raise SystemExit(f"{path}: no subcircuit {name}")
    ports, elements = cells[name]
    if sorted(ports) != sorted(kit_ports):
        raise SystemExit(f"{path}: ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")
    if not any(line[0].lower() == "x" for line in elements):
        raise SystemExit(f"{path}: no devices")
    # magic marks nets with no device terminal after a dollar sign, which ngspice reads as a comment
    body = [line.split(" $ ")[0] for line in elements]
    # magic's generated net names end in '#', which no .nodeset can name, and a transient whose
    # operating point leaves such nets free can start from a false point of the whole receiver
    nets = {word for line in body for word in line.split()[1:] if "=" not in word}
    renamed = {net: GENERATED.sub(r"\1_net", net) for net in nets}
    if len(set(renamed.values())) != len(nets):
        raise SystemExit(f"{path}: renaming the generated nets of {name} merges two of them")
    body = [" ".join(renamed.get(word, word) for word in line.split()) for line in body]
    return "\n".join([f".subckt {name} {' '.join(kit_ports)}", *body, ".ends"])


def append_kit_cells(path, library=KIT_CELLS, folder=EXTRACTED):
    path = Path(path)
    text = path.read_text()
    needed = used_cells(text)
    if not needed:
        return []
    have = set(subcircuits(text))
    kit = subcircuits(Path(library).read_text())
    missing = sorted(name for name in needed - have if name not in kit)
    if missing:
        raise SystemExit(f"{path}: no kit subcircuit for {', '.join(missing)}")
    added = sorted(needed - have)
    blocks = [drawn_cell(name, subcircuit_elements(kit[name])[name][0], folder) for name in added]
    with path.open("a") as out:
        out.write("\n* kit standard cells, extracted from the kit's layouts by layout/kit_cells.tcl\n")
        for block in blocks:
            out.write(block + "\n")
    return added


if __name__ == "__main__":
    for arg in sys.argv[1:]:
        append_kit_cells(arg)
