"""Reader for the raw files that ngspice writes in batch mode.

Names come back in lower case. A node voltage is keyed by its bare node name
(``v(out)`` becomes ``out``, ``v(xrx.sp)`` becomes ``xrx.sp``, quotes around bus
nodes are dropped), a branch current as ``i(source)`` (``vdd#branch`` becomes
``i(vdd)``), and the sweep as ``time`` or ``frequency``. Complex plots (``.ac``)
give complex arrays.
"""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def _key(name):
    name = name.strip().lower().replace('"', "")
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _header(blob, start):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before the data")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            return fields, names, line.strip()[:-1].lower(), position
        if line.startswith(("\t", " ")) and "variables" in fields:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError(f"bad variable line: {line!r}")
            names.append(parts[1])
            continue
        label, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"unexpected header line: {line!r}")
        fields[label.strip().lower()] = value.strip()


def _count(fields, label):
    try:
        return int(fields[label].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawFileError(f"header has no valid '{label}'") from None


def _binary(blob, position, variables, points, is_complex):
    width = 2 if is_complex else 1
    count = points * variables * width
    end = position + 8 * count
    if end > len(blob):
        raise RawFileError(f"binary data truncated: {len(blob) - position} of {8 * count} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    values = values.reshape(points, variables, width)
    table = values[..., 0] + 1j * values[..., 1] if is_complex else values[..., 0].copy()
    return table, end


def _ascii(blob, position, variables, points, is_complex):
    table = np.empty((points, variables), dtype=complex if is_complex else float)
    lines = blob[position:].split(b"\n")
    index = 0
    for point in range(points):
        for variable in range(variables):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawFileError(f"ascii data truncated at point {point}")
            parts = lines[index].split()
            index += 1
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point).encode():
                    raise RawFileError(f"bad ascii line at point {point}: {lines[index - 1]!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawFileError(f"bad ascii line at point {point}: {lines[index - 1]!r}")
                text = parts[0]
            try:
                if is_complex:
                    real, imaginary = text.split(b",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(text)
            except ValueError:
                raise RawFileError(f"bad number {text!r} at point {point}") from None
    consumed = sum(len(line) + 1 for line in lines[:index])
    return table, position + consumed


def read_all(path):
    """Every plot in the file as a list of (data, plotname)."""
    blob = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        while blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
        if not blob.startswith(b"Title:", position):
            raise RawFileError(f"{path}: expected 'Title:' at byte {position}")
        fields, names, kind, position = _header(blob, position)
        variables = _count(fields, "no. variables")
        points = _count(fields, "no. points")
        flags = fields.get("flags", "").lower().split()
        if "real" not in flags and "complex" not in flags:
            raise RawFileError(f"{path}: unsupported flags {fields.get('flags')!r}")
        if len(names) != variables or variables < 1:
            raise RawFileError(f"{path}: {len(names)} variable names for {variables} variables")
        is_complex = "complex" in flags
        reader = _binary if kind == "binary" else _ascii
        table, position = reader(blob, position, variables, points, is_complex)
        if not np.all(np.isfinite(table)):
            raise RawFileError(f"{path}: data contain non-finite values")
        data = {}
        for column, name in enumerate(names):
            key = _key(name)
            if key in data:
                raise RawFileError(f"{path}: vector {key} appears twice")
            values = table[:, column]
            if column == 0 and is_complex:
                values = values.real
            data[key] = values
        plots.append((data, fields.get("plotname", "")))
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def read(path, plot=0):
    """One plot of an ngspice raw file as (dict of arrays, plotname)."""
    plots = read_all(path)
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"{path}: plot {plot} requested, file has {len(plots)}")
    return plots[plot]
