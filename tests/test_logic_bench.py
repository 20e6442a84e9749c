import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench import logic
from bench.logic_cases import (ControlError, code_distance, interpolator_code, select_moves_legal, signed_offset,
                               signed_trim, status_fields)
from bench.stimulus import pi_controls
from model.link import LinkParameters
from model.train import SimulationError, train

ROOT = Path(__file__).resolve().parents[1]


def stimulus_outputs(code):
    controls = pi_controls(code)
    sel = controls["pi_sel"][0] << 1 | controls["pi_sel"][1]
    therm = sum(bit << k for k, bit in enumerate(controls["therm"]))
    return sel, ~sel & 0x3, therm, ~therm & 0xFF


@pytest.mark.parametrize("code", range(32))
def test_code_from_decoder_outputs(code):
    assert interpolator_code(*stimulus_outputs(code)) == code


def test_known_codes():
    assert interpolator_code(0b01, 0b10, 0x7F, 0x80) == 9
    assert interpolator_code(0b10, 0b01, 0x01, 0xFE) == 31
    assert interpolator_code(0b00, 0b11, 0x00, 0xFF) == 0
    assert interpolator_code(0b01, 0b10, 0x00, 0xFF) == 16


@pytest.mark.parametrize("outputs", [
    (0b01, 0b01, 0x7F, 0x80),
    (0b01, 0b10, 0x7F, 0x81),
    (0b01, 0b10, 0x5F, 0xA0),
])
def test_garbled_outputs_fail(outputs):
    with pytest.raises(ControlError):
        interpolator_code(*outputs)


def test_select_moves_only_without_load():
    at_8 = {"pi_sel": 0b00, "pi_therm": 0xFF}
    at_8_flipped = {"pi_sel": 0b01, "pi_therm": 0xFF}
    at_7 = {"pi_sel": 0b00, "pi_therm": 0x7F}
    at_9 = {"pi_sel": 0b01, "pi_therm": 0x7F}
    assert select_moves_legal(at_8, at_8_flipped)
    assert select_moves_legal(at_8_flipped, at_8)
    assert not select_moves_legal(at_7, at_9)
    assert not select_moves_legal(at_9, at_7)


def test_field_conversions():
    assert signed_trim(0b100101) == -5 and signed_trim(0b000101) == 5
    assert signed_offset(0b11110) == -2 and signed_offset(0b01110) == 14
    assert code_distance(31, 0) == 1 and code_distance(0, 31) == -1 and code_distance(4, 20) == -16
    status = status_fields(0b1000_0010_0110)
    assert status == {"state": "run", "locked": 0, "cal_fail": 0b0001, "level_at_end": 0, "phase_fail": 0,
                      "timeout": 1}


def test_reset_test_passes(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures == {"reset_unknown_outputs": 0, "reset_illegal_controls": 0}


def test_reset_test_sees_missing_reset(tmp_path):
    image = tmp_path / "reset.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-Psernap_reset_tb.SKIP_RESET=1", "-o", str(image), *sources,
                    str(logic.RESET_BENCH)], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    unknown = int(output.split("reset_unknown_outputs = ")[1].split()[0])
    assert unknown > 100


def test_cases_cover_the_rows():
    names = [case["name"] for case in logic.cases()]
    assert len(names) == len(set(names))
    assert sum(name.startswith("acquire_p200") for name in names) == 16
    assert sum(name.startswith("acquire_m200") for name in names) == 16
    for name in ("bring_up_calibration", "unreachable_calibration", "level_at_end", "pi_code_walk",
                 "train_open_eye", "train_limit_eye", "train_limit_eye_long_tail", "idle_held_above",
                 "idle_held_below", "wake_open_eye"):
        assert name in names


def test_idle_cases_hold_each_polarity_for_10_us():
    table = {case["name"]: case for case in logic.cases()}
    held = {tuple(table[name]["idles"][0][2]) for name in ("idle_held_above", "idle_held_below")}
    assert held == {(1, 1), (1, 0)}
    for name in ("idle_held_above", "idle_held_below", "wake_open_eye"):
        assert all(words == 1250 for words, _, _ in table[name]["idles"]), "10 us is 1250 words"
    assert sorted(error for _, error, _ in table["wake_open_eye"]["idles"]) == [-12.5, 12.5]


@pytest.mark.parametrize("eye", [logic.LIMIT_EYE, logic.LONG_TAIL_EYE])
def test_limit_eyes_are_at_the_limit(eye):
    eye = LinkParameters.synthetic(**eye).eye()
    assert 55 <= eye["height"] <= 65
    assert 0.44 <= eye["width_ui"] <= 0.47


def test_bench_fails_without_simulator(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "bench.logic", "--folder", str(tmp_path / "run"), "--only",
                             "level_at_end"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_strict_bench_fails_on_a_missed_case(tmp_path, monkeypatch, capsys):
    # the level of a 300 mV eye never reaches code 127, so this case must miss
    missed = {"name": "level_not_at_end", "scenario": "level_end", "ppm": 0.0, "start_phase_ui": 0.3, "seed": 5,
              "eye": logic.OPEN_EYE}
    monkeypatch.setattr(logic, "cases", lambda: [missed])
    assert logic.main(["--folder", str(tmp_path), "--jobs", "1"]) == 0
    assert "failures = 1" in capsys.readouterr().out
    assert logic.main(["--folder", str(tmp_path / "strict"), "--jobs", "1", "--strict"]) == 1
    assert "case level_not_at_end: FAIL" in capsys.readouterr().out


def test_listed_miss_is_reported_but_not_a_failure(tmp_path, monkeypatch, capsys):
    missed = {"name": "level_not_at_end", "scenario": "level_end", "ppm": 0.0, "start_phase_ui": 0.3, "seed": 5,
              "eye": logic.OPEN_EYE}
    listing = {"reason": "a 300 mV eye keeps the level inside",
               "checks": ("level pinned at its end code", "level_at_end flagged")}
    listed = dict(missed, name="level_not_at_end_listed", listed=listing)
    monkeypatch.setattr(logic, "cases", lambda: [listed, missed])
    assert logic.main(["--folder", str(tmp_path), "--jobs", "2", "--strict"]) == 1
    out = capsys.readouterr().out
    assert "failures = 1" in out and "listed_misses = 1" in out
    assert "case level_not_at_end_listed: listed miss, a 300 mV eye keeps the level inside" in out
    assert "    missed as listed: level_at_end flagged" in out
    assert "case level_not_at_end: FAIL" in out
    assert "    missed: level_at_end flagged" in out


def result_of(*checks):
    items = [{"check": name, "ok": ok, "detail": ""} for name, ok in checks]
    return {"passed": all(ok for _, ok in checks), "checks": items, "figures": {}, "words": 1}


def listed_case(*names):
    return {"name": "case", "listed": {"reason": "known", "checks": names}}


def test_listed_case_missing_exactly_its_named_checks_is_a_listed_miss():
    result = result_of(("locked", True), ("centre", False), ("errors", False))
    for names in (("centre", "errors"), ("errors", "centre")):
        outcome, missed, met = logic.verdict(listed_case(*names), result)
        assert outcome == "listed miss, known"
        assert [(item["check"], expected) for item, expected in missed] == [("centre", True), ("errors", True)]
        assert met == []


def test_listed_case_missing_another_check_fails():
    case = listed_case("centre")
    for result in (result_of(("centre", False), ("errors", False)), result_of(("errors", False), ("centre", False))):
        outcome, missed, _ = logic.verdict(case, result)
        assert outcome.startswith("FAIL")
        assert ("errors", False) in [(item["check"], expected) for item, expected in missed]


def test_listed_case_meeting_a_named_check_fails():
    outcome, _, met = logic.verdict(listed_case("centre", "errors"), result_of(("centre", False), ("errors", True)))
    assert outcome.startswith("FAIL") and met == ["errors"]
    outcome, _, met = logic.verdict(listed_case("centre", "no such check"), result_of(("centre", False)))
    assert outcome.startswith("FAIL") and met == ["no such check"]


def test_listed_case_that_passes_fails():
    outcome, missed, met = logic.verdict(listed_case("centre"), result_of(("centre", True)))
    assert outcome == "FAIL, listed but passes" and missed == [] and met == ["centre"]


def test_unlisted_case_verdicts():
    assert logic.verdict({"name": "case"}, result_of(("centre", True)))[0] == "pass"
    assert logic.verdict({"name": "case"}, result_of(("centre", True), ("errors", False)))[0] == "FAIL"
    with pytest.raises(KeyError):
        logic.verdict({"name": "case", "listed": {"reason": "known"}}, result_of(("centre", False)))


def test_listed_cases_name_checks_of_their_own_scenario():
    table = {case["name"]: case for case in logic.cases()}
    listed = {name: case["listed"] for name, case in table.items() if case.get("listed")}
    assert sorted(listed) == ["train_narrow_lobe", "train_narrow_lobe_m200", "train_narrow_lobe_p200",
                              "wake_narrow_lobe"]
    for name, listing in listed.items():
        assert listing["reason"] and listing["checks"], name
        if table[name]["scenario"] == "acquire":
            assert listing["checks"] == ("sampling point within 0.1 UI of the eye centre",), name
        else:
            assert all(check.startswith("idle ") for check in listing["checks"]), name


def test_narrow_lobe_and_band_limited_cases_run_each_offset():
    table = {case["name"]: case for case in logic.cases()}
    for eye in ("narrow_lobe", "band_limited"):
        names = {f"train_{eye}", f"train_{eye}_p200", f"train_{eye}_m200", f"wake_{eye}"}
        assert names <= set(table)
        assert sorted(table[name]["ppm"] for name in names) == [-200.0, 0.0, 200.0, 200.0]
        assert not any(table[name].get("listed") for name in names if eye == "band_limited")


def test_narrow_and_band_limited_eyes_have_the_corner_and_front_end_slopes():
    narrow = LinkParameters.synthetic(**logic.NARROW_EYE)
    band_limited = LinkParameters.synthetic(**logic.BAND_LIMITED_EYE)
    assert 0.0 <= narrow.balance_slope_mv_ui() <= 20.0
    assert 60.0 <= band_limited.balance_slope_mv_ui() <= 150.0
    assert LinkParameters.synthetic(**logic.OPEN_EYE).balance_slope_mv_ui() > 300.0


def test_bench_level_case(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bench.logic", "--folder", str(tmp_path), "--only",
                             "level_at_end"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert lines == {"failures": "0", "cases": "2", "listed_misses": "0", "unreachable_calibration_flagged": "0",
                     "reset_unknown_outputs": "0"}
    assert "case level_at_end: pass" in result.stdout


def test_train_returns_codes(tmp_path):
    parameters = LinkParameters.synthetic(**logic.OPEN_EYE)
    result = train(parameters, tmp_path, ppm=200.0, start_phase_ui=0.3, seed=3, words=6500, settle_words=64)
    assert result["state"] in ("acquire", "train")
    assert result["cal_fail"] == 0 and result["timeout"] == 0
    assert all(abs(trim) <= 1 for trim in result["trims"].values())
    assert 65 <= result["level"] <= 85, "300 mV main cursor at 4 mV a code"
    assert [entry["state"] for entry in result["trace"][:12]].count("settle") > 0
    assert result["words"] >= 6500
    assert -0.5 <= result["phase_error_ui"] <= 0.5


def test_train_fails_without_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        train(LinkParameters.synthetic(), tmp_path / "run", words=10, settle_words=64)
