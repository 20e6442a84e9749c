import pytest

from bench.plot_wake import first_synced, wake_cases


def record(idle_words=(1250, 156)):
    runs, rows = [], []
    for host in (200.0, -200.0):
        cycles = []
        for words in idle_words:
            after = [{"since": k, "phase_error": 0.01 * k, "sequencer": "wake", "synced": int(k >= 13)}
                     for k in range(40)]
            cycles.append({"woke": True, "idle_words": words, "applied_error_ppm": 12.5, "after": after})
            rows.append({"host_ppm": host, "idle_words": words, "applied_error_ppm": 12.5,
                         "slipped": host < 0 and words == 1250})
        runs.append({"host_ppm": host, "cycles": cycles})
    return {"rows": rows, "runs": runs}


def test_wake_cases_take_one_idle_length_with_its_slip():
    cases = wake_cases(record(), 1250)
    assert [case["host_ppm"] for case in cases] == [200.0, -200.0]
    assert [case["slipped"] for case in cases] == [False, True]
    assert first_synced(cases[0]) == 13
    assert cases[0]["phase_error"][20] == pytest.approx(0.2)


def test_first_synced_is_none_without_sync():
    assert first_synced({"since": [0, 1, 2], "synced": [0, 0, 0]}) is None


def test_wake_cases_reject_missing_and_garbled_records():
    with pytest.raises(ValueError):
        wake_cases(record(), 500)
    garbled = record()
    del garbled["runs"][0]["cycles"][0]["after"][0]["phase_error"]
    with pytest.raises(ValueError):
        wake_cases(garbled, 1250)
    doubled = record()
    doubled["rows"].append(dict(doubled["rows"][0]))
    with pytest.raises(ValueError):
        wake_cases(doubled, 1250)
