"""Measurements of the review benches: wander, DAC glitch, capture instant,
sampled bit index and runt pulses."""

import re

import numpy as np

from welsor.measure import MeasureError, crossings

ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def analysis_seconds(log_text):
    """ngspice's analysis time from the last `rusage time` report of a log;
    the reports add up over the analyses of one run."""
    found = ANALYSIS_TIME.findall(log_text)
    if not found:
        raise MeasureError("the log holds no analysis time (rusage time)")
    return float(found[-1])


def step_instant(t, v, rising=True):
    """Time at which v first crosses the middle of its range in the given
    direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v):
        raise MeasureError("no waveform to find a step in")
    level = (v.max() + v.min()) / 2
    found = crossings(t, v, level, rising)
    if len(found) == 0:
        raise MeasureError("the waveform has no step in that direction")
    return float(found[0])


def wander(t, coupled, t_reference, reference, instants):
    """Largest difference between an AC-coupled run and its reference run
    at the given instants (bit centres, where both waveforms are flat)."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasureError("no instants to compare")
    for times in (t, t_reference):
        if instants.min() < times[0] or instants.max() > times[-1]:
            raise MeasureError("an instant lies outside a run")
    difference = np.interp(instants, t, coupled) - np.interp(instants, t_reference, reference)
    return float(np.max(np.abs(difference)))


def mean_before(t, v, moment, span):
    """Time average of v over the span that ends at moment."""
    if span <= 0 or moment - span < t[0] or moment > t[-1]:
        raise MeasureError(f"the span before {moment:.3e} s lies outside the run")
    grid = np.linspace(moment - span, moment, 301)
    return float(np.mean(np.interp(grid, t, v)))


def glitch(t, v, start, stop, settle):
    """How far v leaves the range of its end values between a step at start
    and the end of its window at stop; each end value is the mean over the
    settle span before start and before stop."""
    if stop - settle <= start:
        raise MeasureError("the window is shorter than its settling span")
    before = mean_before(t, v, start, settle)
    after = mean_before(t, v, stop, settle)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds no time points")
    segment = v[inside]
    over = segment.max() - max(before, after)
    under = min(before, after) - segment.min()
    return float(max(over, under, 0.0))


def edges(t, v, level, rising=True):
    """Times at which v crosses level in the given direction."""
    return crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), level, rising)


def fired_indices(t, v, starts, span, period):
    """For each window from a start, the number of whole periods from the
    start to the first crossing of zero by v (either direction), or None
    where v does not cross within the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(starts) == 0:
        raise MeasureError("no windows to look in")
    moments = np.sort(np.concatenate([crossings(t, v, 0.0, True), crossings(t, v, 0.0, False)]))
    found = []
    for start in starts:
        if start < t[0] or start + span > t[-1]:
            raise MeasureError(f"the window from {start:.3e} s lies outside the run")
        inside = moments[(moments >= start) & (moments < start + span)]
        found.append(int((inside[0] - start) // period) if len(inside) else None)
    return found


def runts(t, v, low, high, min_width):
    """Count runt pulses of a two-level signal: an excursion that leaves one
    level by more than 20 % of the swing and returns without passing 80 %,
    or a full pulse narrower than min_width."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if high <= low or len(t) < 2 or len(t) != len(v):
        raise MeasureError("no signal or no swing to judge runts on")
    x = (v - low) / (high - low)
    count = 0
    state = 1 if x[0] > 0.5 else 0
    left = None
    last_full = None
    for time, level in zip(t, x):
        away = level < 0.8 if state == 1 else level > 0.2
        if left is None and away:
            left = time
        if state == 0 and level > 0.8 or state == 1 and level < 0.2:
            if last_full is not None and time - last_full < min_width:
                count += 1
            last_full = time
            state = 1 - state
            left = None
        elif left is not None and not away:
            count += 1
            left = None
    return count


def capture_fractions(delays, early):
    """Sorted probe delays and, for each, the fraction of probes that the
    slicer caught on the new side of the data edge."""
    delays = np.asarray(delays, dtype=float)
    early = np.asarray(early, dtype=bool)
    if len(delays) == 0 or len(delays) != len(early):
        raise MeasureError("no probes of a capture instant")
    values = np.unique(delays)
    fractions = np.array([np.mean(early[delays == value]) for value in values])
    if fractions[0] < 0.5 or fractions[-1] >= 0.5:
        raise MeasureError("the probes do not bracket the capture instant")
    return values, fractions


def capture_bracket(delays, early):
    """The two adjacent probe delays between which the slicer first stops
    catching the new bit."""
    values, fractions = capture_fractions(delays, early)
    last = int(np.nonzero(fractions < 0.5)[0][0])
    return float(values[last - 1]), float(values[last])


def capture_instant(delays, early):
    """The delay at which half of the probes catch the new bit, linear
    between the bracketing probe delays."""
    values, fractions = capture_fractions(delays, early)
    last = int(np.nonzero(fractions < 0.5)[0][0])
    f1, f2 = fractions[last - 1], fractions[last]
    d1, d2 = values[last - 1], values[last]
    return float(d1 + (f1 - 0.5) / (f1 - f2) * (d2 - d1))
