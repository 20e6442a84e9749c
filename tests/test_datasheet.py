import json

import pytest

from bench import datasheet
from bench.datasheet import DatasheetError, Run

CORNERS = ("tt_27C_1v80", "ss_n40C_1v71")

LIMITS = """
kind = "models"

[[corner]]
name = "tt_27C_1v80"

[[corner]]
name = "ss_n40C_1v71"

[[spec]]
name = "prbs_errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors"

[[spec]]
name = "model_eye_height_agreement"
figure = "lane.model_eye_height_error_pct"
max = 20
unit = "%"
about = "model eye height against the lane"

[[spec]]
name = "model_eye_height"
figure = "model.eye_height_mv"
min = 60
corners = ["ss_n40C_1v71"]
reason = "slow corner"
unit = "mV"
about = "model eye height"

[[spec]]
name = "wake"
figure = "model.wake_words"
max = 32
unit = "words"
about = "wake from idle"

[[spec]]
name = "error_rate"
figure = "model.error_rate_exponent"
min = 12
stretch = true
unit = "decades"
about = "error rate exponent"

[[spec]]
name = "slicer_offset"
figure = "slicer.offset_trimmed_mv"
max = 12
samples = 3
unit = "mV"
about = "slicer offset after trim"

[[spec]]
name = "pi_step_min"
figure = "pi.step_min_ps"
min = 10
unit = "ps"
about = "smallest interpolator step"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt_27C_1v80"]
reason = "no corners"
unit = "cases"
about = "failed logic cases"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[spec]]
name = "centre_error"
figure = "lane.centre_error_ui"
max = 0.1
unit = "UI"
about = "distance from the eye centre"

[[spec]]
name = "cal_data_feedthrough"
figure = "cal.mean_shift_mv"
max = 1
unit = "mV"
about = "feedthrough with cal"
"""

VALUES = """row,where,value,unit,netlist
prbs_errors,tt_27C_1v80,0.0,bits,schematic
prbs_errors,ss_n40C_1v71,0.0,bits,schematic
model_eye_height_agreement,tt_27C_1v80,2.91,%,schematic
model_eye_height_agreement,ss_n40C_1v71,3.69,%,schematic
model_eye_height,ss_n40C_1v71,548.4,mV,schematic
error_rate,tt_27C_1v80,2795.8,decades,schematic
error_rate,ss_n40C_1v71,11841.63,decades,schematic
slicer_offset,tt_27C_1v80 sample 1,2.5,mV,schematic
slicer_offset,tt_27C_1v80 sample 2,0.5,mV,schematic
slicer_offset,tt_27C_1v80 sample 3,1.25,mV,schematic
pi_step_min,tt_27C_1v80,23.3,ps,layout
pi_step_min,ss_n40C_1v71,19.7,ps,layout
logic_failures,tt_27C_1v80,0.0,cases,configured
centre_error,tt_27C_1v80,0.323,UI,schematic
centre_error,ss_n40C_1v71,0.179,UI,schematic
cal_data_feedthrough,tt_27C_1v80,0.056,mV,schematic
cal_data_feedthrough,ss_n40C_1v71,0.007,mV,schematic
"""

STATUS = [("PRBS7 bit errors", "met on the schematic"),
          ("model eye height against the lane", "met on the schematic"),
          ("model eye height", "met on the schematic"),
          ("wake from idle", "not measured"),
          ("error rate exponent", "met on the schematic (stretch)"),
          ("slicer offset after trim", "met on the schematic"),
          ("smallest interpolator step", "met"),
          ("failed logic cases", "met"),
          ("distance from the eye centre", "missed on the schematic"),
          ("feedthrough with cal", "met on the schematic")]

PENDING = """demo:spec:wake                idle and wake are not built yet
demo:spec:centre_error        the balance point is flat near the centre
flow                          the flow is not built
"""

# the clock path as signoff writes it extracted, and a level above it that the lane holds
CELLS = """* The cells of bench lane
* clock_path, extracted by Magic
.subckt clock_path cki ck0 vddclk vss
X0 ck0 cki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* front
.subckt front inp outp vdd vss
R1 inp outp 50
.ends
"""

LEVELS = """.subckt receiver inp cki ck0 vdd vddclk vss
xfront inp sp vdd vss front
xclock cki ck0
+ vddclk vss clock_path
.ends receiver
"""

LANE = {"bits": 264, "errors": 0, "code": 5, "level_e": 41, "level_o": 61, "trim_de": -1, "trim_do": -1,
        "trim_ee": 3, "trim_eo": 3, "eye_height_mv": 414.6, "eye_width_ui": 0.921, "margin_early_ui": 0.137,
        "margin_late_ui": 0.783, "centre_error_ui": 0.323, "ui_ps": 500.0, "energy_pj_per_bit": 6.234,
        "latency_transistor_ui": 14.8, "rtl_latency_cycles": 1, "latency_ui": 22.8}

MODEL = {"eye_height_mv": 426.6, "eye_width_ui": 0.937, "error_rate_exponent": 2795.8, "rj_rms_ps": 1.0,
         "dj_pp_ps": 6.09, "slicer_noise_mv": 0.477, "front_noise_mv": 1.046, "code": 5, "trim_de": -1,
         "trim_do": -1}

TRAINING = ["training 1: +0 ppm from 0.00 UI, 29425 words, state run, code 5, checker 0 errors in 1049 words",
            "training 2: +200 ppm from 0.30 UI, 28473 words, state run, code 13, checker 2 errors in 1049 words"]


def table_md(lines):
    text = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    return text + "".join(f"| {about} | at most 1 | 0 | x | tt_27C_1v80 | 0 | 0 | {status} |\n"
                          for about, status in lines)


def log(figures, extra=()):
    return "\n".join([f"{name} = {value}" for name, value in figures.items()] + list(extra)) + "\n"


def make_run(tmp_path):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (root / "signoff" / "demo.toml").write_text(CONFIG)
    (root / "signoff" / "pending").write_text(PENDING)
    (root / "spice").mkdir()
    levels = root / "spice" / "receiver.spice"
    levels.write_text(LEVELS)

    spec = tmp_path / "build" / "signoff" / "demo" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(table_md(STATUS))
    (spec.parent / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": []}}}))

    for corner in CORNERS:
        lane = spec / "lane" / corner
        lane.mkdir(parents=True)
        (lane / "cells.spice").write_text(CELLS)
        (lane / "lane.sp").write_text(f"* lane\n.include cells.spice\n.include {levels}\n"
                                      "xrx pads cki ck0 vdd vddclk 0 receiver\n.end\n")
        (lane / "command.log").write_text(log(LANE))

        # the cal decks list the extracted clock path but never instantiate it
        cal = spec / "cal" / corner
        cal.mkdir(parents=True)
        (cal / "cells.spice").write_text(CELLS)
        (cal / "cal.sp").write_text(f"* cal\n.include cells.spice\n.include {levels}\n"
                                    "xfront pads sp vdd 0 front\n.end\n")

        model = spec / "model" / corner
        model.mkdir(parents=True)
        (model / "command.log").write_text(log(MODEL, TRAINING))

    slicer = spec / "slicer"
    for sample in (1, 2, 3):
        folder = slicer / f"tt_27C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* slicer\n.subckt slicer a b\nR1 a b 1\n.ends\n")
        (folder / "run.sp").write_text("* slicer\n.include cells.spice\nx1 a b slicer\n.end\n")
    return root, tmp_path / "build"


def open_run(root, build, label="clean-clone CI of 0000000"):
    return Run(build, label, root, root / "signoff" / "pending", configurations=("demo",))


def cells_of(run, name):
    row = next(row for row in run.configurations["demo"]["rows"] if row.name == name)
    return run.row_cells(row)


def test_rows_are_marked_by_what_their_bench_simulated(tmp_path):
    run = open_run(*make_run(tmp_path))
    assert cells_of(run, "prbs_errors") == (["0", "0"], "extracted, ``lane``", "met")
    assert cells_of(run, "model_eye_height_agreement")[1] == "model against extracted, ``lane``"
    assert cells_of(run, "model_eye_height") == (["", "548.4"], "model, ``model``", "met")
    assert cells_of(run, "pi_step_min") == (["23.3", "19.7"], "extracted, ``pi``", "met")
    assert cells_of(run, "logic_failures") == (["0", ""], "RTL, ``logic``", "met")
    assert cells_of(run, "cal_data_feedthrough") == (["0.056", "0.007"], "schematic, ``cal``", "met")
    assert cells_of(run, "slicer_offset") == (["0.5 to 2.5 (3 samples)", ""], "schematic, ``slicer``", "met")


def test_status_stretch_and_pending(tmp_path):
    run = open_run(*make_run(tmp_path))
    assert cells_of(run, "error_rate") == (["2796", "11842"], "model, ``model``", "stretch, met")
    assert cells_of(run, "centre_error")[2] == "not met. Pending: the balance point is flat near the centre"
    cells, where, status = cells_of(run, "wake")
    assert cells == ["no figure", "no figure"]
    assert status == "not met, no figure. Pending: idle and wake are not built yet"


def test_origin_separates_specification_and_project_rows(tmp_path):
    run = open_run(*make_run(tmp_path))
    rows = "\n".join(run.rows_part("specification"))
    project = "\n".join(run.rows_part("project"))
    assert "``prbs_errors``" in rows and "``centre_error``" not in rows
    assert "``centre_error``" in project and "``prbs_errors``" not in project


def test_rendered_tables(tmp_path):
    root, build = make_run(tmp_path)
    text = open_run(root, build).render()
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by python3 -m bench.datasheet from the clean-clone CI of 0000000")
    for name in datasheet.PARTS:
        assert text.count(f".. part: {name}\n") == 1 and text.count(f".. end: {name}\n") == 1

    # 6.234 pJ/bit at 500 ps a bit is 12.47 mW, and 22.8 UI is 11.4 ns
    energy = text[text.index(".. part: energy"):text.index(".. end: energy")]
    assert "6.234" in energy and "12.47" in energy
    latency = text[text.index(".. part: latency"):text.index(".. end: latency")]
    assert "22.8" in latency and "11.4" in latency
    model = text[text.index(".. part: model"):text.index(".. end: model")]
    assert "10\\ :sup:`-2796`" in model and "6.09" in model and "0.477" in model and "1.046" in model
    training = text[text.index(".. part: training"):text.index(".. end: training")]
    assert "0, +200" in training and "16784, 16784" in training and "0, 2" in training
    assert "the flow is not built" in text[text.index(".. part: open"):]
    assert "idle and wake are not built yet" in text[text.index(".. part: wake"):text.index(".. end: wake")]


def test_ranges_do_not_depend_on_order():
    assert datasheet.corner_cell([2.5, 0.5, 1.25]) == datasheet.corner_cell([1.25, 0.5, 2.5])
    assert datasheet.corner_cell([0.5, 2.5]) == "0.5 to 2.5 (2 samples)"


def test_numbers_keep_four_digits():
    assert [datasheet.number(value) for value in (264.0, 2045.238, 14.4929, 0.0348, 0.908, -1.0, 11841.63)] == \
        ["264", "2045", "14.49", "0.0348", "0.908", "-1", "11842"]


def test_missing_table_fails(tmp_path):
    root, build = make_run(tmp_path)
    (build / "signoff" / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md is missing"):
        open_run(root, build)


def test_missing_lane_log_fails(tmp_path):
    root, build = make_run(tmp_path)
    (build / "signoff" / "demo" / "spec" / "lane" / "ss_n40C_1v71" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log is missing"):
        open_run(root, build).render()


@pytest.mark.parametrize("line", ["prbs_errors,tt_27C_1v80,none,bits,schematic",
                                  "prbs_errors,tt_27C_1v80,0.0,bits",
                                  "prbs_errors,tt_27C_1v80,0.0,bits,drawn",
                                  "nosuchrow,tt_27C_1v80,0.0,bits,schematic"])
def test_garbled_value_line_fails(tmp_path, line):
    root, build = make_run(tmp_path)
    path = build / "signoff" / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        open_run(root, build)


def test_garbled_table_line_fails(tmp_path):
    root, build = make_run(tmp_path)
    path = build / "signoff" / "demo" / "spec" / "table.md"
    path.write_text(path.read_text() + "| PRBS7 bit errors | at most 0 | 0 |\n")
    with pytest.raises(DatasheetError, match="cells instead of"):
        open_run(root, build)


def test_report_without_verdict_fails(tmp_path):
    root, build = make_run(tmp_path)
    (build / "signoff" / "demo" / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(DatasheetError, match="report.json cannot be read"):
        open_run(root, build)


def test_unknown_status_fails(tmp_path):
    root, build = make_run(tmp_path)
    path = build / "signoff" / "demo" / "spec" / "table.md"
    path.write_text(table_md([(about, "maybe") for about, _ in STATUS]))
    with pytest.raises(DatasheetError, match="unknown status"):
        open_run(root, build)


def test_garbled_figure_line_fails(tmp_path):
    root, build = make_run(tmp_path)
    path = build / "signoff" / "demo" / "spec" / "lane" / "tt_27C_1v80" / "command.log"
    path.write_text(path.read_text() + "bits = many\n")
    with pytest.raises(DatasheetError, match="carries no number"):
        open_run(root, build).render()


def test_missing_figure_fails(tmp_path):
    root, build = make_run(tmp_path)
    path = build / "signoff" / "demo" / "spec" / "model" / "tt_27C_1v80" / "command.log"
    path.write_text(log({name: value for name, value in MODEL.items() if name != "dj_pp_ps"}, TRAINING))
    with pytest.raises(DatasheetError, match="prints no dj_pp_ps"):
        open_run(root, build).render()


def test_pending_line_without_reason_fails(tmp_path):
    root, build = make_run(tmp_path)
    (root / "signoff" / "pending").write_text(PENDING + "lonely_key\n")
    with pytest.raises(DatasheetError, match="gives no reason"):
        open_run(root, build)


def test_missing_included_deck_fails(tmp_path):
    root, build = make_run(tmp_path)
    (root / "spice" / "receiver.spice").unlink()
    run = open_run(root, build)
    with pytest.raises(DatasheetError, match="receiver.spice is included"):
        cells_of(run, "prbs_errors")


def test_empty_label_fails(tmp_path):
    root, build = make_run(tmp_path)
    with pytest.raises(DatasheetError, match="label"):
        open_run(root, build, label=" ")


def test_command_fails_on_a_missing_build(tmp_path, capsys):
    output = tmp_path / "tables.rst"
    assert datasheet.main([str(tmp_path / "nothing"), "--run", "a run", "--out", str(output)]) == 1
    assert not output.exists()
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("figure, expected", [
    ("lane.ui_ps", "setting"),
    ("lane.channel_loss_db", "channel model, .ac"),
    ("lane.latency_ui", "extracted and RTL"),
    ("lane.level_headroom", "schematic level DAC over schematic pulse"),
    ("lane.errors", "extracted"),
    ("lane.model_eye_width_error_ui", "model against extracted"),
])
def test_figures_carry_their_own_source(tmp_path, figure, expected):
    root, build = make_run(tmp_path)
    run = open_run(root, build)
    row = next(row for row in run.configurations["demo"]["rows"] if row.name == "prbs_errors")
    row.figure = figure
    entry = datasheet.Entry("prbs_errors", "tt_27C_1v80", 0.0, "bits", "schematic")
    assert datasheet.source(row, entry, run.configurations["demo"]["folder"], run.netlists) == expected
