import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ("sernap", "clock_path")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("schematic", "layout", "configured")

# benches without corners simulate no transistors
NO_CORNER_SOURCES = {"logic": "RTL", "flow": "routed"}

# lane figures that do not come from its transistor transient
FIGURE_SOURCES = {
    "lane.ui_ps": "setting",
    "lane.channel_loss_db": "channel model, .ac",
    "lane.level_headroom": "schematic level DAC over schematic pulse",
    "lane.latency_ui": "{base} and RTL",
}

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
EXTRACTED_CELL = re.compile(r"^\*\s*(\S+), extracted by ", re.MULTILINE)
TRAINING_LINE = re.compile(r"^training (\d+): ([+-]?\d+) ppm .*checker (\d+) errors in (\d+) words")
WORD_BITS = 16

LANE_FIGURES = ("bits", "errors", "code", "level_e", "level_o", "trim_de", "trim_do", "trim_ee", "trim_eo",
                "eye_height_mv", "eye_width_ui", "margin_early_ui", "margin_late_ui", "centre_error_ui", "ui_ps",
                "energy_pj_per_bit", "latency_transistor_ui", "rtl_latency_cycles", "latency_ui")
MODEL_FIGURES = ("eye_height_mv", "eye_width_ui", "error_rate_exponent", "rj_rms_ps", "dj_pp_ps",
                 "slicer_noise_mv", "front_noise_mv", "code", "trim_de", "trim_do")
PARTS = ("run", "rows", "project", "lane", "training", "model", "energy", "latency", "wake", "open")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(" sample ")[0]

    @property
    def folder(self):
        return self.where.replace(" ", "_")


@dataclass
class Row:
    configuration: str
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: list | None
    unit: str
    about: str
    origin: str
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def escape(text):
    text = str(text).replace("\\", "\\\\")
    for mark in ("*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(name):
    return f"``{name}``"


# inputs of a run

def read_values(path):
    lines = text_of(path).splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    entries = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields instead of {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{line}: '{value}' is no number") from None
        if not math.isfinite(value) or not row or not where or netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{line}: cannot read '{','.join(fields)}'")
        entries.append(Entry(row, where, value, unit, netlist))
    if not entries:
        raise DatasheetError(f"{path} holds no figure")
    return entries


def read_table(path):
    lines = [line.strip() for line in text_of(path).splitlines() if line.strip()]
    rows = []
    for number_, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number_}: not a table line")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number_}: {len(cells)} cells instead of {len(TABLE_COLUMNS)}")
        rows.append(cells)
    if len(rows) < 3 or rows[0] != TABLE_COLUMNS or set("".join(rows[1])) != {"-"}:
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_COLUMNS)}")
    return [dict(zip(TABLE_COLUMNS, cells)) for cells in rows[2:]]


def read_verdict(path):
    try:
        verdict = json.loads(text_of(path))["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path} holds no verdict")
    return verdict


def read_figures(path):
    """The 'name = number' lines that a bench printed; the last one of a name counts."""
    figures = {}
    for line, text in enumerate(text_of(path).splitlines(), start=1):
        match = FIGURE_LINE.match(text.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{line}: '{text.strip()}' carries no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line}: '{text.strip()}' is not finite")
        figures[match.group(1)] = value
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return figures


def read_training(path):
    runs = []
    for text in text_of(path).splitlines():
        match = TRAINING_LINE.match(text.strip())
        if match:
            run, ppm, errors, words = (int(group) for group in match.groups())
            runs.append({"run": run, "ppm": ppm, "errors": errors, "bits": words * WORD_BITS})
    if not runs:
        raise DatasheetError(f"{path} reports no training run with its checker counts")
    return runs


def read_pending(path):
    pending = {}
    for line, text in enumerate(text_of(path).splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.strip().split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line}: '{text.strip()}' gives no reason")
        if parts[0] in pending:
            raise DatasheetError(f"{path}:{line}: {parts[0]} is listed twice")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_rows(configuration, path, root):
    """Corners and [[spec]] rows of a configuration, its locked limits first, as signoff lists them."""
    def load(file):
        try:
            return tomllib.loads(text_of(file))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file} cannot be read: {error}") from None

    own = load(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not includes:
        raise DatasheetError(f"{path} includes no limits file")
    sources = [(load(Path(root) / name), "specification") for name in includes] + [(own, "project")]

    corners = [corner["name"] for data, _ in sources for corner in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path} and its limits name no corner")
    rows = []
    for data, origin in sources:
        for spec in data.get("spec", []):
            try:
                name, figure = spec["name"], spec["figure"]
            except KeyError as error:
                raise DatasheetError(f"a [[spec]] of {path} or its limits has no {error}") from None
            if "." not in figure or ("min" not in spec and "max" not in spec):
                raise DatasheetError(f"row {name} of {path} has no bench figure or no limit")
            rows.append(Row(configuration, name, figure, spec.get("min"), spec.get("max"),
                            bool(spec.get("stretch", False)), spec.get("corners"), spec.get("unit", ""),
                            spec.get("about", name), origin, int(spec.get("samples", 0))))
    return corners, rows


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}{unit}"
    return f"at most {number(row.maximum)}{unit}"


def statuses(rows, table, path):
    """Each row's status as the run's table printed it, matched by the row's words in configuration order.

    A row that the configuration gained after the run has no status; a table row that the configuration
    lacks fails.
    """
    lines = {}
    for line in table:
        lines.setdefault(line["Row"], []).append(line)
    result = {}
    for row in rows:
        waiting = lines.get(row.about, [])
        if not waiting:
            result[row.name] = "not met, not in this run"
            continue
        status = waiting.pop(0)["Status"]
        if status.startswith("met"):
            result[row.name] = "met"
        elif status.startswith("missed"):
            result[row.name] = "not met"
        elif status.startswith("not measured") or status.startswith("not run"):
            result[row.name] = "not met, no figure"
        else:
            raise DatasheetError(f"{path}: unknown status '{status}' of row {row.name}")
    strays = [about for about, waiting in lines.items() for _ in waiting]
    if strays:
        raise DatasheetError(f"{path} holds rows that the configuration lacks: {'; '.join(strays)}")
    return result


# which netlists a bench simulated

class Netlists:
    def __init__(self):
        self.parsed = {}

    def parse(self, path):
        path = Path(path).resolve()
        if path in self.parsed:
            return self.parsed[path]
        if not path.is_file():
            raise DatasheetError(f"{path} is included by a deck of the run but is missing")
        lines = []
        for raw in path.read_text(errors="replace").splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)

        definitions, top, includes = {}, set(), []
        inside, control = None, False
        for line in lines:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword in (".include", ".inc") and len(words) > 1:
                included = Path(words[1].strip("'\""))
                includes.append(included if included.is_absolute() else path.parent / included)
            elif keyword == ".subckt" and len(words) > 1:
                inside = words[1].lower()
                definitions.setdefault(inside, set())
            elif keyword == ".ends":
                inside = None
            elif keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    (definitions[inside] if inside else top).add(names[-1].lower())
        self.parsed[path] = (definitions, top, includes)
        return self.parsed[path]

    def reached(self, deck):
        """Every subcircuit that a deck instantiates, through its includes and the subcircuits themselves."""
        definitions, top, pending, seen = {}, set(), [Path(deck)], set()
        while pending:
            path = pending.pop()
            if path.resolve() in seen:
                continue
            seen.add(path.resolve())
            own, instances, includes = self.parse(path)
            for name, children in own.items():
                definitions.setdefault(name, set()).update(children)
            top |= instances
            pending.extend(includes)
        reached, stack = set(), list(top)
        while stack:
            name = stack.pop()
            if name not in reached:
                reached.add(name)
                stack.extend(definitions.get(name, ()))
        return reached


def extracted_in(folder, netlists):
    """True when a deck of a bench's run folder reaches a cell that signoff extracted from its layout."""
    folder = Path(folder)
    cells = {name.lower() for name in EXTRACTED_CELL.findall(text_of(folder / "cells.spice"))}
    if not cells:
        return False
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise DatasheetError(f"{folder} holds no deck")
    return any(cells & netlists.reached(deck) for deck in decks)


def source(row, entry, spec_folder, netlists):
    if row.bench == "model":
        return "model"
    if entry.netlist == "layout":
        base = "extracted"
    elif entry.netlist == "configured":
        if row.bench not in NO_CORNER_SOURCES:
            raise DatasheetError(f"row {row.name}: bench {row.bench} has no corners and no known source")
        base = NO_CORNER_SOURCES[row.bench]
    else:
        base = "extracted" if extracted_in(spec_folder / row.bench / entry.folder, netlists) else "schematic"
    if row.figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[row.figure].format(base=base)
    return f"model against {base}" if row.measure.startswith("model_") else base


# tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for column, cell in enumerate(cells):
            lead = "   * -" if column == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return lines + [""]


def simple_table(header, rows):
    table = [header] + rows
    if any(not cells[0] for cells in table):
        raise DatasheetError("a simple table needs text in its first column")
    widths = [max(len(cells[k]) for cells in table) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]


def corner_cell(values):
    if not values:
        return "no figure"
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"


class Run:
    def __init__(self, build, label, root=ROOT, pending=None, configurations=CONFIGURATIONS):
        self.build = Path(build)
        self.label = label.strip()
        if not self.label:
            raise DatasheetError("the run needs a label")
        self.root = Path(root)
        self.pending = read_pending(pending if pending is not None else self.root / "signoff" / "pending")
        self.netlists = Netlists()
        self.configurations = {}
        for name in configurations:
            folder = self.build / "signoff" / name
            corners, rows = read_rows(name, self.root / "signoff" / f"{name}.toml", self.root)
            values = read_values(folder / "spec" / "values.csv")
            table = read_table(folder / "spec" / "table.md")
            verdict = read_verdict(folder / "report.json")
            known = {row.name for row in rows}
            strays = sorted({entry.row for entry in values} - known)
            if strays:
                raise DatasheetError(f"{folder}/spec/values.csv holds rows that {name}.toml lacks: "
                                     + ", ".join(strays))
            self.configurations[name] = {"corners": corners, "rows": rows, "values": values, "verdict": verdict,
                                         "status": statuses(rows, table, folder / "spec" / "table.md"),
                                         "folder": folder / "spec"}
        self.main = configurations[0]
        self.corners = self.configurations[self.main]["corners"]

    def spec_folder(self):
        return self.configurations[self.main]["folder"]

    def logs(self, bench, names):
        """Figures that a bench printed at every corner, failing on any missing."""
        result = {}
        for corner in self.corners:
            path = self.spec_folder() / bench / corner / "command.log"
            result[corner] = need(read_figures(path), names, path)
        return result

    def optional(self, bench, corner):
        path = self.spec_folder() / bench / corner / "command.log"
        return read_figures(path) if path.is_file() else {}

    def pending_reason(self, row):
        return self.pending.get(f"{row.configuration}:spec:{row.name}")

    # specification and project rows

    def row_cells(self, row):
        data = self.configurations[row.configuration]
        entries = [entry for entry in data["values"] if entry.row == row.name]
        cells, sources = [], []
        for corner in self.corners:
            if row.corners is not None and corner not in row.corners:
                cells.append("")
                continue
            here = [entry for entry in entries if entry.corner == corner]
            # mismatch samples run at the corners that signoff chose for them
            if row.samples and row.corners is None and not here and entries:
                cells.append("")
                continue
            cells.append(corner_cell([entry.value for entry in here]))
            sources.append(sorted({source(row, entry, data["folder"], self.netlists) for entry in here}))
        found = {label for labels in sources for label in labels}
        if len(found) > 1:
            cells = [f"{cell} ({', '.join(labels)})" if labels else cell for cell, labels in zip(cells, sources)]
            where = f"per corner, {literal(row.bench)}"
        elif found:
            where = f"{found.pop()}, {literal(row.bench)}"
        else:
            where = literal(row.bench)

        status = data["status"][row.name]
        if row.stretch:
            status = f"stretch, {status}"
        reason = self.pending_reason(row)
        if reason:
            status += f". Pending: {escape(reason)}"
        elif status.startswith("not met, no figure"):
            status += ", not on the pending list"
        return cells, where, status

    def rows_part(self, origin):
        header = ["row", "limit"] + self.corners + ["source, bench", "status"]
        lines = []
        for configuration, data in self.configurations.items():
            chosen = [row for row in data["rows"] if row.origin == origin]
            if not chosen:
                continue
            table = []
            for row in chosen:
                cells, where, status = self.row_cells(row)
                table.append([f"{literal(row.name)}: {escape(row.about)}", escape(limit_text(row))] + cells
                             + [where, status])
            lines.append(f"Configuration {literal(configuration)}:")
            lines.append("")
            lines += list_table(header, table, [30, 10] + [8] * len(self.corners) + [12, 20])
        return lines

    # per-corner tables from the benches' own logs

    def lane_source(self, corner):
        return "extracted" if extracted_in(self.spec_folder() / "lane" / corner, self.netlists) else "schematic"

    def lane_part(self):
        lane = self.logs("lane", LANE_FIGURES)
        header = ["corner", "source", "code", "levels e, o", "trims de, do, ee, eo", "bits", "errors",
                  "eye height (mV)", "eye width (UI)", "early, late margin (UI)", "centre error (UI)"]
        rows = []
        for corner, f in lane.items():
            rows.append([corner, self.lane_source(corner), number(f["code"]),
                         f"{number(f['level_e'])}, {number(f['level_o'])}",
                         ", ".join(number(f[f"trim_{name}"]) for name in ("de", "do", "ee", "eo")),
                         number(f["bits"]), number(f["errors"]), number(f["eye_height_mv"]),
                         number(f["eye_width_ui"]),
                         f"{number(f['margin_early_ui'])}, {number(f['margin_late_ui'])}",
                         number(f["centre_error_ui"])])
        return simple_table(header, rows)

    def model_part(self):
        model = self.logs("model", MODEL_FIGURES)
        header = ["corner", "source", "error-rate estimate", "slicer noise (mV rms)", "front-end noise (mV rms)",
                  "random jitter (ps rms)", "deterministic jitter (ps pp)"]
        rows = [[corner, "model", f"10\\ :sup:`-{number(f['error_rate_exponent'])}`", number(f["slicer_noise_mv"]),
                 number(f["front_noise_mv"]), number(f["rj_rms_ps"]), number(f["dj_pp_ps"])]
                for corner, f in model.items()]
        return simple_table(header, rows)

    def training_part(self):
        model = self.logs("model", MODEL_FIGURES)
        header = ["corner", "source", "eye height (mV)", "eye width (UI)", "frequency offset (ppm)",
                  "bits checked", "errors"]
        rows = []
        for corner, f in model.items():
            runs = read_training(self.spec_folder() / "model" / corner / "command.log")
            rows.append([corner, "model", number(f["eye_height_mv"]), number(f["eye_width_ui"]),
                         ", ".join(f"{run['ppm']:+d}" if run["ppm"] else "0" for run in runs),
                         ", ".join(str(run["bits"]) for run in runs),
                         ", ".join(str(run["errors"]) for run in runs)])
        return simple_table(header, rows)

    def energy_part(self):
        lane = self.logs("lane", ("energy_pj_per_bit", "ui_ps"))
        rows = []
        idle = any("idle_supply_mw" in figures for figures in lane.values())
        for corner, f in lane.items():
            power = f["energy_pj_per_bit"] / f["ui_ps"] * 1e3
            row = [corner, self.lane_source(corner), number(f["energy_pj_per_bit"]), number(power)]
            if idle:
                row.append(number(f["idle_supply_mw"]) if "idle_supply_mw" in f else "no figure")
            rows.append(row)
        header = ["corner", "source", "lane energy (pJ/bit)", "lane power (mW)"]
        lines = simple_table(header + (["lane power in idle (mW)"] if idle else []), rows)

        flow = self.optional("flow", self.corners[0])
        if "logic_power_mw" in flow:
            lane_ui = lane[self.corners[0]]["ui_ps"]
            lines += [f"The logic draws {number(flow['logic_power_mw'])} mW in the OpenROAD flow's power report "
                      f"at its typical corner (routed, activity 0.1 of the word clock on every signal net), "
                      f"{number(flow['logic_power_mw'] * lane_ui * 1e-3)} pJ/bit at the lane's bit rate. That "
                      f"activity is not a simulated workload, so the figure is only indicative and is kept apart from "
                      f"the lane's energy.", ""]
        else:
            reason = self.pending.get("flow")
            lines += ["The logic's power has no figure in this run"
                      + (f". Pending: {escape(reason)}." if reason else "."), ""]
        return lines

    def latency_part(self):
        lane = self.logs("lane", ("latency_transistor_ui", "rtl_latency_cycles", "latency_ui", "ui_ps"))
        header = ["corner", "source", "pads to bus (UI)", "8:16 stage (clk250 cycles)", "pads to word (UI)",
                  "pads to word (ns)"]
        rows = [[corner, f"{self.lane_source(corner)} and RTL", number(f["latency_transistor_ui"]),
                 number(f["rtl_latency_cycles"]), number(f["latency_ui"]),
                 number(f["latency_ui"] * f["ui_ps"] * 1e-3)] for corner, f in lane.items()]
        return simple_table(header, rows)

    def wake_part(self):
        found = {corner: self.optional("model", corner) for corner in self.corners}
        if not any("wake_words" in figures for figures in found.values()):
            rows = [row for row in self.configurations[self.main]["rows"] if row.measure == "wake_words"]
            reason = self.pending_reason(rows[0]) if rows else None
            return ["The model bench of this run printed no wake figure"
                    + (f". Pending: {escape(reason)}." if reason else "."), ""]
        rows = []
        for corner, figures in found.items():
            held = figures.get("held_frequency_error_ppm")
            rows.append([corner, "model", number(figures["wake_words"]) if "wake_words" in figures else "no figure",
                         number(held) if held is not None else "no figure"])
        return simple_table(["corner", "source", "wake (words, worst case)", "held frequency error (ppm)"], rows)

    def open_part(self):
        rows = [[literal(key), escape(reason)] for key, reason in self.pending.items() if ":spec:" not in key]
        if not rows:
            return ["Nothing else is open.", ""]
        return list_table(["item", "state"], rows, [20, 80])

    def run_part(self):
        verdicts = [f"{literal(name)} ended SIGNOFF {data['verdict']}"
                    for name, data in self.configurations.items()]
        verdicts = ", ".join(verdicts[:-1]) + " and " + verdicts[-1] if len(verdicts) > 1 else verdicts[0]
        return [f"Every figure in these tables comes from one run, the {escape(self.label)}, and is read from "
                f"the sign-off outputs of that run. In that run {verdicts}.", ""]

    def render(self):
        parts = {"run": self.run_part(), "rows": self.rows_part("specification"),
                 "project": self.rows_part("project"), "lane": self.lane_part(),
                 "training": self.training_part(), "model": self.model_part(), "energy": self.energy_part(),
                 "latency": self.latency_part(), "wake": self.wake_part(), "open": self.open_part()}
        lines = [f".. generated by python3 -m bench.datasheet from the {self.label}; "
                 "edit the generator, not this file", ""]
        for name in PARTS:
            lines += [f".. part: {name}", ""] + parts[name] + [f".. end: {name}", ""]
        return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bench.datasheet")
    parser.add_argument("build", type=Path, help="build folder of the run, holding signoff/sernap and "
                                                 "signoff/clock_path")
    parser.add_argument("--run", required=True, help='the run, for example "clean-clone CI of aba10fc"')
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_tables.rst")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)

    try:
        text = Run(args.build, args.run, ROOT, args.pending).render()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
