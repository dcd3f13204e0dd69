"""Measurements of the characterisation benches: pulse responses from AC
runs, trip points, DAC steps, compression, noise and timing."""

import numpy as np

from welsor.measure import crossings


class CharacteriseError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name; the scale is the first column."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise CharacteriseError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacteriseError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CharacteriseError(f"{path}: unreadable number ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise CharacteriseError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(rows)):
        raise CharacteriseError(f"{path} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in [header[0]] + list(names)}


def pulse_response(frequency, response, ui, edge, amplitude, step):
    """Response to a one-UI pulse of the given height with linear edges
    (0 to 100 % in `edge`), from a transfer function sampled at k * df,
    k = 1 .. N. Returns (time after launch, volts); the launch is the middle
    of the first edge. The point at DC takes the first point's real part,
    because the coupling capacitors' corner lies far below df."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 8 or frequency.size != response.size:
        raise CharacteriseError("the transfer function needs 8 points or more, one a frequency")
    df = frequency[0]
    if not np.allclose(frequency, df * np.arange(1, frequency.size + 1), rtol=1e-6):
        raise CharacteriseError("the frequencies must be k * df from k = 1")
    points = int(round(1.0 / (df * step)))
    if points < 2 * (frequency.size + 1):
        raise CharacteriseError("the step is coarser than the highest frequency allows")
    grid = np.concatenate(([0.0], frequency))
    spectrum = np.concatenate(([response[0].real], response))
    shape = ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * ui)
    volts = np.fft.irfft(amplitude * spectrum * shape, points) * points * df
    return np.arange(points) * step, volts


def crop(volts, step, before, after):
    """Index range around the peak: `before` seconds ahead and `after`
    seconds behind it."""
    peak = int(np.argmax(np.abs(volts)))
    first = peak - int(round(before / step))
    last = peak + int(round(after / step))
    if first < 0 or last >= len(volts):
        raise CharacteriseError("the pulse's peak lies too near the end of its record")
    return first, last + 1


def trip_point(x, y):
    """x at which y crosses zero; y must change sign exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise CharacteriseError("a trip point needs two points or more")
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(sign == 0)[0]
    if len(changes) + len(zeros) == 0:
        raise CharacteriseError(f"no trip point between {x[0]:.4g} and {x[-1]:.4g}")
    if len(changes) + len(zeros) > 1:
        raise CharacteriseError(f"{len(changes) + len(zeros)} trip points between {x[0]:.4g} and {x[-1]:.4g}")
    if zeros.size:
        return float(x[zeros[0]])
    k = changes[0]
    linear = float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if x.size < 3:
        return linear
    # a quadratic x(y) through the crossing pair and the nearer neighbour
    # takes out most of a compressing curve's bend between the points
    third = k - 1 if k == x.size - 2 or (k > 0 and abs(y[k - 1]) < abs(y[k + 2])) else k + 2
    points = sorted({k, k + 1, third})
    ys, xs = y[points], x[points]
    if len(set(ys)) < 3:
        return linear
    return float(np.polyval(np.polyfit(ys, xs, 2), 0.0))


def dac_step(levels, small=15, large=31):
    """Volts an LSB from levels at codes +-small and +-large, which cancels
    the keep-alive's extra step across zero."""
    needed = (-large, -small, small, large)
    missing = [code for code in needed if code not in levels]
    if missing:
        raise CharacteriseError(f"no level at code {missing[0]}")
    return ((levels[large] - levels[small]) + (levels[-small] - levels[-large])) / (2.0 * (large - small))


def compression_point(x, y, db=1.0):
    """Input and output at which the large-signal gain y/x has fallen by
    `db` below the slope at zero, on the worse side; None when the range
    ends first."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 5 or not np.all(np.diff(x) > 0) or not (x[0] < 0 < x[-1]):
        raise CharacteriseError("a compression point needs a rising input that spans zero")
    gain = np.interp(0.0, x, np.gradient(y, x))
    if not gain > 0:
        raise CharacteriseError("the transfer does not rise at zero")
    zero = np.interp(0.0, x, y)
    limit = gain * 10 ** (-db / 20)
    found = []
    for side in (x > 0, x < 0):
        order = np.argsort(np.abs(x[side]))
        inputs, outputs = x[side][order], y[side][order] - zero
        below = np.nonzero(outputs / inputs < limit)[0]
        if below.size:
            k = below[0]
            found.append((abs(inputs[k]), abs(outputs[k])))
    if not found:
        return None
    return min(found)


def rms_noise(frequency, density):
    """Rms of a noise density in V/sqrt(Hz) over its frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise CharacteriseError("a noise density needs rising frequencies")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def percent_of(value, full_scale):
    if not full_scale > 0:
        raise CharacteriseError("a full scale must be positive")
    return 100.0 * abs(value) / full_scale


def clock_edges(t, clock, rising=True):
    """Zero crossings of a differential clock."""
    edges = crossings(np.asarray(t), np.asarray(clock), 0.0, rising=rising)
    if len(edges) < 2:
        raise CharacteriseError(f"the clock has {len(edges)} {'rising' if rising else 'falling'} edges")
    return edges


def edge_delay(reference, edges, most):
    """Mean delay from each reference edge to the first later edge within
    `most` seconds; every reference edge needs one."""
    edges = np.asarray(edges)
    delays = []
    for edge in reference:
        later = edges[(edges > edge) & (edges <= edge + most)]
        if later.size == 0:
            raise CharacteriseError(f"no edge within {most:.3g} s of the reference edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def crossings_both(t, v, level=0.0):
    """Times at which v crosses level either way, in order."""
    return np.sort(np.concatenate((crossings(np.asarray(t), np.asarray(v), level, True),
                                   crossings(np.asarray(t), np.asarray(v), level, False))))


def latest_delay(reference, edges, most):
    """Median delay of each edge after the latest reference edge before it,
    for edges that follow one within `most` seconds."""
    reference = np.sort(np.asarray(reference))
    delays = []
    for edge in edges:
        earlier = reference[(reference < edge) & (reference >= edge - most)]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if len(delays) < 2:
        raise CharacteriseError(f"only {len(delays)} edges follow a reference edge")
    return float(np.median(delays))


def tap_timing(t, tap, instants, decisions, ui, sign=-1):
    """Delay and settling of a tap's step at the summing node after the
    decision that it carries. `tap` is the tap's part of the summing node,
    `instants` the sampling instants of the decisions and `decisions` their
    values (0 or 1). A carried one moves the node by `sign`. Returns
    (delay from the instant to the step's middle, 10 to 90 % time / 0.8)."""
    t = np.asarray(t)
    tap = np.asarray(tap)
    decisions = np.asarray(decisions)
    middle = 0.5 * (tap.max() + tap.min())
    swing = tap.max() - tap.min()
    if not swing > 0:
        raise CharacteriseError("the tap does not move the summing node")
    candidates = []
    steps = []
    for rising in (True, False):
        carried = 1 if (rising == (sign > 0)) else 0
        for cross in crossings(t, tap, middle, rising=rising):
            for m in range(1, len(decisions)):
                if decisions[m] == carried and decisions[m - 1] != carried and 0 < cross - instants[m] < 4 * ui:
                    candidates.append(cross - instants[m])
            low = tap.min() + 0.1 * swing
            high = tap.min() + 0.9 * swing
            window = (t > cross - ui) & (t < cross + ui)
            below = crossings(t[window], tap[window], low, rising=rising)
            above = crossings(t[window], tap[window], high, rising=rising)
            if below.size and above.size:
                steps.append(abs(above[np.argmin(np.abs(above - cross))] - below[np.argmin(np.abs(below - cross))]))
    if len(candidates) < 3:
        raise CharacteriseError(f"only {len(candidates)} tap steps match a decision")
    candidates = np.array(candidates)
    support = [np.count_nonzero(np.abs(candidates - c) < 0.1 * ui) for c in candidates]
    best = candidates[int(np.argmax(support))]
    chosen = candidates[np.abs(candidates - best) < 0.1 * ui]
    if len(chosen) < 3:
        raise CharacteriseError("the tap steps agree on no delay")
    if not steps:
        raise CharacteriseError("no tap step has both its 10 and 90 % points")
    return float(np.median(chosen)), float(np.median(steps) / 0.8)


def sensitivity(volts, resolved):
    """Smallest input magnitude from which every larger input was resolved
    correctly. `volts` are inputs less the trip point at the sampling
    instant, `resolved` whether each reached a correct full decision in
    time. Returns (sensitivity, whether any input failed)."""
    volts = np.abs(np.asarray(volts, dtype=float))
    resolved = np.asarray(resolved, dtype=bool)
    if volts.size == 0 or volts.size != resolved.size:
        raise CharacteriseError("a sensitivity needs decisions")
    order = np.argsort(-volts)
    volts, resolved = volts[order], resolved[order]
    if not resolved[0]:
        raise CharacteriseError(f"the largest input, {volts[0] * 1e3:.3g} mV, was not resolved")
    failed = np.nonzero(~resolved)[0]
    if failed.size == 0:
        return float(volts[-1]), False
    # an input equal to a failed one counts as failed too, whatever its place in the sort
    larger = volts[volts > volts[failed[0]]]
    if larger.size == 0:
        raise CharacteriseError(f"the largest input, {volts[0] * 1e3:.3g} mV, was not resolved every time")
    return float(np.min(larger)), True


def clock_phase(instant, clock_delay, ui):
    """Delay of the clock source's first rising edge after a bit's launch
    that puts the slicers' latch clocks, `clock_delay` behind the source,
    on `instant` after the launch of some bit. The clock runs at half the
    bit rate, so the phase lies in [0, 2 UI)."""
    if not ui > 0:
        raise CharacteriseError("the unit interval must be positive")
    if not (np.isfinite(instant) and np.isfinite(clock_delay)):
        raise CharacteriseError("the instant and the clock delay must be finite")
    if clock_delay < 0:
        raise CharacteriseError("a clock delay cannot be negative")
    return float((instant - clock_delay) % (2 * ui))
