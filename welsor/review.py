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
