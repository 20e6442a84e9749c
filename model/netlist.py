"""Netlist helpers: kit standard cells appended to a leaf netlist."""

import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"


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


def append_kit_cells(path, library=KIT_CELLS):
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
    with path.open("a") as out:
        out.write("\n* kit standard cells, copied from the PDK by model.netlist\n")
        for name in added:
            out.write(kit[name] + "\n")
    return added


if __name__ == "__main__":
    for arg in sys.argv[1:]:
        append_kit_cells(arg)
