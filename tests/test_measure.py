import struct

import numpy as np
import pytest

from welsor import measure, rawfile
from welsor.prbs import prbs

UI = 100e-12


def nrz(levels, ui=UI, step=1e-12, edge=2e-12, shifts=None):
    """Piecewise-linear NRZ waveform holding levels[k] over UI k, with an
    edge of the given length at each boundary, moved by shifts[k]."""
    count = len(levels)
    t_points = [0.0]
    v_points = [levels[0]]
    for k in range(1, count):
        boundary = k * ui + (0.0 if shifts is None else shifts[k])
        t_points += [boundary - edge / 2, boundary + edge / 2]
        v_points += [levels[k - 1], levels[k]]
    t_points.append(count * ui)
    v_points.append(levels[-1])
    t = np.arange(0, count * ui, step)
    return t, np.interp(t, t_points, v_points)


# prbs

def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    for period in (63, 126):
        assert not np.array_equal(bits[:period], bits[period:2 * period])


def test_prbs7_follows_its_polynomial():
    bits = prbs(7, 200).astype(int)
    for n in range(7, 200):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_prbs_rejects_zero_seed_and_unknown_order():
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs(9, 10)


# bit compare

def test_align_finds_lag_and_counts_errors():
    sent = prbs(7, 600)
    received = np.concatenate([np.zeros(13, dtype=np.uint8), sent])[:560].copy()
    for index in (200, 301, 450):
        received[index] ^= 1
    lag, errors, compared = measure.align(received, sent, skip=100, max_lag=40)
    assert lag == 13
    assert errors == 3
    assert compared == 560 - 113


def test_align_counts_inverted_data_as_failure():
    sent = prbs(7, 400)
    with pytest.raises(measure.MeasureError):
        measure.align(1 - sent, sent, max_lag=20)


def test_align_rejects_empty_input():
    with pytest.raises(measure.MeasureError):
        measure.align([], prbs(7, 100))


def staggered_outputs(t, words, period=3.2e-9):
    """Outputs that change one after another, 0.6 ns after a rising clock
    edge and then every 0.8 ns, as the capture latches do."""
    outputs = []
    for position in range(len(words[0])):
        trace = np.zeros_like(t)
        change = 0.6e-9 + position * 0.8e-9
        for cycle in range(8):
            value = words[cycle % len(words)][position]
            start = cycle * period + change
            trace[(t >= start) & (t < start + period)] = value * 1.2
        outputs.append(trace)
    return outputs


def test_read_words_orders_outputs_in_time():
    vdd = 1.2
    t = np.arange(0, 20e-9, 10e-12)
    clock = np.where((t % 3.2e-9) < 1.6e-9, vdd, 0.0)
    bits, unknown = measure.read_words(t, clock, staggered_outputs(t, [[1, 0, 0, 1], [0, 1, 1, 0]]), vdd)
    assert unknown == 0
    assert list(bits[:8]) == [1, 0, 0, 1, 0, 1, 1, 0]


def test_read_words_reads_at_the_rising_edge():
    vdd = 1.2
    t = np.arange(0, 20e-9, 10e-12)
    clock = np.where((t % 3.2e-9) < 1.6e-9, vdd, 0.0)
    outputs = staggered_outputs(t, [[1, 1, 1, 1], [0, 0, 0, 0]])
    bits, _ = measure.read_words(t, clock, outputs, vdd)
    assert list(bits[:8]) == [1, 1, 1, 1, 0, 0, 0, 0]
    inverted, _ = measure.read_words(t, vdd - clock, outputs, vdd)
    assert list(inverted[:8]) == [1, 1, 0, 0, 0, 0, 1, 1]


def test_edge_margins_known_answer():
    edges = [1.0, 3.0, 5.0]
    transitions = [0.7, 1.4, 2.5, 3.9, 4.6]
    setup, hold = measure.edge_margins(edges, transitions)
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.4)


@pytest.mark.parametrize("transitions, setup, hold", [([0.8, 1.5], 0.2, 0.5), ([0.5, 1.2], 0.5, 0.2)])
def test_edge_margins_keep_setup_and_hold_apart(transitions, setup, hold):
    assert measure.edge_margins([1.0], transitions) == pytest.approx((setup, hold))


def test_edge_margins_take_the_worst_edge_in_either_order():
    transitions = [0.9, 1.8, 2.5, 3.3]
    assert measure.edge_margins([1.0, 3.0], transitions) == pytest.approx((0.1, 0.3))
    assert measure.edge_margins([3.0, 1.0], transitions) == pytest.approx((0.1, 0.3))


@pytest.mark.parametrize("edges, transitions", [([], [1.0]), ([1.0], []), ([1.0], [2.0]), ([2.0], [1.0])])
def test_edge_margins_need_both_sides(edges, transitions):
    with pytest.raises(measure.MeasureError):
        measure.edge_margins(edges, transitions)


def test_read_words_counts_mid_rail_samples():
    vdd = 1.2
    t = np.arange(0, 10e-9, 10e-12)
    clock = np.where((t % 3.2e-9) < 1.6e-9, vdd, 0.0)
    bits, unknown = measure.read_words(t, clock, [np.full_like(t, 0.6)], vdd)
    assert unknown == len(bits)


def test_read_words_needs_a_clock():
    t = np.arange(0, 1e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.read_words(t, np.zeros_like(t), [np.zeros_like(t)], 1.2)


# eye

def isi_signal(amplitude_after_one, amplitude_after_zero, h1=0.03, count=600, shifts=None):
    bits = prbs(7, count)
    signs = 2.0 * bits - 1
    levels = np.empty(count)
    levels[0] = amplitude_after_one * signs[0]
    for k in range(1, count):
        amplitude = amplitude_after_one if bits[k - 1] else amplitude_after_zero
        levels[k] = amplitude * signs[k] + h1 * signs[k - 1]
    t, v = nrz(levels, shifts=shifts)
    centres = (np.arange(count) + 0.5) * UI
    return t, v, centres, bits


def test_eye_is_conditioned_on_the_previous_bit():
    t, v, centres, bits = isi_signal(0.1, 0.1)
    eyes, worse = measure.conditioned_eye(t, v, centres, bits, UI)
    assert eyes[1][0] == pytest.approx(0.2, abs=2e-3)
    assert eyes[0][0] == pytest.approx(0.2, abs=2e-3)
    assert eyes[1][2] == pytest.approx(0.03, abs=2e-3)
    assert eyes[0][2] == pytest.approx(-0.03, abs=2e-3)


@pytest.mark.parametrize("after_one, after_zero, smaller", [(0.1, 0.08, 0), (0.08, 0.1, 1)])
def test_eye_takes_the_worse_in_either_order(after_one, after_zero, smaller):
    t, v, centres, bits = isi_signal(after_one, after_zero)
    eyes, worse = measure.conditioned_eye(t, v, centres, bits, UI)
    assert worse == eyes[smaller]
    assert worse[0] == pytest.approx(0.16, abs=2e-3)


def test_eye_width_follows_edge_jitter():
    count = 600
    rng = np.random.default_rng(7)
    shifts = rng.choice([-10e-12, 10e-12], size=count)
    t, v, centres, bits = isi_signal(0.1, 0.1, h1=0.0, count=count, shifts=shifts)
    eyes, worse = measure.conditioned_eye(t, v, centres, bits, UI)
    assert worse[1] == pytest.approx(0.8, abs=0.02)


def test_closed_eye_reads_negative():
    t, v, centres, bits = isi_signal(0.02, 0.02, h1=0.0)
    noise = np.random.default_rng(3).normal(0, 0.05, size=v.size)
    eyes, worse = measure.conditioned_eye(t, v + noise, centres, bits, UI)
    assert worse[0] < 0


def test_eye_needs_both_conditions():
    t = np.arange(0, 60e-9, 1e-12)
    centres = (np.arange(500) + 0.5) * UI
    with pytest.raises(measure.MeasureError):
        measure.conditioned_eye(t, np.ones_like(t), centres, np.ones(500, dtype=np.uint8), UI)


# energy and levels

def test_energy_per_bit_of_a_known_load():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, 10e-3)
    assert measure.energy_per_bit(t, current, 2.5, 10e-9, 90e-9, 10e9) == pytest.approx(2.5)


def test_energy_refuses_a_reversed_ammeter():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, np.full_like(t, -1e-3), 2.5, 10e-9, 90e-9, 10e9)


def test_energy_reads_leakage_as_drawn():
    t = np.linspace(0, 100e-9, 1001)
    energy = measure.energy_per_bit(t, np.full_like(t, -5e-9), 1.2, 10e-9, 90e-9, 10e9)
    assert abs(energy) < 1e-6


def test_mean_refuses_a_window_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(t, t, 5e-9, 20e-9)


def test_sample_lag_of_a_delayed_stream():
    sent = prbs(7, 400)
    t, v = nrz(np.concatenate([np.zeros(9), 2.0 * sent - 1]))
    instants = (np.arange(400) + 0.5) * UI
    lag, score = measure.sample_lag(t, v, instants, sent, 30)
    assert lag == 9
    assert score == 1.0


# raw files

def write_raw(path, names, rows, truncate=0):
    header = (
        "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
        + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
        + "Binary:\n")
    payload = b"".join(struct.pack("<%dd" % len(row), *row) for row in rows)
    with open(path, "wb") as handle:
        handle.write(header.encode() + payload[:len(payload) - truncate])


def test_raw_reader_reads_binary(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0), (1e-12, 2.0), (2e-12, 3.0)])
    vectors = rawfile.read(path)
    assert list(rawfile.vector(vectors, "V(A)")) == [1.0, 2.0, 3.0]


def test_raw_reader_fails_on_truncated_file(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0), (1e-12, 2.0)], truncate=4)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_reader_fails_on_missing_file_and_vector(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0)])
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(rawfile.read(path), "v(b)")


def test_raw_reader_fails_on_empty_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_cursors_of_a_known_response():
    bits = prbs(7, 500)
    symbols = 2.0 * bits - 1
    weights = {-1: 0.01, 0: 0.175, 1: 0.06, 2: -0.02, 3: 0.008}
    levels = np.zeros(len(bits) + 3)
    for k in range(len(levels)):
        bit = k - 3
        levels[k] = 0.004 + sum(w * symbols[bit - j] for j, w in weights.items() if 0 <= bit - j < len(bits))
    t, v = nrz(levels)
    instants = (np.arange(len(levels)) + 0.5) * UI
    offset, found = measure.cursors(t, v, instants, bits, 3, pre=1, post=3)
    assert offset == pytest.approx(0.004, abs=1e-6)
    for j, w in weights.items():
        assert found[j] == pytest.approx(w, abs=1e-6)


def test_cursors_need_enough_samples():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.cursors(t, np.zeros_like(t), (np.arange(10) + 0.5) * UI, prbs(7, 10), 0)


def test_soa_reports_counts_only_limit_reports():
    log = "\n".join([
        "Instance: q.x1.q1 Model: m Time: 1e-9 |Vce|=1.86 has exceeded Vce_max=1.6",
        "Instance: q.x1.q2 Model: m Time: 2e-9 substrate juntion is forward biased",
        "Instance: q.x1.q1 Model: m Time: 3e-9 |Vbe|=1.7 has exceeded Vbe_max=1.6",
        "Warning: vce_max is large",
    ])
    assert measure.soa_reports(log) == 2
    assert measure.soa_reports("") == 0


def test_stepping_reports_counts_rescues_of_the_operating_point():
    log = "\n".join([
        "The temperature limiting function received NaN.",
        "Please check your power dissipation and improve your heat sink Rth!",
        "Note: Starting dynamic gmin stepping",
        "Note: Dynamic gmin stepping completed",
        "Warning: singular matrix:  check node xlane.xthr_e1.top",
        "Note: Starting source stepping",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Instance: q.x1.q1 Model: m Time: 1e-9 |Vce|=1.86 has exceeded Vce_max=1.6",
    ])
    assert measure.stepping_reports(log) == 5
    assert measure.stepping_reports("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1") == 0


# transient iterations

RUSAGE = """Nominal temperature = 27
Operating temperature = 27
Total iterations = 183724
Transient iterations = 183580
Circuit Equations = 16262
Transient timepoints = 45211
Accepted timepoints = 45211
Rejected timepoints = 0
Total analysis time (seconds) = 1312.4
Transient iterations for the last time point = 4
"""


def test_transient_iterations_reads_ngspice_count():
    assert measure.transient_iterations(RUSAGE) == 183580
    assert measure.transient_iterations("Transient iterations = 532\n") == 532


def test_transient_iterations_missing_line_fails():
    without = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith("Transient iterations ="))
    with pytest.raises(measure.MeasureError):
        measure.transient_iterations(without)
    with pytest.raises(measure.MeasureError):
        measure.transient_iterations("")


def test_transient_iterations_garbled_fails():
    for garbled in ("Transient iterations = \n", "Transient iterations = 1.8e5\n",
                    "Transient iterations = nan\n", "Transient iterations = 12 34\n",
                    RUSAGE + "Transient iterations = 17\n"):
        with pytest.raises(measure.MeasureError):
            measure.transient_iterations(garbled)
