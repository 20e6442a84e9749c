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
