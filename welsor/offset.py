"""Measurements of the offset bench: static trip points, the logic's trim
search, the clocked staircase read-out and the worst slicer."""

import numpy as np

from welsor.codes import LIMIT

SLICERS = ["e1", "e0", "o1", "o0", "er"]


class OffsetError(Exception):
    pass


def _series(t, *vectors):
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise OffsetError("time axis missing or not increasing")
    out = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=float)
        if vector.shape != t.shape or not np.all(np.isfinite(vector)):
            raise OffsetError("waveform missing, garbled or of another length")
        out.append(vector)
    return t, out


def value_at(t, v, instant):
    t, (v,) = _series(t, v)
    if not t[0] <= instant <= t[-1]:
        raise OffsetError(f"{instant:.4e} s lies outside the waveform")
    return float(np.interp(instant, t, v))


def crossing(t, v, start, stop, rising):
    """Time of the last crossing of v through zero in the given direction
    between start and stop, linearly interpolated."""
    t, (v,) = _series(t, v)
    inside = (t >= start) & (t <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        raise OffsetError("no waveform within the window")
    tw, vw = t[index], v[index]
    if rising:
        found = np.nonzero((vw[:-1] <= 0) & (vw[1:] > 0))[0]
    else:
        found = np.nonzero((vw[:-1] >= 0) & (vw[1:] < 0))[0]
    if found.size == 0:
        raise OffsetError("no trip point within the sweep")
    k = found[-1]
    return float(tw[k] + (0 - vw[k]) * (tw[k + 1] - tw[k]) / (vw[k + 1] - vw[k]))


def static_trip(t, summed, master, up, down, zero):
    """Trip point referred to the summing node from a slow ramp up and down
    with the master latch in track.

    up and down are the (start, stop) windows of the two ramps and zero the
    instant at which the input was held at zero. The summing-node level at
    the master's crossing is averaged over both ramps, which cancels the
    lag of the path, and the level at zero input is taken off.
    """
    rise = crossing(t, master, *up, rising=True)
    fall = crossing(t, master, *down, rising=False)
    level = 0.5 * (value_at(t, summed, rise) + value_at(t, summed, fall))
    return level - value_at(t, summed, zero)


def search_rule(decide):
    """Code that offset_cal keeps, and whether it ended at the range's end.

    decide(code) is the majority decision at zero input, true for one.
    The search starts at 0 and moves up after a one (the trip point lies
    below zero, so the threshold is raised) or down after a zero, and
    keeps the first code whose decision differs from the first one.
    """
    first = bool(decide(0))
    step = 1 if first else -1
    code = 0
    while True:
        if code == step * LIMIT:
            return code, True
        code += step
        if bool(decide(code)) != first:
            return code, False


def decisions_at(t, q, instants, swing):
    """Latch decisions (true for one) read at the given instants; a level
    within swing of zero is no decision and fails."""
    t, (q,) = _series(t, q)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise OffsetError("no read-out instants")
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise OffsetError("read-out instants lie outside the waveform")
    levels = np.interp(instants, t, q)
    undecided = np.nonzero(np.abs(levels) < swing)[0]
    if undecided.size:
        first = undecided[0]
        raise OffsetError(f"latch undecided at {instants[first]:.4e} s ({1e3 * levels[first]:.1f} mV)")
    return [bool(level > 0) for level in levels]


def staircase_trips(levels, decisions):
    """Trip points of a staircase up and back down, each the midpoint
    between the last level of one decision and the first of the other.

    Returns (up, down) in the unit of levels; None where a run does not
    change its decision.
    """
    levels = list(levels)
    if len(levels) != len(decisions) or len(levels) < 3:
        raise OffsetError("levels and decisions do not match")
    top = int(np.argmax(levels))
    runs = ((levels[:top + 1], decisions[:top + 1]), (levels[top:], decisions[top:]))
    trips = []
    for run_levels, run_decisions in runs:
        trip = None
        for k in range(1, len(run_levels)):
            if run_decisions[k] != run_decisions[k - 1]:
                trip = 0.5 * (run_levels[k] + run_levels[k - 1])
        trips.append(trip)
    return tuple(trips)


def clocked_residual(levels, decisions):
    """Largest offset that the staircase shows: the largest level decided
    on the wrong side of zero, plus half a step. A slicer that never
    changes its decision gives the staircase's end plus half a step, a
    bound from below."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != len(decisions) or levels.size < 3:
        raise OffsetError("levels and decisions do not match")
    step = float(np.min(np.abs(np.diff(levels))))
    if step <= 0:
        raise OffsetError("staircase has repeated levels")
    decided = np.asarray(decisions, dtype=bool)
    wrong = ((levels > 0) & ~decided) | ((levels < 0) & decided)
    largest = float(np.max(np.abs(levels[wrong]))) if np.any(wrong) else 0.0
    return largest + step / 2


def worst(values):
    """Name and magnitude of the largest value by magnitude."""
    if not values:
        raise OffsetError("no slicer values")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def staircase(steps, size):
    """Levels of a staircase from -steps to +steps and back, in size units."""
    up = [size * k for k in range(-steps, steps + 1)]
    return up + up[-2::-1]


class NeedCode(Exception):
    """The search cannot be resolved yet; lower and upper bound the codes
    (as steps from 0 in the search's direction) between which a decision
    is missing."""

    def __init__(self, direction, lower, upper):
        super().__init__(f"decision missing between steps {lower} and {upper}")
        self.direction = direction
        self.lower = lower
        self.upper = upper


def resolve(known):
    """Code that the search rule keeps, from decisions at some codes only.

    known maps codes to decisions (true for one) and must hold code 0. A
    segmented DAC moves the trip point monotonically with the code, so
    every code between two codes of the first decision decides as they do,
    and every code past one that changed decides the other way. Returns
    (code, failed) as search_rule does, or raises NeedCode.
    """
    if 0 not in known:
        raise OffsetError("no decision at code 0")
    first = bool(known[0])
    direction = 1 if first else -1
    stays = [abs(code) for code, value in known.items() if code * direction >= 0 and bool(value) == first]
    flips = [abs(code) for code, value in known.items() if code * direction > 0 and bool(value) != first]
    last_stay = max(stays)
    if flips:
        first_flip = min(flips)
        if first_flip < last_stay:
            raise OffsetError("decisions are not monotonic in the code")
        if first_flip == last_stay + 1:
            return direction * first_flip, False
        raise NeedCode(direction, last_stay, first_flip)
    if last_stay >= LIMIT:
        return direction * LIMIT, True
    raise NeedCode(direction, last_stay, LIMIT + 1)
