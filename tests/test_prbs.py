import pytest

from model.prbs import PERIOD, prbs7


def test_first_bits_from_all_ones():
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_recurrence_and_period():
    bits = prbs7(3 * PERIOD)
    assert all(bits[k] == bits[k - 7] ^ bits[k - 6] for k in range(7, len(bits)))
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD]
    assert sum(bits[:PERIOD]) == 64


def test_longest_runs():
    text = "".join(map(str, prbs7(PERIOD) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_state_selects_phase():
    reference = prbs7(2 * PERIOD)
    shifted = prbs7(PERIOD, state=0x01)
    assert shifted != reference[:PERIOD]
    assert any(reference[k:k + PERIOD] == shifted for k in range(PERIOD))


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_bad_state_raises(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)
