from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A vector written as two columns of one name (real, imaginary) comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values not finite")

    columns = {}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise MeasurementError(f"{path}: vector {name} missing")
    return columns


def loss_db(freq, s21, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, freq, -20 * np.log10(np.abs(s21))))


def pulse_spectrum(freq, amplitude, width, edge, delay):
    """Trapezoid that starts to rise at delay, with linear edges and width at half height."""
    centre = delay + (width + edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def uniform_spacing(freq):
    if len(freq) < 3 or freq[0] != 0:
        raise MeasurementError("the sweep must start at 0 Hz")
    spacing = np.diff(freq)
    if np.ptp(spacing) > 1e-6 * spacing.mean():
        raise MeasurementError("the sweep must be linear")
    return spacing.mean()


def pulse_through(freq, s21, amplitude, width, edge, delay, step):
    """Time and response of the pulse through s21, by inverse FFT."""
    spacing = uniform_spacing(freq)
    count = int(round(1 / (spacing * step)))
    if count // 2 + 1 < len(freq):
        raise MeasurementError(f"time step {step:g} s drops part of the sweep")
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:len(freq)] = s21 * pulse_spectrum(freq, amplitude, width, edge, delay)
    response = np.fft.irfft(spectrum, count) * count * spacing
    return np.arange(count) * step, response


def largest_difference_pct(measured, reference):
    measured = np.asarray(measured)
    reference = np.asarray(reference)
    if measured.shape != reference.shape or measured.size == 0:
        raise MeasurementError("waveforms differ in length or are empty")
    peak = np.abs(reference).max()
    if peak == 0:
        raise MeasurementError("reference waveform is zero")
    return float(100 * np.abs(measured - reference).max() / peak)


def pulse_error_pct(time, measured, reference_time, reference):
    """Largest difference of a transient from a reference waveform, over the reference's peak."""
    if time[-1] > reference_time[-1]:
        raise MeasurementError("the transient runs past the reference waveform")
    return largest_difference_pct(measured, np.interp(time, reference_time, reference))


def _number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def _last_digit(token):
    """Size of one unit in the last printed digit of a decimal token."""
    mantissa, _, exponent = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def _tokens(line):
    return line.replace("=", " = ").replace("(", " ( ").replace(")", " ) ").split()


def netlist_differences(reference, candidate, relative=1e-4):
    """Lines of two generated netlists that differ beyond rounding.

    Element lines must match token for token, and their numbers within
    `relative`. A comment's numbers may also differ by one unit in their last
    printed digit, because a fitted figure can round either way on another
    machine. Returns one message a differing line.
    """
    reference_lines = reference.splitlines()
    candidate_lines = candidate.splitlines()
    if len(reference_lines) != len(candidate_lines):
        return [f"{len(candidate_lines)} lines against {len(reference_lines)}"]
    differences = []
    for number, (old, new) in enumerate(zip(reference_lines, candidate_lines), start=1):
        comment = old.lstrip().startswith("*")
        old_tokens, new_tokens = _tokens(old), _tokens(new)
        if len(old_tokens) != len(new_tokens):
            differences.append(f"line {number}: {new!r} against {old!r}")
            continue
        for a, b in zip(old_tokens, new_tokens):
            x, y = _number(a), _number(b)
            if x is None or y is None:
                if a != b:
                    differences.append(f"line {number}: {b!r} against {a!r}")
                    break
                continue
            allowed = relative * max(abs(x), abs(y))
            if comment:
                allowed = max(allowed, _last_digit(a), _last_digit(b))
            if abs(x - y) > allowed * (1 + 1e-9):
                differences.append(f"line {number}: {b} against {a}")
                break
    return differences
