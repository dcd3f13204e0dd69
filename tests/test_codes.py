import pytest

from welsor.codes import dac_lines, dac_value


def test_carry_moves_two_cells():
    before = dac_lines(15)
    after = dac_lines(16)
    assert before[:2] == [False, True] and sum(before[2:]) == 7
    assert after[:2] == [False, False] and sum(after[2:]) == 8
    assert sum(a != b for a, b in zip(before, after)) == 2


def test_sign_and_magnitude():
    assert dac_lines(-1)[:2] == [True, True]
    assert dac_lines(-31) == [True] + [True] * 16
    assert dac_lines(0) == [False] * 17


@pytest.mark.parametrize("value", range(-31, 32))
def test_round_trip(value):
    assert dac_value(dac_lines(value)) == value


def test_rejects_out_of_range_and_broken_thermometer():
    with pytest.raises(ValueError):
        dac_lines(32)
    with pytest.raises(ValueError):
        dac_value([False, False, False, True] + [False] * 13)
    with pytest.raises(ValueError):
        dac_value([False] * 5)
