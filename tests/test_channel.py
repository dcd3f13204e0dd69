import numpy as np
import pytest

from welsor.channel import (MeasurementError, largest_difference_pct, loss_db,
                            pulse_error_pct, pulse_spectrum, pulse_through, read_table)

TAU = 20e-12
AMPLITUDE = 0.8
WIDTH = 100e-12
EDGE = 30e-12
DELAY = 150e-12


def low_pass(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def ramp_response(t):
    s = np.maximum(t, 0)
    return s - TAU * (1 - np.exp(-s / TAU))


def low_pass_pulse(t, width=WIDTH, edge=EDGE):
    start = t - DELAY
    return AMPLITUDE / edge * (ramp_response(start) - ramp_response(start - edge)
                               - ramp_response(start - width)
                               + ramp_response(start - width - edge))


@pytest.fixture
def sweep():
    freq = np.linspace(0, 500e9, 25001)
    return freq, low_pass(freq)


# known answers

def test_loss_of_low_pass(sweep):
    freq, s21 = sweep
    corner = 1 / (2 * np.pi * TAU)
    assert loss_db(freq, s21, corner) == pytest.approx(10 * np.log10(2), abs=0.01)
    assert loss_db(freq, s21, 2 * corner) == pytest.approx(10 * np.log10(5), abs=0.01)


def test_pulse_area():
    assert pulse_spectrum(np.array([0.0]), AMPLITUDE, WIDTH, EDGE, DELAY)[0] == \
        pytest.approx(AMPLITUDE * WIDTH)


def test_pulse_through_low_pass(sweep):
    time, response = pulse_through(*sweep, AMPLITUDE, WIDTH, EDGE, DELAY, 0.5e-12)
    window = time < 1e-9
    expected = low_pass_pulse(time[window])
    assert largest_difference_pct(response[window], expected) < 0.5
    assert response[window].max() == pytest.approx(expected.max(), rel=0.005)


def test_pulse_check_sees_wrong_edge_and_sign(sweep):
    freq, s21 = sweep
    time, response = pulse_through(freq, s21, AMPLITUDE, WIDTH, EDGE, DELAY, 0.5e-12)
    window = time < 1e-9
    swapped = low_pass_pulse(time[window], width=EDGE, edge=WIDTH)
    assert largest_difference_pct(response[window], swapped) > 10
    time, mirrored = pulse_through(freq, np.conj(s21), AMPLITUDE, WIDTH, EDGE, DELAY, 0.5e-12)
    assert largest_difference_pct(mirrored[window], low_pass_pulse(time[window])) > 10


def test_pulse_error_on_transient_grid(sweep):
    reference_time, reference = pulse_through(*sweep, AMPLITUDE, WIDTH, EDGE, DELAY, 0.5e-12)
    time = np.sort(np.concatenate([np.linspace(0, 1e-9, 700), [0.3e-9 + 1e-15]]))
    measured = low_pass_pulse(time)
    assert pulse_error_pct(time, measured, reference_time, reference) < 0.5
    assert pulse_error_pct(time, 2 * measured, reference_time, reference) > 50


# worst case in either order

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_difference(order, sign):
    reference = np.array([1.0, 2.0, 4.0, 2.0, -1.0])
    measured = reference + sign * np.array([0.2, 0.0, 0.0, 0.0, 0.4])
    assert largest_difference_pct(measured[::order], reference[::order]) == pytest.approx(10)


def test_peak_of_negative_reference():
    reference = np.array([-4.0, -1.0, 0.0])
    assert largest_difference_pct(reference + [0, 0, 0.2], reference) == pytest.approx(5)


# bad input

def write(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path, " frequency  s21  s21  gain\n"
                           " 0.0  1.0  0.0  2.0\n"
                           " 1e9  0.5  -0.5  3.0\n")
    table = read_table(path, ["frequency", "s21", "gain"])
    assert table["s21"][1] == 0.5 - 0.5j
    assert table["gain"].tolist() == [2.0, 3.0]
    assert table["frequency"][1] == 1e9


@pytest.mark.parametrize("text", [
    "",
    " frequency  s21  s21\n",
    " frequency  s21  s21\n 0.0  1.0\n",
    " frequency  s21  s21\n 0.0  1.0  abc\n",
    " frequency  s21  s21\n 0.0  nan  0.0\n",
])
def test_read_table_rejects_garbled_file(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_table(write(tmp_path, text), ["frequency", "s21"])


def test_read_table_rejects_missing_vector(tmp_path):
    path = write(tmp_path, " frequency  s21  s21\n 0.0  1.0  0.0\n")
    with pytest.raises(MeasurementError, match="s21_18"):
        read_table(path, ["frequency", "s21", "s21_18"])


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "tran.txt", ["time"])


def test_loss_outside_sweep(sweep):
    with pytest.raises(MeasurementError):
        loss_db(*sweep, 600e9)


def test_pulse_needs_linear_sweep_from_dc():
    freq = np.geomspace(1e6, 1e10, 100)
    with pytest.raises(MeasurementError):
        pulse_through(freq, low_pass(freq), AMPLITUDE, WIDTH, EDGE, DELAY, 1e-12)
    freq = np.linspace(1e6, 1e10, 100)
    with pytest.raises(MeasurementError):
        pulse_through(freq, low_pass(freq), AMPLITUDE, WIDTH, EDGE, DELAY, 1e-12)


def test_pulse_needs_fine_enough_step(sweep):
    with pytest.raises(MeasurementError):
        pulse_through(*sweep, AMPLITUDE, WIDTH, EDGE, DELAY, 2e-12)
