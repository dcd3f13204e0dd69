import importlib.util
from pathlib import Path

import numpy as np
import pytest

from welsor import measure

ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12


def deck_module():
    spec = importlib.util.spec_from_file_location("summer_deck", ROOT / "benches" / "summer_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tanh_transfer(gain, limit, step=0.005, span=1.0):
    drive = np.arange(-span, span + step / 2, step)
    return drive, limit * np.tanh(gain * drive / limit)


def tanh_compression(gain, limit):
    """1 dB point of limit * tanh(gain * x / limit), by bisection."""
    low, high = 1e-6, 10.0
    target = 10 ** (-1 / 20)
    for _ in range(200):
        x = (low + high) / 2
        ratio = np.tanh(gain * x / limit) / (gain * x / limit)
        low, high = (x, high) if ratio > target else (low, x)
    return x


# compression point

def test_compression_of_a_tanh_transfer():
    drive, output = tanh_transfer(0.8, 0.45)
    expected = tanh_compression(0.8, 0.45)
    assert measure.compression_point(drive, output) == pytest.approx(expected, rel=0.01)


def test_compression_does_not_depend_on_gain_or_offset():
    drive, output = tanh_transfer(2.0, 0.45)
    found = measure.compression_point(drive, output + 0.03)
    assert found == pytest.approx(tanh_compression(2.0, 0.45), rel=0.01)
    assert found < 0.6 * measure.compression_point(*tanh_transfer(0.8, 0.45))


def test_compression_takes_the_worse_side_either_way():
    drive = np.arange(-1.0, 1.0025, 0.005)
    early = 0.3 * np.tanh(drive / 0.3)
    late = 0.6 * np.tanh(drive / 0.6)
    positive_early = np.where(drive > 0, early, late)
    negative_early = np.where(drive > 0, late, early)
    first = measure.compression_point(drive, positive_early)
    second = measure.compression_point(drive, negative_early)
    assert first == pytest.approx(second, rel=0.01)
    assert first == pytest.approx(tanh_compression(1.0, 0.3), rel=0.01)


def test_compression_refuses_an_inverted_transfer():
    drive, output = tanh_transfer(0.8, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(drive, -output)


def test_compression_refuses_a_linear_transfer():
    drive = np.arange(-0.5, 0.501, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(drive, 0.8 * drive)


def test_compression_refuses_garbled_drives():
    drive, output = tanh_transfer(0.8, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(drive[::-1], output[::-1])
    with pytest.raises(measure.MeasureError):
        measure.compression_point(drive[drive > 0], output[drive > 0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point(drive, output[:-1])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([], [])


# largest output

def test_largest_finds_a_negative_peak_inside_the_window():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    v[(t > 8e-9)] = 0.9
    v[np.argmin(np.abs(t - 5.3e-9))] = -0.45
    assert measure.largest_between(t, v, 1e-9, 7e-9) == pytest.approx(0.45)


def test_largest_refuses_a_window_outside_the_run():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.largest_between(t, np.zeros_like(t), 1e-9, 6e-9)


# lone bit

def lone_response(t, launch, delay, cursors, baseline):
    """Linear response holding 2 * cursor k at launch + delay + k UI,
    interpolated between whole UI, over a baseline."""
    instants = [launch + delay + k * UI for k in sorted(cursors)]
    values = [2 * cursors[k] for k in sorted(cursors)]
    return baseline + np.interp(t, instants, values, left=0.0, right=0.0)


def test_lone_bit_cursors_of_a_known_response():
    t = np.arange(0, 12e-9, 1e-12)
    cursors = {-2: 0.0, -1: 0.01, 0: 0.175, 1: 0.06, 2: -0.02, 3: 0.008, 4: 0.0}
    v = lone_response(t, 4e-9, 1.05e-9, cursors, -0.24)
    found = measure.lone_bit_cursors(t, v, 4e-9, UI, 2.5e-9)
    for k in range(-1, 4):
        assert found[k] == pytest.approx(cursors[k], abs=1e-4)


def test_lone_bit_ignores_what_follows_the_window():
    t = np.arange(0, 12e-9, 1e-12)
    cursors = {-2: 0.0, -1: 0.0, 0: 0.12, 1: 0.03, 2: 0.0}
    v = lone_response(t, 4e-9, 1e-9, cursors, 0.0)
    v[t > 7e-9] = 0.8
    found = measure.lone_bit_cursors(t, v, 4e-9, UI, 2.5e-9)
    assert found[0] == pytest.approx(0.12, abs=1e-4)
    assert found[1] == pytest.approx(0.03, abs=1e-4)


def test_lone_bit_refuses_an_inverted_or_short_run():
    t = np.arange(0, 12e-9, 1e-12)
    v = lone_response(t, 4e-9, 1e-9, {-1: 0.0, 0: 0.1, 1: 0.0}, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.lone_bit_cursors(t, -v, 4e-9, UI, 2.5e-9)
    short = t < 5e-9
    with pytest.raises(measure.MeasureError):
        measure.lone_bit_cursors(t[short], v[short], 4e-9, UI, 2.5e-9)


# deck

def test_summer_deck_is_its_generator_output():
    assert (ROOT / "benches" / "summer.sp").read_text() == deck_module().deck()


def test_summer_deck_pattern_holds_a_lone_one_and_two_prbs_periods():
    module = deck_module()
    bits = module.pattern()
    lone = bits[:module.PULSE_BITS]
    assert sum(lone) == 1 and lone[module.LEAD] == 1
    periods = bits[module.PULSE_BITS:]
    assert len(periods) == 2 * module.PERIOD
    assert periods[:module.PERIOD] == periods[module.PERIOD:]
    launch, start, stop = module.times()
    assert launch == pytest.approx(module.START + module.LEAD * UI)
    assert stop - start == pytest.approx(module.PERIOD * UI)
    assert launch + module.LONE_WINDOW < module.START + (module.PULSE_BITS + 1) * UI


# post

def post_module():
    spec = importlib.util.spec_from_file_location("summer_post", ROOT / "benches" / "summer_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Instance: q.xsummer.xqtp.qnpn13g2 Model: x |Vce|=1.61 has exceeded Vce_max=1.6
transfer begins
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Instance: q.xsummer.xqtn.qnpn13g2 Model: x |Vce|=1.62 has exceeded Vce_max=1.6
Instance: q.xsummer.xqtn.qnpn13g2 Model: x |Vce|=1.63 has exceeded Vce_max=1.6
transfer ends
"""


def test_post_counts_the_transfer_reports_apart():
    post = post_module()
    sweep, others = post.transfer_section(LOG)
    assert measure.soa_reports(sweep) == 2
    assert measure.soa_reports(others) == 1


def test_post_refuses_a_log_without_the_transfer():
    post = post_module()
    with pytest.raises(measure.MeasureError):
        post.transfer_section(LOG.replace("transfer ends\n", ""))
    with pytest.raises(measure.MeasureError):
        post.transfer_section("Doing analysis\n")


def ramp_run(top=4.5e-9, stop=12.5e-9, drive=0.8):
    t = np.linspace(0, stop, 2001)
    x = np.interp(t, [0, 0.5e-9, top, stop], [0, 0, drive, -drive])
    return t, x


def test_post_takes_the_fall_in_rising_order():
    post = post_module()
    t, x = ramp_run()
    y = 0.45 * np.tanh(0.8 * x / 0.45) + 0.003 * (t < 4.5e-9)
    drive, output = post.falling_transfer(t, x, y, 4.5e-9)
    assert drive[0] == pytest.approx(-0.8) and drive[-1] == pytest.approx(0.8)
    assert np.all(np.diff(drive) > 0)
    assert np.allclose(output, 0.45 * np.tanh(0.8 * drive / 0.45), atol=1e-4)
    assert measure.compression_point(drive, output) == pytest.approx(tanh_compression(0.8, 0.45), rel=0.01)


def test_post_refuses_a_drive_that_does_not_fall():
    post = post_module()
    t, x = ramp_run()
    with pytest.raises(measure.MeasureError):
        post.falling_transfer(t, -x, x, 4.5e-9)
    with pytest.raises(measure.MeasureError):
        post.falling_transfer(t, x, x, 12.49e-9)
