from pathlib import Path

import pytest

from bench import stimulus
from model import prbs, wake

ROOT = Path(__file__).resolve().parents[1]
PATTERN = prbs.prbs7(prbs.PERIOD)


def checker_state(offset, word):
    """State of a checker locked on a stream whose bit j is pattern bit j + offset, after word."""
    state = 0
    for bit in range(7):
        state |= PATTERN[(16 * word + 15 - bit + offset) % prbs.PERIOD] << bit
    return state


def records(first, count, offset, synced_from=None, errors=None):
    rows = []
    for word in range(first, first + count):
        synced = synced_from is None or word >= synced_from
        rows.append({"word": word, "synced": int(synced), "state": checker_state(offset, word) if synced else 0x55,
                     "errors": (errors or {}).get(word, 0)})
    return rows


def cycle(after_offset=5, synced_from=13, errors=None, rise=2000):
    return {"before": records(100, 16, 5), "rise": rise,
            "after": records(rise, 64, after_offset, synced_from=rise + synced_from, errors=errors)}


def test_pattern_positions_of_the_generator():
    assert wake.pattern_position(0x7E) == 0, "from all ones the first bit is a zero"
    assert sorted(wake.pattern_position(state) for state in range(1, 128)) == list(range(127))
    assert wake.alignment(checker_state(0, 0), 0) == 15
    assert all(wake.alignment(checker_state(9, word), word) == 24 for word in range(300))


@pytest.mark.parametrize("state", [0, 128, -1, "7e", None])
def test_impossible_checker_states_fail(state):
    with pytest.raises(wake.WakeError):
        wake.pattern_position(state)


def test_wake_words_known_answer():
    result = wake.evaluate(cycle())
    assert result["wake_words"] == 13
    assert not result["slipped"] and result["new_errors"] == 0 and result["observed_words"] == 64
    assert result["clean_start"]


def test_errors_counted_before_idle_mark_the_start():
    counting = cycle()
    for index, record in enumerate(counting["before"]):
        record["errors"] = 100 + 7 * index
    for record in counting["after"]:
        record["errors"] = 205
    result = wake.evaluate(counting)
    assert not result["clean_start"] and result["wake_words"] == 13


def test_a_slipped_bit_is_caught():
    for shift in (1, -1):
        result = wake.evaluate(cycle(after_offset=5 + shift))
        assert result["slipped"] and result["wake_words"] is None
        assert result["slips_bits"] == [shift]
    assert wake.evaluate(cycle(after_offset=5 + 16))["slips_bits"] == [16], "a whole word slipped"


def test_errors_after_sync_move_the_wake_past_them():
    rise = 2000
    errors = {word: 3 for word in range(rise + 20, rise + 64)}
    result = wake.evaluate(cycle(errors=errors))
    assert result["wake_words"] == 21 and result["new_errors"] == 3
    late = {word: 1 for word in range(rise + 63, rise + 64)}
    assert wake.evaluate(cycle(errors=late))["wake_words"] is None


def test_garbled_records_fail():
    broken = cycle()
    del broken["after"][3]["state"]
    with pytest.raises(wake.WakeError):
        wake.evaluate(broken)
    gap = cycle()
    del gap["after"][10]
    with pytest.raises(wake.WakeError):
        wake.evaluate(gap)
    with pytest.raises(wake.WakeError):
        wake.evaluate(cycle(rise=2000) | {"rise": 1999})
    unsynced = cycle()
    unsynced["before"][4]["synced"] = 0
    with pytest.raises(wake.WakeError):
        wake.evaluate(unsynced)
    moved = cycle()
    moved["before"][-1]["state"] = checker_state(6, moved["before"][-1]["word"])
    with pytest.raises(wake.WakeError):
        wake.evaluate(moved)
    for empty in ({}, {"before": [], "after": [], "rise": 0}):
        with pytest.raises(wake.WakeError):
            wake.evaluate(empty)


def test_held_error_in_ppm():
    assert wake.held_error_ppm(-3355.4432, 200.0) == pytest.approx(0.0, abs=1e-6)
    assert wake.held_error_ppm(-3565.0, 200.0) == pytest.approx(12.49, abs=0.01)
    assert wake.held_error_ppm(3565.0, -200.0) == pytest.approx(-12.49, abs=0.01)
    assert wake.PPM_PER_LSB == pytest.approx(0.0596, abs=1e-4)


def row(words, slipped=False, clean=True):
    return {"wake_words": words, "slipped": slipped, "observed_words": 256, "clean_start": clean}


def test_worst_wake_in_either_order():
    assert wake.worst([row(13), row(20)]) == 20
    assert wake.worst([row(20), row(13)]) == 20
    assert wake.worst([row(13), row(None)]) == 256
    assert wake.worst([row(13, slipped=True), row(14)]) == 256
    assert wake.worst([row(14), row(13, clean=False)]) == 256
    with pytest.raises(wake.WakeError):
        wake.worst([])


def test_plan_covers_both_signs_and_spreads_the_idle():
    plan = wake.idle_plan()
    assert len(plan) == 16
    assert sorted({words for words, _, _ in plan}) == sorted(wake.IDLE_WORDS)
    assert max(words for words, _, _ in plan) == 1250, "10 us of 8 ns words"
    assert sorted({error for _, error, _ in plan}) == [-12.5, 12.5]


def test_summary_needs_the_held_frequency():
    good = dict(cycle(), idle_words=1250, applied_error_ppm=12.5, held_lsb=-3355, phase_at_fall=0.1,
                phase_at_rise=0.35)
    rows = wake.summarise([good], 200.0)
    assert rows[0]["wake_words"] == 13 and rows[0]["drift_ui"] == pytest.approx(0.25)
    del good["held_lsb"]
    with pytest.raises(KeyError):
        wake.summarise([good], 200.0)


def test_clock_deck_can_be_cut_to_one_toggle():
    text = (ROOT / "bench" / "clock_gate.sp").read_text()
    for old, new in wake.clock_start_only(text):
        assert text.count(old) == 1
        text = text.replace(old, new)
    assert "wake_clock_ns" in text and "tran 2p 26n" in text
    assert wake.ONE_TOGGLE in text and "27.0625n" not in text
    assert text.count("\ntran ") == 1


def test_clock_deck_without_enable_source_fails():
    with pytest.raises(ValueError):
        wake.clock_start_only("* clock_gate\ntran 2p 77n 0 20p\nlinearize\n.end\n")


def test_missing_deck_figure_fails(monkeypatch):
    monkeypatch.setattr(stimulus, "run_deck", lambda setup, name, deck, substitutions=(): {"pd_settle_ns": 2.0})
    with pytest.raises(stimulus.LaneError):
        wake.delays({})
