import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

UNITS = {
    "sernap_pi_decoder": ({}, ["decoder_follows_stimulus_table", "decoder_known_codes"]),
    "sernap_mm_detector": ({}, ["detector_votes_known_words", "detector_matches_reference",
                                                     "detector_blank_reaches_the_closing_vote"]),
    "sernap_cdr_loop": ({"SLOW_SHIFT": 10, "ESTIMATE_SHIFT": 4, "TRACK_SHIFT": 7}, ["loop_proportional_step", "loop_one_step_a_word", "loop_integrator_and_average",
                             "loop_centres_on_hold", "loop_estimate_sets_the_hold_drift", "loop_nudge_moves_one_code", "loop_forced_walk", "loop_boost_raises_the_proportional_step_by_half",
                             "loop_slow_average_and_recall"]),
    "sernap_level": ({}, ["level_lms_and_taps", "level_dither_is_common", "level_end_flag"]),
    "sernap_phase_train": ({"ESTIMATE_WORDS": 16, "SETTLE_WORDS": 40, "TRACK_WORDS": 32, "FINAL_SETTLE_WORDS": 40,
                            "FLUSH_WORDS": 2, "COUNT_WORDS": 4},
                           ["training_centres_the_contour", "training_rounds_the_contour",
                            "training_flags_a_shut_eye"]),
    "sernap_offset_cal": ({}, ["calibration_finds_trims", "calibration_centres_flat_count",
                              "calibration_flags_unreachable"]),
    "sernap_prbs_check": ({}, ["checker_syncs_and_counts", "checker_rejects_constant_data"]),
    "sernap_sequencer": ({"SETTLE_WORDS": 40, "CAL_TIMEOUT": 100, "SYNC_TIMEOUT": 50, "ACQUIRE_TIMEOUT": 300,
                          "FREQUENCY_WORDS": 50, "PAUSE_WORDS": 64, "RECOVER_WORDS": 100},
                         ["sequencer_steps_and_outputs", "sequencer_time_outs", "sequencer_idle_and_wake"]),
    "sernap_logic": ({"SETTLE_WORDS": 40}, ["registers_read_back"]),
}


def run_unit(top, parameters, tests, folder, sources=None):
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources or sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=top,
                 parameters=parameters, build_dir=folder / "sim", always=True, log_file=folder / "build.log")
    try:
        runner.test(test_module="tests.rtl.logic_units", hdl_toplevel=top, testcase=tests,
                    build_dir=folder / "sim", test_dir=folder, extra_env={"PYTHONPATH": str(ROOT)},
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except SystemExit:
        pass
    return get_results(folder / "results.xml")


def test_simulator_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the logic tests"


@pytest.mark.parametrize("top", UNITS)
def test_unit(top, tmp_path):
    parameters, tests = UNITS[top]
    total, failed = run_unit(top, parameters, tests, tmp_path)
    log = (tmp_path / "sim.log").read_text()
    assert total == len(tests), log[-3000:]
    assert failed == 0, log[-3000:]


def test_missing_source_fails(tmp_path):
    with pytest.raises((SystemExit, RuntimeError, OSError)):
        run_unit("sernap_level", {}, ["level_end_flag"], tmp_path, sources=[ROOT / "rtl" / "nonexistent.sv"])
