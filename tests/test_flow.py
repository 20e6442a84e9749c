import json

import pytest

from bench import flow
from bench.flow import FlowError

SLOW_REPORT = """[INFO RCX-0443] 11733 nets finished
corner slow
worst slack max -18.4569
worst slack min 0.3294
tns max -2931.8032
"""

SDC = """create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
set_clock_uncertainty -setup 0.0550 clk250
create_clock -name clk125 -period 8.0000 [get_ports {clk125}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.744286e-03 3.648940e-04 1.041827e-08 5.109190e-03  10.6%
Combinational        1.961154e-02 1.865392e-02 3.729550e-08 3.826550e-02  79.5%
Clock                2.686888e-03 2.093195e-03 1.599141e-09 4.780084e-03   9.9%
------------------------------------------------------------------------
Total                2.704272e-02 2.111202e-02 4.931348e-08 4.815479e-02 100.0%
                            56.2%        43.8%         0.0%
Design area 98453 um^2 54% utilization.
"""

CELL_REPORT = """Cell type report:                       Count       Area
  Fill cell                             15297   82290.17
  Tap cell                               2370    2965.34
  Antenna cell                              1       2.50
  Clock buffer                            118    2653.80
  Timing Repair Buffer                   2640   15304.68
  Inverter                                717    2703.84
  Sequential cell                         823   20643.55
  Multi-Input combinational cell         6397   53526.34
  Total                                 28363  180090.22
Report metrics stage 6, finish...
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3808.
[INFO DRT-0199]   Number of violations = 132.
[INFO DRT-0199]   Number of violations = 0.
"""


def metrics(errors=0, antennas=0):
    return json.dumps({"detailedroute__route__drc_errors": errors,
                       "detailedroute__antenna__violating__nets": antennas})


def test_worst_slack_known_report():
    assert flow.worst_slack(SLOW_REPORT, "max") == pytest.approx(-18.4569)
    assert flow.worst_slack(SLOW_REPORT, "min") == pytest.approx(0.3294)


def test_worst_slack_takes_the_least_in_both_orders():
    first = "worst slack max 0.2000\nworst slack max -0.1000\n"
    second = "worst slack max -0.1000\nworst slack max 0.2000\n"
    assert flow.worst_slack(first, "max") == flow.worst_slack(second, "max") == pytest.approx(-0.1)


@pytest.mark.parametrize("report", ["", "worst slack max -1.0\n", "worst slack min abc\n", "worst slack min INF\n",
                                    "worst slack min\n"])
def test_worst_slack_missing_or_garbled_fails(report):
    with pytest.raises(FlowError):
        flow.worst_slack(report, "min")


def test_derate_known_constraints():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)
    assert flow.derate_pct(SDC.replace("0.9500", "0.9000").replace("1.0500", "1.1000")) == pytest.approx(10.0)


def test_derate_least_of_early_and_late():
    assert flow.derate_pct(SDC.replace("1.0500", "1.0300")) == pytest.approx(3.0)
    assert flow.derate_pct(SDC.replace("0.9500", "0.9700")) == pytest.approx(3.0)


def test_derate_least_over_kinds_in_both_orders():
    cell = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    net = "set_timing_derate -net_delay -early 0.9800\nset_timing_derate -net_delay -late 1.0500\n"
    assert flow.derate_pct(cell + net) == pytest.approx(2.0)
    assert flow.derate_pct(net + cell) == pytest.approx(2.0)


def test_derate_later_line_overrides():
    assert flow.derate_pct(SDC + "set_timing_derate -early 0.9900\n") == pytest.approx(1.0)


def test_derate_the_wrong_way_is_negative():
    assert flow.derate_pct(SDC.replace("0.9500", "1.0500")) == pytest.approx(-5.0)


@pytest.mark.parametrize("constraints", [
    "create_clock -name clk125 -period 8.0000 [get_ports {clk125}]\n",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -data -late 1.0500\n",
    "set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n",
    "set_timing_derate 0.9500\n",
])
def test_derate_missing_or_garbled_fails(constraints):
    with pytest.raises(FlowError):
        flow.derate_pct(constraints)


def test_clock_period_picks_its_clock():
    assert flow.clock_period(SDC, "clk125") == pytest.approx(8.0)
    assert flow.clock_period(SDC, "clk250") == pytest.approx(4.0)
    swapped = "\n".join(reversed(SDC.splitlines()))
    assert flow.clock_period(swapped, "clk125") == pytest.approx(8.0)


@pytest.mark.parametrize("constraints", [
    "",
    "create_clock -name clk125 [get_ports {clk125}]\n",
    "create_clock -name clk125 -period eight [get_ports {clk125}]\n",
    SDC + "create_clock -name clk125 -period 9.0000 [get_ports {clk125}]\n",
])
def test_clock_period_missing_or_garbled_fails(constraints):
    with pytest.raises(FlowError):
        flow.clock_period(constraints, "clk125")


def test_power_and_area_known_report():
    assert flow.total_power_mw(POWER_REPORT) == pytest.approx(48.15479)
    assert flow.design_area(POWER_REPORT) == (pytest.approx(98453.0), pytest.approx(54.0))


@pytest.mark.parametrize("report", [
    "",
    POWER_REPORT.replace("4.815479e-02", "9.630958e-02"),
    POWER_REPORT.replace("2.111202e-02", "2.1112O2e-02"),
])
def test_power_missing_or_garbled_fails(report):
    with pytest.raises(FlowError):
        flow.total_power_mw(report)


def test_area_missing_fails():
    with pytest.raises(FlowError):
        flow.design_area("Design area unknown\n")


def test_cell_usage_known_report():
    counts = flow.cell_usage("earlier\n" + CELL_REPORT)
    assert counts["Total"] == 28363
    assert counts["Sequential cell"] == 823
    assert flow.logic_cells(counts) == 28363 - 15297 - 2370 - 1


def test_cell_usage_reads_the_last_report():
    earlier = CELL_REPORT.replace("28363", "100")
    assert flow.cell_usage(earlier + CELL_REPORT)["Total"] == 28363


@pytest.mark.parametrize("report", ["", CELL_REPORT.replace("  Total ", "  Tot al\n")])
def test_cell_usage_missing_or_cut_fails(report):
    with pytest.raises(FlowError):
        flow.cell_usage(report)


def test_route_violations_known():
    assert flow.route_violations(metrics(0), ROUTE_LOG) == 0


def test_route_violations_worse_of_metric_and_log_in_both_orders():
    assert flow.route_violations(metrics(3), ROUTE_LOG) == 3
    assert flow.route_violations(metrics(0), ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


@pytest.mark.parametrize("text,log", [
    ("{", ROUTE_LOG),
    (json.dumps({"globalroute__route__net": 1}), ROUTE_LOG),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ROUTE_LOG),
    (json.dumps({"detailedroute__route__drc_errors": -1}), ROUTE_LOG),
    (metrics(0), ""),
])
def test_route_violations_missing_or_garbled_fails(text, log):
    with pytest.raises(FlowError):
        flow.route_violations(text, log)


def test_antenna_violations():
    assert flow.antenna_violations(metrics(0, 2)) == 2
    with pytest.raises(FlowError):
        flow.antenna_violations(json.dumps({"detailedroute__route__drc_errors": 0}))


def test_session_errors():
    flow.session_errors("corner fast\nworst slack max 1.0\n", "fast")
    with pytest.raises(FlowError):
        flow.session_errors("corner fast\n[ERROR STA-0001] bad\n", "fast")
    with pytest.raises(FlowError):
        flow.session_errors("[INFO RCX-0443] 1 nets finished\n", "fast")


def test_failed_command_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.run(["false"], tmp_path / "false.log", None, tmp_path, 60)


def test_missing_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_missing_tools_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "openroad" in capsys.readouterr().err


def test_missing_kit_files_fail(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(FlowError):
        flow.session_files(tmp_path)


STAGE_LOG = """[INFO DRT-0198] Complete detail routing.
Elapsed time: 23:00.85[h:]min:sec. CPU time: user 2661.16 sys 2.36 (192%). Peak memory: 1160280KB.
"""


def test_stage_cpu_adds_user_and_system():
    assert flow.stage_cpu_s(STAGE_LOG) == pytest.approx(2663.52)
    assert flow.stage_cpu_s(STAGE_LOG.replace("user 2661.16 sys 2.36", "user 10.00 sys 5.00")) == pytest.approx(15.0)


@pytest.mark.parametrize("log", ["", STAGE_LOG + STAGE_LOG, STAGE_LOG.replace("user 2661.16", "user 26G1.16"),
                                 STAGE_LOG.replace(" sys 2.36", "")])
def test_stage_cpu_missing_or_garbled_fails(log):
    with pytest.raises(FlowError):
        flow.stage_cpu_s(log)


def test_environment_needs_the_allocator(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(flow.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(FlowError, match="jemalloc"):
        flow.environment()


def test_tools_get_the_allocator():
    env = flow.tool_environment("libjemalloc.so.2", NUM_CORES="2")
    assert env["LD_PRELOAD"] == "libjemalloc.so.2"
    assert env["OMP_WAIT_POLICY"] == "passive"
    assert env["NUM_CORES"] == "2"
