import json
import logging
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS = ROOT / "bench" / "sernap_logic_tb.sv"
TOP = "sernap_logic_tb"
SETTLE_WORDS = 15625
TOOLS = ("iverilog", "vvp")


class SimulationError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise SimulationError(f"no SystemVerilog sources in {RTL}")
    return files + [HARNESS]


def build(folder, settle_words=SETTLE_WORDS):
    """Compile the logic and its harness into folder/sim with Icarus."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the PATH")
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    image = {"build_dir": folder / "sim", "settle_words": int(settle_words)}
    log = folder / "build.log"
    try:
        runner(image, always=True, log=log)
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise SimulationError(f"Icarus build failed, see {log}") from error
    return image


def runner(image, always=False, log=None):
    # the cocotb runner tests only what it has built, so every case calls build again without
    # sources, which finds nothing outdated and leaves the shared image alone
    from cocotb_tools.runner import get_runner

    icarus = get_runner("icarus")
    logging.getLogger("Icarus").setLevel(logging.INFO if always else logging.ERROR)
    icarus.build(
        sources=sources() if always else [],
        hdl_toplevel=TOP,
        parameters={"SETTLE_WORDS": image["settle_words"]},
        build_dir=image["build_dir"],
        always=always,
        log_file=log,
    )
    return icarus


def simulate(image, folder, spec):
    """Run one case of bench.logic_cases in folder and return what the case wrote."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    spec = dict(spec, result=str(result_path))
    case_path = folder / "case.json"
    case_path.write_text(json.dumps(spec) + "\n")
    environment = {"SERNAP_LOGIC_CASE": str(case_path),
                   "PYTHONPATH": os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))}
    log = folder / "sim.log"
    try:
        results = runner(image, log=folder / "check.log").test(
            test_module="bench.logic_cases",
            hdl_toplevel=TOP,
            hdl_toplevel_lang="verilog",
            test_dir=folder,
            extra_env=environment,
            results_xml=str(folder / "results.xml"),
            log_file=log,
        )
        total, failed = get_results(results)
    except (subprocess.CalledProcessError, SystemExit, RuntimeError, ValueError) as error:
        raise SimulationError(f"simulation of {folder.name} did not run, see {log}") from error
    if total != 1 or failed != 0 or not result_path.exists():
        raise SimulationError(f"simulation of {folder.name} failed, see {log}")
    return json.loads(result_path.read_text())


def train(parameters, folder, ppm=200.0, start_phase_ui=0.3, seed=1, words=None, settle_words=SETTLE_WORDS):
    """Bring the logic up around a Link and return the codes it trained.

    With words left out, the run stops 1024 words after the sequencer reaches run.
    phase_error_ui is the model's sampling point less its eye centre, averaged over the last
    512 words, because the code dithers by a step and saw-tooths with the frequency offset.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "parameters.json"
    parameters.save(parameter_path)
    image = build(folder, settle_words)
    spec = {"scenario": "train", "parameters": str(parameter_path), "ppm": float(ppm),
            "start_phase_ui": float(start_phase_ui), "seed": int(seed), "words": words, "trace": True}
    outcome = simulate(image, folder / "run", spec)
    if outcome["violations"]:
        raise SimulationError("illegal interpolator controls: " + "; ".join(outcome["violations"][:3]))
    values = outcome["values"]
    status = values["status"]
    last = [entry["phase_error"] for entry in outcome["trace"][-512:]]
    return {
        "pi_code": values["pi_code"],
        "level": values["level"],
        "level_e": outcome["level_e"],
        "level_o": outcome["level_o"],
        "phase_offset": values["phase_offset"],
        "margin": values["margin"],
        "trims": values["trims"],
        "freq": values["freq"],
        "errors": values["errors"],
        "checked_words": values["words"],
        "locked": status["locked"],
        "cal_fail": status["cal_fail"],
        "level_at_end": status["level_at_end"],
        "phase_fail": status["phase_fail"],
        "timeout": status["timeout"],
        "state": status["state"],
        "words": outcome["words"],
        "phase_error_ui": sum(last) / len(last) if last else None,
        "trace": [{key: entry[key] for key in ("pi_code", "level", "n", "state")} for entry in outcome["trace"]],
    }
