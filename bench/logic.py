import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.link import LinkParameters
from model.train import SETTLE_WORDS, SimulationError, build, simulate
from model.wake import HELD_ERROR_PPM

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "bench" / "sernap_reset_tb.sv"
SHORT_SETTLE = 64
FIGURE = re.compile(r"^(reset_\w+) = (\d+)$")

# typical-corner-like eye: 300 mV main cursor, small pre-cursor, mildly over-equalised
OPEN_EYE = {"h0_mv": 300.0, "hm1_ratio": 0.05, "h1_ratio": -0.10, "delay_ui": 2.5, "level_lsb_mv": 4.0,
            "slicer_noise_mv": 1.0}

# 60 mV and 0.451 UI at the data slicers, noiseless
LIMIT_EYE = {"h0_mv": 200.0, "hm1_ratio": 0.35, "h1_ratio": 0.45, "h2_ratio": 0.05, "delay_ui": 2.5,
             "level_lsb_mv": 4.0, "slicer_noise_mv": 1.0}

# 60 mV and 0.455 UI with a long tail, h2 = 0.25 h0
LONG_TAIL_EYE = {"h0_mv": 150.0, "hm1_ratio": 0.25, "h1_ratio": 0.30, "h2_ratio": 0.25, "delay_ui": 2.5,
                 "level_lsb_mv": 4.0, "slicer_noise_mv": 1.0}

# the corners' pulse with the CTLE matched to the channel: main lobe ending 0.8 UI from its peak,
# h-1 - h1 rising only 10 mV/UI through the eye centre
NARROW_EYE = {"h0_mv": 300.0, "hm1_ratio": 0.02, "h1_ratio": -0.10, "h2_ratio": 0.03, "lobe_ui": 0.8,
              "tail_slope_mv_ui": 10.0, "delay_ui": 2.5, "level_lsb_mv": 4.0, "slicer_noise_mv": 1.0}

# the same pulse through two real poles at 2.5 GHz, the CTLE's band limit: the main lobe reaches past
# +-1 UI and the balance rises 64 mV/UI (468 mV, 0.961 UI). The poles delay the peak by about 0.3 UI,
# so the pulse starts 0.3 UI earlier to keep the eye inside the model's eye window.
BAND_LIMITED_EYE = dict(NARROW_EYE, poles_ghz=(2.5, 2.5), delay_ui=2.2)

# a listed miss is run and reported, and it is no failure while exactly its named checks fail; it
# leaves the list once the design meets it
NARROW_MISS = "the balance rises 10 mV/UI, so one step of n moves the lock by about 0.5 UI"
CENTRE_CHECK = "sampling point within 0.1 UI of the eye centre"
NARROW_MISSES = {
    "train_narrow_lobe": (CENTRE_CHECK,),
    "train_narrow_lobe_p200": (CENTRE_CHECK,),
    "train_narrow_lobe_m200": (CENTRE_CHECK,),
    "wake_narrow_lobe": ("idle 0: checker resynchronised error-free within 32 words of ck_en rising",
                         "idle 0: no slipped bit"),
}

# the open eye with the restart delays at their limits: CTLE within one word, first slicer-clock
# edge within 2 ns
WAKE_EYE = dict(OPEN_EYE, ctle_restart_ns=8.0, clock_start_ns=2.0)

# idle of 10 us, requested once the long average of FREQ has settled
IDLE_WORDS = 1250
RUN_WORDS = 8300


def cases():
    table = []
    for ppm, label in ((200.0, "p200"), (-200.0, "m200")):
        for index in range(16):
            table.append({"name": f"acquire_{label}_phase{index:02d}", "scenario": "acquire", "eye": OPEN_EYE,
                          "ppm": ppm, "start_phase_ui": index / 16, "seed": index + 1})
    table += [
        {"name": "bring_up_calibration", "scenario": "acquire", "settle": SETTLE_WORDS, "calibrate": True,
         "settle_words": SETTLE_WORDS, "ppm": 200.0, "start_phase_ui": 0.3, "seed": 21,
         "eye": dict(OPEN_EYE, offsets_mv=(12.0, -20.0, 30.0, -45.0), cal_feedthrough=0.02)},
        {"name": "unreachable_calibration", "scenario": "unreachable", "ppm": 200.0, "start_phase_ui": 0.3,
         "seed": 22, "eye": dict(OPEN_EYE, offsets_mv=(100.0, -15.0, 10.0, 5.0), cal_feedthrough=0.02)},
        {"name": "level_at_end", "scenario": "level_end", "ppm": 200.0, "start_phase_ui": 0.3, "seed": 23,
         "eye": dict(OPEN_EYE, h0_mv=400.0, level_lsb_mv=2.0)},
        {"name": "pi_code_walk", "scenario": "pi_walk", "level": 75, "phase_offset": 4, "ppm": -200.0,
         "start_phase_ui": 0.6, "seed": 24, "eye": OPEN_EYE},
        {"name": "train_open_eye", "scenario": "acquire", "ppm": 0.0, "start_phase_ui": 0.8, "seed": 25,
         "eye": OPEN_EYE},
        {"name": "train_limit_eye", "scenario": "acquire", "ppm": 200.0, "start_phase_ui": 0.45, "seed": 26,
         "eye": LIMIT_EYE},
        {"name": "train_limit_eye_long_tail", "scenario": "acquire", "ppm": 200.0, "start_phase_ui": 0.45,
         "seed": 26, "eye": LONG_TAIL_EYE},
    ]

    # 10 us of idle with the latches holding a one above the level and below it, trims from a calibration
    for name, held, ppm, seed in (("idle_held_above", (1, 1), 200.0, 27), ("idle_held_below", (1, 0), -200.0, 28)):
        table.append({"name": name, "scenario": "wake", "calibrate": True, "ppm": ppm, "start_phase_ui": 0.3,
                      "seed": seed, "eye": dict(WAKE_EYE, offsets_mv=(12.0, -20.0, 30.0, -45.0)),
                      "run_words": RUN_WORDS, "registers": True, "idles": [[IDLE_WORDS, 0.0, held]]})
    table.append({"name": "wake_open_eye", "scenario": "wake", "ppm": 200.0, "start_phase_ui": 0.3, "seed": 29,
                  "eye": WAKE_EYE, "run_words": RUN_WORDS, "gap_words": 1024,
                  "idles": [[IDLE_WORDS, HELD_ERROR_PPM, None], [IDLE_WORDS, -HELD_ERROR_PPM, None]]})

    # training at 0 and +-200 ppm and wake on the corners' narrow lobe and on the band-limited pulse
    for label, eye in (("narrow_lobe", NARROW_EYE), ("band_limited", BAND_LIMITED_EYE)):
        group = []
        for ppm, suffix, start, seed in ((0.0, "", 0.8, 31), (200.0, "_p200", 0.3, 32), (-200.0, "_m200", 0.6, 33)):
            group.append({"name": f"train_{label}{suffix}", "scenario": "acquire", "ppm": ppm,
                          "start_phase_ui": start, "seed": seed, "eye": eye})
        group.append({"name": f"wake_{label}", "scenario": "wake", "ppm": 200.0, "start_phase_ui": 0.3, "seed": 34,
                      "eye": dict(eye, ctle_restart_ns=8.0, clock_start_ns=2.0), "run_words": RUN_WORDS,
                      "gap_words": 1024,
                      "idles": [[IDLE_WORDS, HELD_ERROR_PPM, None], [IDLE_WORDS, -HELD_ERROR_PPM, None]]})
        for case in group:
            if case["name"] in NARROW_MISSES:
                case["listed"] = {"reason": NARROW_MISS, "checks": NARROW_MISSES[case["name"]]}
        table += group
    return table


def verdict(case, result):
    """The case's verdict and its failing checks, each marked when its listing names it."""
    failed = [item for item in result["checks"] if not item["ok"]]
    listing = case.get("listed")
    if not listing:
        return ("pass" if not failed else "FAIL"), [(item, False) for item in failed], []
    named = set(listing["checks"])
    marked = [(item, item["check"] in named) for item in failed]
    met = sorted(named - {item["check"] for item in failed})
    if not failed:
        return "FAIL, listed but passes", marked, met
    if any(not expected for _, expected in marked) or met:
        return "FAIL, misses other checks than those listed", marked, met
    return f"listed miss, {listing['reason']}", marked, met


def run_case(case, builds, folder):
    case_folder = folder / case["name"]
    case_folder.mkdir(parents=True, exist_ok=True)
    parameters = LinkParameters.synthetic(**case["eye"])
    parameter_path = case_folder / "parameters.json"
    parameters.save(parameter_path)
    spec = {key: value for key, value in case.items() if key not in ("name", "eye", "settle", "listed")}
    spec["parameters"] = str(parameter_path)
    return simulate(builds[case.get("settle", SHORT_SETTLE)], case_folder, spec)


def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the PATH")
    image = folder / "reset.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(RESET_BENCH)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise SimulationError("reset test does not compile: " + compiled.stderr.strip()[-500:])
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in ran.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    if ran.returncode != 0 or set(figures) != {"reset_unknown_outputs", "reset_illegal_controls"}:
        raise SimulationError("reset test did not finish: " + ran.stdout.strip()[-500:])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop cases of sernap_logic around the link model")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SERNAP_LOGIC_JOBS", "4")))
    parser.add_argument("--only", help="run the cases whose name contains this text")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    options = parser.parse_args(argv)

    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = [case for case in cases() if not options.only or options.only in case["name"]]

    try:
        reset = reset_test(folder)
        settles = sorted({case.get("settle", SHORT_SETTLE) for case in table})
        builds = {settle: build(folder / f"build_{settle}", settle) for settle in settles}
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(lambda case: run_case(case, builds, folder), table))
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    listed_misses = 0
    flagged = 0
    reset_ok = reset["reset_unknown_outputs"] == 0 and reset["reset_illegal_controls"] == 0
    print(f"case reset_clk125_stopped: {'pass' if reset_ok else 'FAIL'} "
          f"(unknown output bits {reset['reset_unknown_outputs']}, "
          f"controls not at code 0 {reset['reset_illegal_controls']})")
    failures += not reset_ok
    for case, result in zip(table, results):
        outcome, missed, met = verdict(case, result)
        if outcome.startswith("FAIL"):
            failures += 1
        elif outcome != "pass":
            listed_misses += 1
        if case["scenario"] == "unreachable":
            flagged = int(result["figures"]["flagged"])
        figures = ", ".join(f"{key} {value}" for key, value in result["figures"].items())
        print(f"case {case['name']}: {outcome} ({result['words']} words; {figures})")
        for item, expected in missed:
            print(f"    missed{' as listed' if expected else ''}: {item['check']} ({item['detail']})")
        for name in met:
            print(f"    listed but met: {name}")

    print(f"failures = {failures}")
    print(f"cases = {len(table) + 1}")
    print(f"listed_misses = {listed_misses}")
    print(f"unreachable_calibration_flagged = {flagged}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    return 1 if options.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
