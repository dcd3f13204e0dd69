"""Measurements of the lane bench: readout, bit compare, eye and energy."""

import re

import numpy as np


class MeasureError(Exception):
    pass


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def read_words(t, clock, outputs, vdd, margin=0.2):
    """Bits in time order from the parallel outputs, read at each rising
    clock edge, where the logic reads them.

    Returns (bits, unknown) where unknown counts samples that lay between
    margin * vdd and (1 - margin) * vdd.
    """
    if len(outputs) == 0:
        raise MeasureError("no outputs to read")
    edges = crossings(t, clock, vdd / 2, rising=True)
    if len(edges) < 2:
        raise MeasureError(f"the word clock has {len(edges)} rising edges")
    samples = np.array([np.interp(edges, t, q) for q in outputs])
    unknown = int(np.count_nonzero((samples > margin * vdd) & (samples < (1 - margin) * vdd)))
    bits = (samples > vdd / 2).astype(np.uint8)
    return bits.T.reshape(-1), unknown


def edge_margins(edges, transitions):
    """Smallest setup and hold of a signal around clock edges.

    Setup is the time from the last transition before an edge to the edge,
    hold the time from the edge to the first transition after it. Edges with
    no transition on one side give no figure on that side.
    """
    edges = np.asarray(edges, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if edges.size == 0:
        raise MeasureError("no clock edges to measure margins at")
    if transitions.size == 0:
        raise MeasureError("the signal never changes")
    index = np.searchsorted(transitions, edges)
    before = index > 0
    after = index < transitions.size
    if not before.any() or not after.any():
        raise MeasureError("no transition on one side of every edge")
    setup = edges[before] - transitions[index[before] - 1]
    hold = transitions[index[after]] - edges[after]
    return float(setup.min()), float(hold.min())


def align(received, sent, skip=0, max_lag=None, min_agreement=0.9):
    """Find the lag at which received[i] matches sent[i - lag] best.

    Only received bits whose sent bit lies at index `skip` or later are
    compared. Returns (lag, errors, compared).
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("nothing to align")
    if max_lag is None:
        max_lag = received.size - 1
    best = None
    for lag in range(0, max_lag + 1):
        first = max(lag + skip, 0)
        last = min(received.size, sent.size + lag)
        if last - first < 64:
            continue
        window = received[first:last]
        reference = sent[first - lag:last - lag]
        errors = int(np.count_nonzero(window != reference))
        compared = last - first
        if best is None or errors / compared < best[1] / best[2]:
            best = (lag, errors, compared)
    if best is None:
        raise MeasureError("too few bits overlap for any lag")
    if 1 - best[1] / best[2] < min_agreement:
        raise MeasureError(
            f"no lag matches the sent bits: best agreement {1 - best[1] / best[2]:.2f} at lag {best[0]}")
    return best


def sample_lag(t, v, instants, sent, max_lag):
    """Lag (in bits) at which the sign of v at the given instants follows
    the sent bits best; instant k carries sent bit k - lag."""
    decided = (np.interp(instants, t, v) > 0).astype(np.uint8)
    scores = []
    for lag in range(max_lag + 1):
        count = min(len(decided) - lag, len(sent))
        if count < 32:
            break
        scores.append(np.mean(decided[lag:lag + count] == sent[:count]))
    if not scores:
        raise MeasureError("too few sampling instants to find the lag")
    return int(np.argmax(scores)), float(np.max(scores))


def conditioned_eye(t, v, centres, bits, ui, points=201):
    """h1-conditioned eyes of v around the given bit centres.

    bits[k] is the bit whose centre is centres[k]. For each value of the
    previous bit, the eye's top is the lowest trace of a one and its bottom
    the highest trace of a zero at each instant of a one-UI window. The
    threshold is the middle of the widest vertical opening, the width is the
    span around it where the threshold lies inside the eye, and the height is
    the opening at the middle of that span.

    Returns {previous bit: (height, width_ui, threshold)} and the worse eye.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    centres = np.asarray(centres, dtype=float)
    if len(bits) != len(centres):
        raise MeasureError("bits and centres differ in length")
    offsets = np.linspace(-ui / 2, ui / 2, points)
    keep = (centres + offsets[0] >= t[0]) & (centres + offsets[-1] <= t[-1])
    keep[0] = False
    index = np.nonzero(keep)[0]
    traces = np.interp(centres[index, None] + offsets[None, :], t, v)
    current = bits[index]
    previous = bits[index - 1]

    eyes = {}
    for condition in (1, 0):
        ones = traces[(previous == condition) & (current == 1)]
        zeros = traces[(previous == condition) & (current == 0)]
        if len(ones) < 4 or len(zeros) < 4:
            raise MeasureError(f"too few bits after a {condition} to draw its eye")
        top = ones.min(axis=0)
        bottom = zeros.max(axis=0)
        opening = top - bottom
        widest = int(np.argmax(opening))
        if opening[widest] <= 0:
            eyes[condition] = (float(opening[widest]), 0.0, float((top[widest] + bottom[widest]) / 2))
            continue
        threshold = (top[widest] + bottom[widest]) / 2
        inside = (bottom < threshold) & (top > threshold)
        left = widest
        while left > 0 and inside[left - 1]:
            left -= 1
        right = widest
        while right < points - 1 and inside[right + 1]:
            right += 1
        width = (offsets[right] - offsets[left]) / ui
        middle = (left + right) // 2
        eyes[condition] = (float(opening[middle]), float(width), float(threshold))
    worse = min(eyes, key=lambda condition: eyes[condition][0])
    return eyes, eyes[worse]


def mean_between(t, v, start, stop):
    """Time average of v from start to stop."""
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


def energy_per_bit(t, current, volts, start, stop, bit_rate, tolerance=1e-6):
    """Energy per bit in pJ of a block drawing `current` (A, positive into
    the block) from a supply of `volts` over the window.

    A pin that returns less than `tolerance` watts (leakage, a code line's
    charge) reads as drawn; more than that means a reversed ammeter.
    """
    power = volts * mean_between(t, current, start, stop)
    if power < -tolerance:
        raise MeasureError("a block delivers power: the ammeter is reversed")
    return power / bit_rate * 1e12


def cursors(t, v, instants, bits, lag, pre=1, post=4):
    """Least-squares cursors of v sampled at the instants, where instant k
    carries bit k - lag as +1 or -1.

    Returns (offset, {index: weight}) for cursor indices -pre to post, so
    that v(instant k) = offset + sum of weight[j] * symbol[k - lag - j].
    """
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1
    samples = np.interp(instants, t, v)
    rows, values = [], []
    for k in range(len(samples)):
        bit = k - lag
        if bit - post < 0 or bit + pre >= len(symbols):
            continue
        rows.append([1.0] + [symbols[bit - j] for j in range(-pre, post + 1)])
        values.append(samples[k])
    if len(rows) < 4 * (pre + post + 2):
        raise MeasureError("too few samples to fit the cursors")
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return float(solution[0]), {j: float(solution[1 + j + pre]) for j in range(-pre, post + 1)}


SOA_REPORT = re.compile(r"has exceeded \w+_max", re.IGNORECASE)


def soa_reports(log_text):
    """Count ngspice's safe-operating-area reports (.option warn=1)."""
    return sum(1 for line in log_text.splitlines() if SOA_REPORT.search(line))


STEPPING_REPORT = re.compile(r"received NaN|gmin stepping|source stepping|singular matrix", re.IGNORECASE)


def stepping_reports(log_text):
    """Count the lines in which ngspice reports a NaN, gmin or source
    stepping or a singular matrix; an operating point found by plain
    Newton iteration leaves none."""
    return sum(1 for line in log_text.splitlines() if STEPPING_REPORT.search(line))


TRANSIENT_ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(.*?)\s*$", re.MULTILINE)


def transient_iterations(log_text):
    """ngspice's count of transient Newton iterations from the report of
    `rusage` or `.option acct`. A log without exactly one such line, or with
    a count that is no whole number, raises MeasureError."""
    found = TRANSIENT_ITERATIONS.findall(log_text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of transient iterations in the log, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasureError(f"transient iterations read as {found[0]!r}")
    return int(found[0])


def compression_point(drive, output, compression_db=1.0):
    """Smallest input magnitude at which the large-signal gain of a DC
    transfer falls `compression_db` under its gain at zero, taken on both
    sides of zero; the drive must rise through zero."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.shape != output.shape or drive.size < 5:
        raise MeasureError("the transfer needs matching drive and output points")
    if np.any(np.diff(drive) <= 0):
        raise MeasureError("the drive does not rise")
    if not drive[0] < 0 < drive[-1]:
        raise MeasureError("the drive does not span zero")
    zero = int(np.argmin(np.abs(drive)))
    if zero == 0 or zero == drive.size - 1:
        raise MeasureError("no points on both sides of zero")
    slope = (output[zero + 1] - output[zero - 1]) / (drive[zero + 1] - drive[zero - 1])
    if slope <= 0:
        raise MeasureError("the transfer does not rise at zero")
    centre = np.interp(0.0, drive, output)
    limit = 10 ** (-compression_db / 20)
    points = []
    for side in (slice(zero + 1, None), slice(zero - 1, None, -1)):
        x = drive[side]
        keep = np.abs(x) > 0
        x = x[keep]
        ratio = (output[side][keep] - centre) / (slope * x)
        below = np.nonzero(ratio < limit)[0]
        if below.size == 0:
            raise MeasureError("the transfer does not compress within the drive")
        k = below[0]
        if k == 0:
            points.append(float(abs(x[0])))
            continue
        fraction = (ratio[k - 1] - limit) / (ratio[k - 1] - ratio[k])
        points.append(float(abs(x[k - 1] + fraction * (x[k] - x[k - 1]))))
    return min(points)


def largest_between(t, v, start, stop):
    """Largest magnitude of v from start to stop."""
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.max(np.abs(np.interp(grid, t, v))))


def lone_bit_cursors(t, v, launch, ui, window, pre=1, post=3):
    """Cursors of a lone one among zeros launched at `launch`: half the
    response over the level of the zeros ahead of it, at its peak within
    `window` after the launch (h0) and whole UI either side, as {index: value}."""
    if launch - 2 * ui < t[0] or launch + window > t[-1]:
        raise MeasureError("the run does not hold the lone bit and the zeros around it")
    baseline = mean_between(t, v, launch - 2 * ui, launch)
    after = (t > launch) & (t < launch + window)
    if not np.any(after):
        raise MeasureError("no time point follows the lone bit")
    response = v - baseline
    peak = int(np.argmax(np.where(after, response, -np.inf)))
    instant = t[peak]
    if instant + post * ui > t[-1] or instant - pre * ui < launch - 2 * ui:
        raise MeasureError("the run does not hold every cursor of the lone bit")
    if response[peak] <= 0:
        raise MeasureError("the lone bit gives no rise")
    return {k: float(np.interp(instant + k * ui, t, response) / 2) for k in range(-pre, post + 1)}


def eye_height_error_pct(model, lane):
    """Difference of the model's eye height from the lane's, in % of the
    lane's; the lane's eye must be open."""
    if not (np.isfinite(model) and np.isfinite(lane)):
        raise MeasureError("eye heights must be finite")
    if not lane > 0:
        raise MeasureError(f"the lane's eye is closed ({lane:.4g}), so no error can be given against it")
    return float(100.0 * abs(model - lane) / lane)
