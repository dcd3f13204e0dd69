import numpy as np
import pytest

from welsor import offset
from welsor.codes import LIMIT


def ramp_bench(trip, lag=30e-12, slope=0.1e9, level=0.004):
    """Summing node ramped from -20 mV to +20 mV and back at `slope` V/s,
    with the master's output following the summing node through a pure
    lag, crossing zero at `trip` (volts)."""
    t = np.arange(0, 1.0e-9, 0.5e-12)
    half = 0.4e-9
    summed = np.where(t < half, -0.02 + slope * t, 0.02 - slope * (t - half))
    summed = np.where(t < 0.8e-9, summed, -0.02 + slope * (t - 0.8e-9))
    summed = summed + level
    seen = np.interp(t - lag, t, summed)
    master = 3.0 * (seen - level - trip)
    return t, summed, master


# static trip points

@pytest.mark.parametrize("trip", [0.0123, -0.0071])
def test_static_trip_known_answer_and_sign(trip):
    t, summed, master = ramp_bench(trip)
    found = offset.static_trip(t, summed, master, (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)
    # the level at the zero hold (summed at 0.85 ns) is taken off
    reference = offset.value_at(t, summed, 0.85e-9)
    expected = trip + 0.004 - reference
    assert found == pytest.approx(expected, abs=20e-6)


def test_static_trip_cancels_the_lag():
    t, summed, master = ramp_bench(0.005, lag=80e-12)
    found = offset.static_trip(t, summed, master, (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)
    reference = offset.value_at(t, summed, 0.85e-9)
    # one ramp alone is 8 mV off at this lag
    assert found == pytest.approx(0.009 - reference, abs=20e-6)


def test_static_trip_outside_the_sweep_fails():
    t, summed, master = ramp_bench(0.05)
    with pytest.raises(offset.OffsetError):
        offset.static_trip(t, summed, master, (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)


def test_static_trip_missing_or_garbled_waveform_fails():
    t, summed, master = ramp_bench(0.0)
    with pytest.raises(offset.OffsetError):
        offset.static_trip(t, summed, master[:-5], (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)
    garbled = master.copy()
    garbled[100] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.static_trip(t, summed, garbled, (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)
    with pytest.raises(offset.OffsetError):
        offset.static_trip(t[::-1], summed, master, (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)
    with pytest.raises(offset.OffsetError):
        offset.static_trip([], [], [], (0, 0.4e-9), (0.4e-9, 0.8e-9), 0.85e-9)


# the logic's search rule

def slicer(trip_mv, step_mv=1.5):
    """Noiseless decision at zero input: one while the trip point, moved
    up by step_mv a code, lies below zero."""
    return lambda code: trip_mv + step_mv * code < 0


def test_search_rule_moves_up_after_a_one():
    assert offset.search_rule(slicer(-4.0)) == (3, False)


def test_search_rule_moves_down_after_a_zero():
    assert offset.search_rule(slicer(4.0)) == (-3, False)


def test_search_rule_keeps_the_first_changed_code():
    # trip exactly one step from zero: code -1 is still one, 0 is not
    assert offset.search_rule(slicer(1.6)) == (-2, False)
    assert offset.search_rule(slicer(-0.1)) == (1, False)


def test_search_rule_ends_at_the_range():
    assert offset.search_rule(slicer(-100.0)) == (LIMIT, True)
    assert offset.search_rule(slicer(100.0)) == (-LIMIT, True)


def test_search_rule_flip_at_the_last_code_succeeds():
    assert offset.search_rule(slicer(-1.5 * LIMIT + 0.1)) == (LIMIT, False)


def test_search_rule_asks_only_for_codes_on_its_way():
    asked = []

    def decide(code):
        asked.append(code)
        return code < 2

    assert offset.search_rule(decide) == (2, False)
    assert asked == [0, 1, 2]


# staircase read-out

def latch_output(instants, decisions, swing=0.2, period=200e-12):
    t = np.arange(0, instants[-1] + period, 1e-12)
    q = np.full(t.size, -swing)
    for instant, decision in zip(instants, decisions):
        q[(t >= instant - 50e-12) & (t < instant + 50e-12)] = swing if decision else -swing
    return t, q


def test_decisions_at_known_answer():
    instants = 100e-12 + 200e-12 * np.arange(6)
    decisions = [False, False, True, True, False, True]
    t, q = latch_output(instants, decisions)
    assert offset.decisions_at(t, q, instants, 0.05) == decisions
    assert offset.decisions_at(t, -q, instants, 0.05) == [not d for d in decisions]


def test_decisions_at_undecided_or_missing_fails():
    instants = 100e-12 + 200e-12 * np.arange(4)
    t, q = latch_output(instants, [True] * 4, swing=0.01)
    with pytest.raises(offset.OffsetError):
        offset.decisions_at(t, q, instants, 0.05)
    with pytest.raises(offset.OffsetError):
        offset.decisions_at(t, q, instants + 1e-9, 0.001)
    with pytest.raises(offset.OffsetError):
        offset.decisions_at(t, q[:10], instants, 0.001)


def staircase_decisions(levels, trip_up, trip_down):
    top = int(np.argmax(levels))
    return [level > (trip_up if k <= top else trip_down) for k, level in enumerate(levels)]


def test_staircase_levels():
    levels = offset.staircase(9, 1.0)
    assert len(levels) == 37
    assert levels[0] == -9 and levels[18] == 9 and levels[-1] == -9
    assert np.all(np.abs(np.diff(levels)) == 1.0)


def test_staircase_trips_known_answer_and_sign():
    levels = offset.staircase(9, 1.0)
    decisions = staircase_decisions(levels, 3.4, -2.2)
    assert offset.staircase_trips(levels, decisions) == (3.5, -2.5)
    assert offset.clocked_residual(levels, decisions) == 3.5
    decisions = staircase_decisions(levels, -6.7, -6.2)
    assert offset.staircase_trips(levels, decisions) == (-6.5, -6.5)
    assert offset.clocked_residual(levels, decisions) == 6.5


def test_clocked_residual_takes_the_worse_direction():
    levels = offset.staircase(9, 1.0)
    # memory: the down run trips 5 mV below the up run
    decisions = staircase_decisions(levels, 0.6, -4.6)
    assert offset.clocked_residual(levels, decisions) == 4.5


def test_clocked_residual_centred_slicer_is_half_a_step():
    levels = offset.staircase(9, 1.0)
    decisions = staircase_decisions(levels, -0.2, -0.2)
    assert offset.clocked_residual(levels, decisions) == 0.5


def test_clocked_residual_without_a_trip_is_past_the_staircase():
    levels = offset.staircase(9, 1.0)
    assert offset.clocked_residual(levels, [True] * len(levels)) == 9.5
    assert offset.staircase_trips(levels, [True] * len(levels)) == (None, None)


def test_clocked_residual_scales_with_the_step():
    levels = offset.staircase(9, 0.5)
    decisions = staircase_decisions(levels, 2.1, 2.1)
    assert offset.clocked_residual(levels, decisions) == 2.25


def test_staircase_garbled_input_fails():
    levels = offset.staircase(9, 1.0)
    with pytest.raises(offset.OffsetError):
        offset.clocked_residual(levels, [True] * 5)
    with pytest.raises(offset.OffsetError):
        offset.staircase_trips(levels, [True] * 5)
    with pytest.raises(offset.OffsetError):
        offset.clocked_residual([1.0, 1.0, 1.0], [True, True, False])


# worst over slicers

def test_worst_in_both_orders():
    assert offset.worst({"e1": 1.0, "o0": -3.0, "er": 2.0}) == ("o0", 3.0)
    assert offset.worst({"er": 2.0, "o0": -3.0, "e1": 1.0}) == ("o0", 3.0)
    assert offset.worst({"e1": 3.5, "e0": -0.5}) == ("e1", 3.5)
    assert offset.worst({"e0": -0.5, "e1": 3.5}) == ("e1", 3.5)


def test_worst_of_nothing_fails():
    with pytest.raises(offset.OffsetError):
        offset.worst({})


# search from decisions at some codes

def test_resolve_agrees_with_the_search_rule():
    for trip in (-40.0, -7.3, -0.2, 0.3, 4.0, 12.2, 50.0):
        decide = slicer(trip)
        expected = offset.search_rule(decide)
        known = {code: decide(code) for code in range(-LIMIT, LIMIT + 1)}
        assert offset.resolve(known) == expected


def test_resolve_from_two_codes_around_the_flip():
    decide = slicer(-7.3)
    assert offset.resolve({0: decide(0), 4: decide(4), 5: decide(5)}) == (5, False)
    decide = slicer(7.3)
    assert offset.resolve({0: decide(0), -5: decide(-5), -4: decide(-4)}) == (-5, False)


def test_resolve_asks_for_the_missing_codes():
    decide = slicer(-7.3)
    with pytest.raises(offset.NeedCode) as asked:
        offset.resolve({0: decide(0), 2: decide(2), 9: decide(9)})
    assert (asked.value.direction, asked.value.lower, asked.value.upper) == (1, 2, 9)
    with pytest.raises(offset.NeedCode) as asked:
        offset.resolve({0: False})
    assert (asked.value.direction, asked.value.lower, asked.value.upper) == (-1, 0, LIMIT + 1)


def test_resolve_rejects_a_non_monotonic_dac_and_a_missing_start():
    with pytest.raises(offset.OffsetError):
        offset.resolve({0: True, 2: False, 5: True})
    with pytest.raises(offset.OffsetError):
        offset.resolve({3: True})


def test_resolve_at_the_range_end():
    assert offset.resolve({0: True, LIMIT: True}) == (LIMIT, True)
    assert offset.resolve({0: False, -LIMIT: False}) == (-LIMIT, True)
