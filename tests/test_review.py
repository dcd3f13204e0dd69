import numpy as np
import pytest

from welsor import review
from welsor.measure import MeasureError

UI = 100e-12


def ramp_step(t, moment, low, high, edge=20e-12):
    return np.interp(t, [moment - edge / 2, moment + edge / 2], [low, high])


# analysis time

def test_analysis_seconds_takes_the_last_report():
    log = "Total analysis time (seconds) = 1.5\nmore\nTotal analysis time (seconds) = 4.25\n"
    assert review.analysis_seconds(log) == pytest.approx(4.25)


def test_analysis_seconds_fails_without_a_report():
    with pytest.raises(MeasureError):
        review.analysis_seconds("Total elapsed time (seconds) = 3.0\n")


# wander

def test_step_instant_of_a_rising_and_a_falling_step():
    t = np.linspace(0, 2e-9, 2001)
    up = ramp_step(t, 0.7e-9, -0.1, 0.3)
    assert review.step_instant(t, up) == pytest.approx(0.7e-9, abs=1e-12)
    assert review.step_instant(t, -up, rising=False) == pytest.approx(0.7e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        review.step_instant(t, up, rising=False)


def test_wander_of_a_known_droop():
    # 31 ones that droop by 1.5 mV against a flat reference, then 31 zeros
    t = np.linspace(0, 7e-9, 7001)
    start = 0.5e-9
    reference = ramp_step(t, start, 0.0, 0.4) - ramp_step(t, start + 31 * UI, 0.0, 0.8)
    droop = np.clip((t - start) / (31 * UI), 0, 1) * 1.5e-3
    coupled = reference - droop
    instants = start + (np.arange(62) + 0.5) * UI
    assert review.wander(t, coupled, t, reference, instants) == pytest.approx(1.5e-3, rel=0.03)


def test_wander_reads_either_sign_and_other_time_grids():
    t = np.linspace(0, 4e-9, 4001)
    t_reference = np.linspace(0, 4e-9, 1333)
    reference = np.zeros_like(t_reference)
    instants = np.arange(1e-9, 3e-9, UI)
    assert review.wander(t, np.full_like(t, 2e-3), t_reference, reference, instants) == pytest.approx(2e-3)
    assert review.wander(t, np.full_like(t, -3e-3), t_reference, reference, instants) == pytest.approx(3e-3)


def test_wander_refuses_instants_outside_a_run():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        review.wander(t, t * 0, t, t * 0, [0.5e-9, 1.5e-9])
    with pytest.raises(MeasureError):
        review.wander(t, t * 0, t, t * 0, [])


# glitch

def glitch_wave(t, step, before, after, spike):
    """A rising step from before to after at step, with a bump 100 ps later
    that reaches spike above the upper end value (spike > 0) or below the
    lower one (spike < 0)."""
    v = before + ramp_step(t, step, 0.0, after - before)
    bump = np.interp(t, [step + 75e-12, step + 100e-12, step + 125e-12], [0, 1, 0])
    return v + bump * (spike if spike > 0 else spike - (after - before))


@pytest.mark.parametrize("spike", [1e-3, -1e-3, 0.4e-3, -2.2e-3])
def test_glitch_of_a_known_spike(spike):
    t = np.linspace(0, 3e-9, 3001)
    v = glitch_wave(t, 1e-9, 0.010, 0.012, spike)
    assert review.glitch(t, v, 1e-9, 3e-9, 0.3e-9) == pytest.approx(abs(spike), rel=0.02)
    assert review.glitch(t, -v, 1e-9, 3e-9, 0.3e-9) == pytest.approx(abs(spike), rel=0.02)


def test_glitch_of_a_clean_step_is_zero_in_either_direction():
    t = np.linspace(0, 3e-9, 3001)
    up = 0.01 + ramp_step(t, 1e-9, 0.0, 0.002)
    assert review.glitch(t, up, 1e-9, 3e-9, 0.3e-9) == pytest.approx(0.0, abs=1e-9)
    assert review.glitch(t, -up, 1e-9, 3e-9, 0.3e-9) == pytest.approx(0.0, abs=1e-9)


def test_glitch_refuses_a_short_or_outside_window():
    t = np.linspace(0, 3e-9, 3001)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        review.glitch(t, v, 1e-9, 1.2e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        review.glitch(t, v, 0.1e-9, 2e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        review.glitch(t, v, 1e-9, 4e-9, 0.3e-9)


# sampled bit index

def square(t, moments, low, high, edge=20e-12):
    """A two-level signal that starts low and toggles at each moment."""
    v = np.full_like(t, low)
    level = low
    for moment in moments:
        other = high if level == low else low
        v = np.where(t >= moment - edge / 2, np.interp(t, [moment - edge / 2, moment + edge / 2], [level, other]), v)
        level = other
    return v


def test_fired_indices_count_periods_from_each_start():
    t = np.linspace(0, 21e-9, 21001)
    starts = [1e-9, 7.4e-9, 13.8e-9]
    er = square(t, [1e-9 + 4.05e-9, 7.4e-9 + 4.25e-9, 13.8e-9 + 4.05e-9], -0.2, 0.2)
    assert review.fired_indices(t, er, starts, 6.4e-9, 200e-12) == [20, 21, 20]


def test_fired_indices_read_either_direction_and_a_silent_window():
    t = np.linspace(0, 21e-9, 21001)
    starts = [1e-9, 7.4e-9, 13.8e-9]
    er = square(t, [1e-9 + 0.5e-9, 13.8e-9 + 0.9e-9], -0.2, 0.2)
    assert review.fired_indices(t, er, starts, 6.4e-9, 200e-12) == [2, None, 4]


def test_fired_indices_refuse_a_window_outside_the_run():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(MeasureError):
        review.fired_indices(t, np.zeros_like(t), [1e-9], 6.4e-9, 200e-12)
    with pytest.raises(MeasureError):
        review.fired_indices(t, np.zeros_like(t), [], 1e-9, 200e-12)


# runts

def test_full_pulses_are_no_runts():
    t = np.linspace(0, 10e-9, 10001)
    arm = square(t, [1e-9, 1.8e-9, 5e-9, 5.8e-9], 0.0, 1.2)
    assert review.runts(t, arm, 0.0, 1.2, 0.4e-9) == 0
    assert review.runts(t, 1.2 - arm, 0.0, 1.2, 0.4e-9) == 0


def test_a_narrow_pulse_is_a_runt():
    t = np.linspace(0, 10e-9, 10001)
    arm = square(t, [1e-9, 1.8e-9, 5e-9, 5.15e-9], 0.0, 1.2)
    assert review.runts(t, arm, 0.0, 1.2, 0.4e-9) == 1


@pytest.mark.parametrize("peak, expected", [(0.5, 1), (0.15, 0), (0.9, 0)])
def test_a_partial_excursion_is_a_runt(peak, expected):
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 1.3e-9, 1.4e-9, 4e-9], [-0.2, -0.2, -0.2 + 0.4 * peak, -0.2 + 0.4 * peak, -0.2, -0.2])
    found = review.runts(t, v, -0.2, 0.2, 0.1e-9)
    # a full swing to 0.9 of the range and back is two full edges 0.3 ns apart, wider than 0.1 ns
    assert found == expected
    assert review.runts(t, -v, -0.2, 0.2, 0.1e-9) == expected


def test_runts_need_a_swing():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        review.runts(t, t * 0, 0.2, 0.2, 1e-10)
    with pytest.raises(MeasureError):
        review.runts([], [], 0.0, 1.0, 1e-10)


# capture instant

def test_capture_instant_between_clean_probes():
    delays = [-10e-12, -5e-12, 0.0, 5e-12, 10e-12]
    early = [True, True, True, False, False]
    assert review.capture_bracket(delays, early) == pytest.approx((0.0, 5e-12))
    assert review.capture_instant(delays, early) == pytest.approx(2.5e-12)


def test_capture_instant_follows_the_fraction_of_repeated_probes():
    delays = [0.0, 0.0, 2e-12, 2e-12, 2e-12, 2e-12, 4e-12, 4e-12]
    early = [True, True, True, True, True, False, False, False]
    # 0.75 at 2 ps and 0 at 4 ps put the half point at 2.5 ps
    assert review.capture_instant(delays, early) == pytest.approx(2.5e-12)
    order = [7, 3, 0, 5, 1, 6, 2, 4]
    assert review.capture_instant([delays[k] for k in order], [early[k] for k in order]) == pytest.approx(2.5e-12)


def test_capture_instant_of_later_slicer_is_later():
    delays = np.arange(-20, 21, 2) * 1e-12
    first = review.capture_instant(delays, delays < 3e-12)
    second = review.capture_instant(delays, delays < 9e-12)
    assert second - first == pytest.approx(6e-12)


def test_capture_instant_needs_a_bracket():
    delays = [0.0, 1e-12, 2e-12]
    with pytest.raises(MeasureError):
        review.capture_instant(delays, [True, True, True])
    with pytest.raises(MeasureError):
        review.capture_instant(delays, [False, False, False])
    with pytest.raises(MeasureError):
        review.capture_instant(delays, [False, True, True])
    with pytest.raises(MeasureError):
        review.capture_instant([], [])
