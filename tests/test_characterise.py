import sys
from pathlib import Path

import numpy as np
import pytest

from welsor import characterise as ch

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise as bench  # noqa: E402
import model as model_bench  # noqa: E402

UI = 100e-12
EDGE = 50e-12


def grid(points=400, step=100e6):
    return step * np.arange(1, points + 1)


# pulse responses

def test_flat_response_gives_the_transmitted_pulse():
    f = grid()
    t, v = ch.pulse_response(f, np.ones(f.size), UI, EDGE, 1.6, 5e-12)
    assert np.interp(UI / 2, t, v) == pytest.approx(1.6, abs=0.02)
    assert np.interp(0.0, t, v) == pytest.approx(0.8, abs=0.03)
    assert np.interp(UI, t, v) == pytest.approx(0.8, abs=0.03)
    assert abs(np.interp(2 * UI, t, v)) < 0.02
    assert np.sum(v) * 5e-12 == pytest.approx(1.6 * UI, rel=1e-3)


def test_delay_and_sign_survive():
    f = grid()
    delay = 1e-9
    t, v = ch.pulse_response(f, -0.5 * np.exp(-2j * np.pi * f * delay), UI, EDGE, 1.6, 5e-12)
    assert np.interp(delay + UI / 2, t, v) == pytest.approx(-0.8, abs=0.01)
    assert np.interp(delay, t, v) == pytest.approx(-0.4, abs=0.02)
    assert np.interp(delay + UI, t, v) == pytest.approx(-0.4, abs=0.02)
    assert abs(np.interp(delay - UI, t, v)) < 0.01


def test_pulse_needs_a_clean_grid():
    f = grid()
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_response(f[::-1], np.ones(f.size), UI, EDGE, 1.6, 5e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_response(f, np.ones(f.size), UI, EDGE, 1.6, 20e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_response(f[:4], np.ones(4), UI, EDGE, 1.6, 5e-12)


def test_crop_around_the_peak():
    v = np.zeros(100)
    v[40] = 1.0
    assert ch.crop(v, 1.0, 5.0, 10.0) == (35, 51)
    with pytest.raises(ch.CharacteriseError):
        ch.crop(v, 1.0, 50.0, 10.0)


# trip points and dac steps

def test_trip_point_of_a_line_and_a_bend():
    x = np.linspace(-0.2, 0.2, 11)
    assert ch.trip_point(x, 3 * (x - 0.013)) == pytest.approx(0.013, abs=1e-9)
    assert ch.trip_point(x, -3 * (x - 0.013)) == pytest.approx(0.013, abs=1e-9)
    bend = np.tanh(5 * (x - 0.07))
    assert ch.trip_point(x, bend) == pytest.approx(0.07, abs=1e-3)


def test_trip_point_fails_without_one_crossing():
    x = np.linspace(-0.2, 0.2, 11)
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(x, x + 1)
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(x, np.sin(40 * x))
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(x, x[:-1])


def test_dac_step_removes_the_keep_alive():
    lsb, keep = 1.5e-3, 0.125 * 1.5e-3
    levels = {c: c * lsb + np.sign(c) * keep + 0.9e-3 for c in (-31, -15, -8, 8, 15, 31)}
    assert ch.dac_step(levels) == pytest.approx(lsb, rel=1e-9)
    assert ch.dac_step(levels, 8, 15) == pytest.approx(lsb, rel=1e-9)
    assert ch.dac_step({c: -v for c, v in levels.items()}) == pytest.approx(-lsb, rel=1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.dac_step({c: v for c, v in levels.items() if c != -15})


# summer transfer

def test_compression_point_of_a_tanh():
    x = np.linspace(-1, 1, 401)
    found = ch.compression_point(x, 0.5 * np.tanh(x))
    # tanh(x) / x = 10^(-1/20) at x = 0.6125
    assert found[0] == pytest.approx(0.6125, abs=0.006)
    assert found[1] == pytest.approx(0.5 * np.tanh(0.6125), abs=0.004)


def test_compression_takes_the_worse_side_in_both_orders():
    x = np.linspace(-1, 1, 401)
    lopsided = np.where(x > 0, np.tanh(x), np.tanh(2 * x) / 2)
    assert ch.compression_point(x, lopsided)[0] == pytest.approx(0.6125 / 2, abs=0.006)
    mirrored = -lopsided[::-1]
    assert ch.compression_point(x, mirrored)[0] == pytest.approx(0.6125 / 2, abs=0.006)


def test_compression_beyond_the_range_and_bad_input():
    x = np.linspace(-0.1, 0.1, 41)
    assert ch.compression_point(x, 2 * x) is None
    with pytest.raises(ch.CharacteriseError):
        ch.compression_point(x[::-1], x)
    with pytest.raises(ch.CharacteriseError):
        ch.compression_point(x, -x)


# noise and levels

def test_rms_noise_of_a_flat_density():
    f = np.linspace(0, 1e9, 1001)
    assert ch.rms_noise(f, np.full(f.size, 1e-9)) == pytest.approx(np.sqrt(1e9) * 1e-9, rel=1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.rms_noise(f[::-1], np.full(f.size, 1e-9))


def test_percent_of_full_scale():
    assert ch.percent_of(-0.12, 0.3) == pytest.approx(40.0)
    with pytest.raises(ch.CharacteriseError):
        ch.percent_of(0.1, 0.0)


# timing

def test_edge_delays():
    reference = np.array([1.0, 3.0, 5.0])
    assert ch.edge_delay(reference, reference + 0.4, 1.0) == pytest.approx(0.4)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delay(reference, reference[:2] + 0.4, 1.0)
    assert ch.latest_delay(reference, np.array([1.3, 5.3, 9.0]), 1.0) == pytest.approx(0.3)
    with pytest.raises(ch.CharacteriseError):
        ch.latest_delay(reference, np.array([9.0]), 1.0)


def tap_waveform(decisions, delay, ramp, amplitude=-0.06, step=1e-12):
    instants = 0.3e-9 + UI * np.arange(len(decisions))
    t = np.arange(0, instants[-1] + 5 * UI, step)
    points_t, points_v = [0.0], [amplitude * (2 * decisions[0] - 1)]
    for m in range(1, len(decisions)):
        if decisions[m] != decisions[m - 1]:
            start = instants[m] + delay - ramp / 2
            points_t += [start, start + ramp]
            points_v += [amplitude * (2 * decisions[m - 1] - 1), amplitude * (2 * decisions[m] - 1)]
    return t, np.interp(t, points_t, points_v), instants


def test_tap_timing_finds_delay_and_settling():
    decisions = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0])
    t, tap, instants = tap_waveform(decisions, 115e-12, 30e-12)
    delay, settle = ch.tap_timing(t, tap, instants, decisions, UI, sign=-1)
    assert delay == pytest.approx(115e-12, abs=1e-12)
    assert settle == pytest.approx(30e-12, abs=2e-12)
    t, tap, instants = tap_waveform(decisions, 205e-12, 30e-12)
    assert ch.tap_timing(t, tap, instants, decisions, UI, sign=-1)[0] == pytest.approx(205e-12, abs=1e-12)


def test_tap_timing_catches_a_swapped_sign():
    decisions = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0])
    t, tap, instants = tap_waveform(decisions, 115e-12, 30e-12)
    try:
        delay = ch.tap_timing(t, -tap, instants, decisions, UI, sign=-1)[0]
    except ch.CharacteriseError:
        return
    assert abs(delay - 115e-12) > 20e-12
    with pytest.raises(ch.CharacteriseError):
        ch.tap_timing(t, np.zeros(t.size), instants, decisions, UI)


def test_sensitivity_in_any_order():
    volts = np.array([32, 16, 8, 4, 2, 1]) * 1e-3
    resolved = np.array([True, True, True, False, True, False])
    assert ch.sensitivity(volts, resolved) == (pytest.approx(8e-3), True)
    order = np.array([5, 2, 0, 4, 1, 3])
    assert ch.sensitivity(-volts[order], resolved[order]) == (pytest.approx(8e-3), True)
    assert ch.sensitivity(volts, np.ones(6, bool)) == (pytest.approx(1e-3), False)
    with pytest.raises(ch.CharacteriseError):
        ch.sensitivity(volts, ~resolved)
    with pytest.raises(ch.CharacteriseError):
        ch.sensitivity([], [])


# files

def test_read_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency sr si\n 1e8 0.5 -0.1\n 2e8 0.4 -0.2\n")
    table = ch.read_table(path, ["sr", "si"])
    assert table["frequency"].tolist() == [1e8, 2e8]
    assert table["si"].tolist() == [-0.1, -0.2]
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(path, ["lr"])
    path.write_text(" frequency sr si\n 1e8 0.5 nan\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(path, ["sr"])
    path.write_text(" frequency sr si\n 1e8 0.5 x\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(path, ["sr"])
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "none.txt", ["sr"])


def test_echoed_values():
    assert bench.echoed("lin_cm = 2.148\n", "lin_cm") == pytest.approx(2.148)
    with pytest.raises(bench.BenchError):
        bench.echoed("lin_cm = 2.1\nlin_cm = 2.2\n", "lin_cm")
    with pytest.raises(bench.BenchError):
        bench.echoed("lin_cm = nothing\n", "lin_cm")
    with pytest.raises(bench.BenchError):
        bench.echoed("", "lin_cm")


def test_reference_code_is_the_one_with_least_residual_isi():
    step = 5e-12
    t = np.arange(0, 4e-9, step)
    volts = []
    for code in range(16):
        pulse = np.zeros(t.size)
        for k, height in enumerate([0.3, 0.1, 0.02, 0.01, 0.02 * abs(code - 11)]):
            pulse += 2 * height * np.exp(-((t - 1e-9 - k * UI) / 15e-12) ** 2)
        volts.append(pulse)
    code, peak = bench.reference_code(t, np.array(volts))
    assert code == 11
    assert peak == pytest.approx(1e-9, abs=step)


def test_model_figures_are_read_once_each():
    text = "\n".join(f"{name} = 1.5 (model)" for name in model_bench.NEEDED)
    assert model_bench.model_figures(text)["snr_db"] == 1.5
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(text.replace("snr_db = 1.5", "snr_db = nan1"))
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(text + "\nsnr_db = 2")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(text.replace("bits_checked", "bits"))


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
