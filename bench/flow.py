import argparse
import ctypes.util
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sernap_logic"
PLATFORM = "sky130hd"
WORD_CLOCK = "clk125"
STAGES = ("logs", "objects", "reports", "results")
TOOLS = ("make", "yosys", "openroad")
ALLOCATOR = "jemalloc"
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Antenna cell", "Decap cell", "Endcap cell")

# liberty and rc rules for each timing session: slow with max rc, fast with min rc
SESSIONS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def worst(values, what):
    values = list(values)
    if not values:
        raise FlowError(f"no {what} found")
    return min(values)


def worst_slack(report, check):
    """Least of the report_worst_slack lines for check 'max' (setup) or 'min' (hold)."""
    if check not in ("max", "min"):
        raise ValueError(check)
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", report, re.MULTILINE)
    return worst((number(text, f"worst slack {check}") for text in found), f"worst slack {check} line")


DERATE_AXES = (("-early", "-late"), ("-cell_delay", "-net_delay"), ("-clock", "-data"), ("-rise", "-fall"))


def derate_pct(sdc):
    """Least on-chip-variation derate, in percent, that the timer applies to any delay, early or late.

    Reads the set_timing_derate lines of a write_sdc; a flag left out covers both of its kind, a later line
    overrides an earlier one, and a delay that no line covers fails."""
    applied = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        if "-cell_check" in flags and not flags & {"-cell_delay", "-net_delay"}:
            continue
        if not flags & {"-early", "-late"}:
            raise FlowError(f"derate line without -early or -late: {line.strip()}")
        value = number(words[-1], "derate")
        if not 0.5 < value < 1.5:
            raise FlowError(f"derate {value} out of range: {line.strip()}")
        keys = [()]
        for axis in DERATE_AXES:
            chosen = [flag for flag in axis if flag in flags] or list(axis)
            keys = [key + (flag,) for key in keys for flag in chosen]
        for key in keys:
            applied[key] = 1.0 - value if key[0] == "-early" else value - 1.0
    every = [()]
    for axis in DERATE_AXES:
        every = [key + (flag,) for key in every for flag in axis]
    missing = [key for key in every if key not in applied]
    if missing:
        raise FlowError(f"no derate on {' '.join(missing[0])} delays")
    return 100.0 * worst(applied.values(), "derate")


def clock_period(sdc, name):
    periods = []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "create_clock":
            continue
        if "-name" in words and words.index("-name") + 1 < len(words) and words[words.index("-name") + 1] == name:
            if "-period" not in words or words.index("-period") + 1 >= len(words):
                raise FlowError(f"create_clock of {name} without a period")
            periods.append(number(words[words.index("-period") + 1], f"period of {name}"))
    if len(periods) != 1:
        raise FlowError(f"{len(periods)} create_clock lines for {name}")
    return periods[0]


def total_power_mw(report):
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", report,
                       re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} total lines in the power report")
    internal, switching, leakage, total = (number(text, "power") for text in found[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-9:
        raise FlowError("power report total is not the sum of its parts")
    return 1e3 * total


def design_area(report):
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", report, re.MULTILINE)
    if not found:
        raise FlowError("no design area line")
    area, utilization = found[-1]
    return number(area, "design area"), number(utilization, "utilization")


def cell_usage(report):
    """Counts of the last cell type report in a flow log, by category."""
    start = report.rfind("Cell type report:")
    if start < 0:
        raise FlowError("no cell type report")
    counts = {}
    for line in report[start:].splitlines()[1:]:
        match = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("cell type report has no total")
    return counts


def route_violations(metrics, log):
    """Detailed-route violations left after the last routing pass, the worse of the step's metric and its log."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not json: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"route metrics have no {key}")
    metric = data[key]
    if isinstance(metric, bool) or not isinstance(metric, int) or metric < 0:
        raise FlowError(f"{key} is {metric!r}")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("route log has no violation count")
    return max(metric, int(counts[-1]))


def antenna_violations(metrics):
    data = json.loads(metrics)
    key = "detailedroute__antenna__violating__nets"
    if key not in data or isinstance(data[key], bool) or not isinstance(data[key], int):
        raise FlowError(f"route metrics have no {key}")
    return data[key]


def stage_cpu_s(log):
    """User and system CPU seconds of one flow stage, from the time line that ends its log."""
    found = re.findall(rf"^Elapsed time: \S+ CPU time: user ({NUMBER}) sys ({NUMBER}) ", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} time lines in a stage log")
    user, system = found[0]
    return number(user, "user time") + number(system, "system time")


def logic_cells(counts):
    return counts["Total"] - sum(counts.get(name, 0) for name in PHYSICAL_ONLY)


def environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on the PATH: {', '.join(missing)}")
    allocator = ctypes.util.find_library(ALLOCATOR)
    if not allocator:
        raise FlowError(f"lib{ALLOCATOR} is not installed (Debian package libjemalloc2)")
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value or not Path(value).is_dir():
            raise FlowError(f"{name} does not name a folder")
        paths[name] = Path(value)
    if not (paths["FLOW_HOME"] / "Makefile").is_file():
        raise FlowError("FLOW_HOME has no Makefile")
    return paths, allocator


def tool_environment(allocator, **extra):
    # the router spends much of its time in malloc and free, and jemalloc took a quarter off
    # pin access, while idle OpenMP threads sleep instead of spinning on a core
    return dict(os.environ, LD_PRELOAD=allocator, OMP_WAIT_POLICY="passive", **extra)


def session_files(pdk_root):
    files = {}
    for corner, (liberty, rc) in SESSIONS.items():
        liberty_path = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty
        rules_path = pdk_root / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"
        for path in (liberty_path, rules_path):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        files[corner] = (liberty_path, rules_path)
    return files


def run(command, log, env, cwd, timeout_s):
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                  timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish in {timeout_s} s, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{' '.join(str(part) for part in command[:2])} exited {done.returncode}, see {log}\n{tail}")
    return text


def flow(work, paths, allocator, cores, timeout_s):
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = tool_environment(allocator, NUM_CORES=str(cores), TMPDIR="/tmp", WORK_HOME=str(work))
    final_log = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"

    # stop at the final report, before the gds is streamed
    command = ["make", "-f", str(paths["FLOW_HOME"] / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", str(final_log)]
    run(command, work / "flow.log", env, work, timeout_s)
    return work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb", final_log


def session_errors(text, corner):
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error:")]
    if errors:
        raise FlowError(f"timing at {corner}: {errors[0]}")
    if f"corner {corner}" not in text.splitlines():
        raise FlowError(f"timing at {corner} did not reach its reports")


def timing(work, odb, files, allocator, timeout_s):
    folder = work / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    reports = {}
    for corner, (liberty, rules) in files.items():
        log = folder / f"{corner}.rpt"

        # extraction output stays outside the project tree
        with tempfile.TemporaryDirectory(prefix="sernap_flow_") as scratch:
            env = tool_environment(allocator, SERNAP_CORNER=corner, SERNAP_OUT=str(folder), SERNAP_ODB=str(odb),
                                   SERNAP_LIBERTY=str(liberty), SERNAP_RCX=str(rules),
                                   SERNAP_SPEF=f"{scratch}/{corner}.spef", SERNAP_SDC=str(FLOW / "sernap_logic.sdc"))
            text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, env, work,
                       timeout_s)
        session_errors(text, corner)
        sdc = folder / f"{corner}.sdc"
        if not sdc.is_file():
            raise FlowError(f"timing at {corner} wrote no constraints")
        reports[corner] = (text, sdc.read_text())
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(description="sernap_logic through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / "run")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=5400, help="seconds for the flow")
    options = parser.parse_args(argv)
    work = options.work.resolve()

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        paths, allocator = environment()
        files = session_files(paths["PDK_ROOT"])
        odb, final_log = flow(work, paths, allocator, options.cores, options.timeout)
        flow_wall = time.monotonic() - start
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        flow_cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
        reports = timing(work, odb, files, allocator, 900)
        for spef in (work / "results").rglob("*.spef"):
            spef.unlink()

        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for path in (logs / "5_2_route.json", logs / "5_2_route.log"):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        stages = {path.stem: stage_cpu_s(path.read_text(errors="replace")) for path in sorted(logs.glob("*.log"))}
        metrics = (logs / "5_2_route.json").read_text()
        violations = route_violations(metrics, (logs / "5_2_route.log").read_text(errors="replace"))
        antennas = antenna_violations(metrics)
        cells = cell_usage(final_log.read_text(errors="replace"))
        area, utilization = design_area(reports["typical"][0])
        power = total_power_mw(reports["typical"][0])
        slack = {(corner, check): worst_slack(reports[corner][0], check)
                 for corner in ("slow", "fast") for check in ("max", "min")}
        derate = worst((derate_pct(reports[corner][1]) for corner in ("slow", "fast")), "derate")
        periods = {clock_period(reports[corner][1], WORD_CLOCK) for corner in ("slow", "fast")}
        if len(periods) != 1:
            raise FlowError(f"{WORD_CLOCK} period differs between sessions: {sorted(periods)}")
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    total_wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime

    print(f"flow: stock OpenROAD flow on {PLATFORM}, {options.cores} cores, work folder {work}")
    print("timing: routed odb, one corner a session, rc from the kit's calibre rules (slow max, fast min)")
    print("logic_power_mw comes from the flow: report_power of the routed logic at tt_025C_1v80, nominal rc, "
          "activity 0.1 of clk125 and duty 0.5 on every signal net (flow/timing.tcl)")
    for stage, seconds in stages.items():
        print(f"cpu of {stage}: {seconds:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slack['slow', 'max']:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow', 'min']:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast', 'max']:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast', 'min']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"word_clock_period_ns = {periods.pop():.4f}")
    print(f"logic_power_mw = {power:.4f}")
    print(f"antenna_violations = {antennas}")
    print(f"cells = {logic_cells(cells)}")
    print(f"flops = {cells.get('Sequential cell', 0)}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilization_pct = {utilization:.1f}")
    print(f"flow_wall_s = {flow_wall:.0f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"bench_wall_s = {total_wall:.0f}")
    print(f"bench_cpu_s = {total_cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
