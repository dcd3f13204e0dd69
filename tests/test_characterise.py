import sys
from pathlib import Path

import numpy as np
import pytest

from welsor import characterise as ch
from welsor import model_output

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
    tied = np.array([32, 8, 8, 8, 4]) * 1e-3
    for pattern in ([True, True, False, True, True], [True, False, True, True, True], [True, True, True, False, True]):
        assert ch.sensitivity(tied, np.array(pattern)) == (pytest.approx(32e-3), True)
    with pytest.raises(ch.CharacteriseError):
        ch.sensitivity(volts, ~resolved)
    with pytest.raises(ch.CharacteriseError):
        ch.sensitivity(tied[1:], np.array([True, False, True, True]))
    with pytest.raises(ch.CharacteriseError):
        ch.sensitivity([], [])



def remembering_latch(levels, even, weight, memory):
    """Decisions held by a latch that adds `weight` of the bit before its
    instant and `memory` volts toward its last decision."""
    held = np.zeros(len(levels))
    decision = 1.0
    for m in range(2, len(levels)):
        if (m % 2 == 0) != even:
            continue
        effective = levels[m] + weight * levels[m - 1] + memory * decision
        decision = 1.0 if effective > 0 else -1.0
        held[m] = 0.2 * decision
    return held


def ladder_figure(even, weight, memory, polarity=1.0):
    levels, ladder = bench.timing_pattern()
    index = bench.phase_bits(levels, even)
    held = polarity * remembering_latch(levels, even, weight, memory)
    return bench.ladder_sensitivity(np.array(levels)[index], held[index], index, ladder)


def test_ladder_meets_both_phases_after_both_signs():
    levels, ladder = bench.timing_pattern()
    for millivolts in bench.LADDER_MV:
        level = millivolts * 1e-3 / 1.5
        for parity in (0, 1):
            for sign in (1, -1):
                worst = [m for m in range(max(ladder, 2), len(levels)) if m % 2 == parity
                         and levels[m] == pytest.approx(-sign * level) and levels[m - 1] == pytest.approx(sign * level)
                         and levels[m - 2] == pytest.approx(sign * level)]
                assert worst, f"{millivolts} mV, parity {parity}, sign {sign}"


@pytest.mark.parametrize("even", [True, False])
def test_ladder_sensitivity_of_a_remembering_latch(even):
    # 5 mV of memory and 0.4 of the bit before fail below 8.3 mV, so the 10.7 mV rung is the figure
    assert ladder_figure(even, 0.4, 5e-3) == (pytest.approx(16e-3 / 1.5), True)
    # 20 mV fail below 33 mV, which the rung of 64 mV must catch ahead of the large bits
    assert ladder_figure(even, 0.4, 20e-3) == (pytest.approx(64e-3 / 1.5), True)
    assert ladder_figure(even, 0.0, 0.0) == (pytest.approx(1e-3 / 1.5), False)


def test_ladder_sensitivity_fails_on_a_swapped_decision():
    with pytest.raises(ch.CharacteriseError):
        ladder_figure(True, 0.0, 0.0, polarity=-1.0)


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
    assert model_output.figures(text, model_bench.NEEDED)["snr_db"] == 1.5
    with pytest.raises(model_output.ModelOutputError):
        model_output.figures(text.replace("snr_db = 1.5", "snr_db = nan1"), model_bench.NEEDED)
    with pytest.raises(model_output.ModelOutputError):
        model_output.figures(text + "\nsnr_db = 2", model_bench.NEEDED)
    with pytest.raises(model_output.ModelOutputError):
        model_output.figures(text.replace("bits_checked", "bits"), model_bench.NEEDED)


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


# dc starts

def test_cold_corner_points_start_afresh_at_the_corner():
    assert bench.dc_points(-40.0, "vdiff -0.2 0.2 0.04") == "dc temp -40 -40 1 vdiff -0.2 0.2 0.04"
    assert bench.dc_points(27.0) == "dc temp 27 27 1"
    assert bench.dc_points(27.0, "vdiff -2 2 0.2") == "dc vdiff -2 2 0.2"
    assert bench.last_point(27.0) == ['set last = ""']


def test_hot_corner_points_end_a_ramp_at_the_corner():
    words = bench.dc_points(125.0).split()
    assert words[:2] == ["dc", "temp"] and len(words) == 5
    start, stop, step = (float(word) for word in words[2:5])
    assert (start, stop) == (bench.RAMP_START, 125.0)
    assert step <= bench.RAMP_STEP
    assert (stop - start) / step == pytest.approx(round((stop - start) / step))
    words = bench.dc_points(126.0).split()
    start, stop, step = (float(word) for word in words[2:5])
    assert start + round((stop - start) / step) * step == pytest.approx(126.0)
    assert step <= bench.RAMP_STEP
    assert bench.last_point(125.0)[-1] == 'set last = "[$&ramp_end]"'


def test_hot_corner_sweeps_continue_at_the_corner():
    assert bench.dc_points(125.0, "vin_p 0 0.25 0.0025") == "dc vin_p 0 0.25 0.0025"


def test_dc_sweeps_run_one_a_deck_only_when_hot():
    sweeps = bench.dc_sweeps()
    assert [name for name, *_ in sweeps] == ["zero", "trim-31", "trim-15", "trim15", "trim31",
                                              "thr-31", "thr-15", "thr-8", "thr8", "thr15", "thr31", "ctle"]
    for temperature in (-40.0, 27.0):
        assert bench.dc_runs(temperature) == [("dc", True, []), ("dc1", True, sweeps)]
    runs = bench.dc_runs(125.0)
    assert runs == [(f"dc_{sweep[0]}", sweep[0] == "zero", [sweep]) for sweep in sweeps]
    assert runs[0][0] == "dc_zero"


def test_a_hot_sweep_deck_starts_its_sources_at_the_sweep():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125"}
    unit = {"unit_er": 1e-6, "unit_h1": 2e-6, "unit_trim": 3e-6}
    sweep = ("trim-15", "trim", -15, -0.3, 0.3, 0.05)
    text = bench.dc_deck(env, unit, False, [sweep], start=sweep)
    netlist, control = text.split(".control")
    assert "vdiff pin_p pin_n dc -0.3" in netlist
    assert "vtrim_s trim_s 0 1.2" in netlist and "vtrim_t7 trim_t7 0 1.2" in netlist and "vtrim_t8 trim_t8 0 0" in netlist
    assert "vthr_s thr_s 0 0" in netlist and "vc3 c3 0 1.2" in netlist
    assert "alter" not in control and "dc vdiff -0.3 0.3 0.05" in control and "wrdata dc_trim-15.txt vs" in control
    ctle = ("ctle", "ctle", 15, -2.0, 2.0, 0.2)
    text = bench.dc_deck(env, unit, False, [ctle], start=ctle)
    assert all(f"vc{k} c{k} 0 1.2" in text for k in range(4)) and "wrdata dc_ctle.txt vl vs" in text
    assert "lin_cm" not in text


def test_the_hot_zero_sweep_gives_the_common_mode_at_zero_input():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125"}
    unit = {"unit_er": 1e-6, "unit_h1": 2e-6, "unit_trim": 3e-6}
    zero = ("zero", None, 0, -0.2, 0.2, 0.04)
    text = bench.dc_deck(env, unit, True, [zero], start=zero)
    control = text.split(".control")[1]
    assert "dc temp" not in control and "let cm = ((v(lin_p) + v(lin_n)) / 2)[5]" in control
    assert control.index("dc vdiff -0.2 0.2 0.04") < control.index('echo "lin_cm = $&cm"')
    assert bench.zero_index(-1.0, 0.1) == 10 and bench.zero_index(-0.3, 0.05) == 6
    with pytest.raises(ValueError):
        bench.zero_index(-0.25, 0.1)
    with pytest.raises(ValueError):
        bench.zero_index(0.1, 0.05)


def test_rows_at_the_corner_are_the_ramp_ends():
    ramp = np.array([10.0, 67.5, 125.0, 10.0, 67.5, 125.0])
    table = {"temp-sweep": ramp, "vs": np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])}
    rows = bench.at_corner(table, 125.0)
    assert list(rows["vs"]) == [3.0, 6.0]
    assert list(bench.at_corner(table, 10.0)["vs"]) == [1.0, 4.0]
    with pytest.raises(bench.BenchError):
        bench.at_corner(table, -40.0)
    swept = {"v-sweep": np.array([-0.2, 0.2]), "vs": np.array([-1.0, 1.0])}
    assert list(bench.at_corner(swept, 27.0)["vs"]) == [-1.0, 1.0]


# linear decks and parallel runs

def test_split_keeps_order_and_balances_lengths():
    assert bench.split(list(range(19)), 4) == [list(range(0, 5)), list(range(5, 10)), list(range(10, 15)), list(range(15, 19))]
    assert bench.split([1, 2], 4) == [[1], [2]]
    assert bench.split([1, 2, 3], 1) == [[1, 2, 3]]
    with pytest.raises(ValueError):
        bench.split([1, 2], 0)


def test_ac_runs_hold_every_analysis_once():
    analyses = bench.ac_analyses()
    assert len(analyses) == 19
    parts = bench.split(analyses, bench.AC_RUNS)
    outputs = [name for part in parts for name in bench.ac_outputs(part)]
    assert sorted(outputs) == sorted([f"ac_{c}.txt" for c in range(16)] + ["ac_short.txt", "noise_0.txt", "noise_15.txt"])


def test_ac_deck_sets_each_code_before_its_analysis():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.2"}
    text = bench.ac_deck(env, "14db", [("ac", 5), ("short", 8), ("noise", 15)])
    body = text.split(".control")[1].splitlines()
    first = body.index("wrdata ac_5.txt sr si lr li")
    assert ["alter vc0 dc = 1.2", "alter vc1 dc = 0", "alter vc2 dc = 1.2", "alter vc3 dc = 0"] == [line for line in body[:first] if line.startswith("alter vc")]
    short = body.index("wrdata ac_short.txt sr si")
    assert "alter vshort dc = 1.2" in body[first:short] and "alter vc3 dc = 1.2" in body[first:short]
    assert body[short + 1] == "alter vshort dc = 0"
    assert body.index("wrdata noise_15.txt density") > short
    assert text.count("ac lin ") == 2 and text.count("noise v(sum_p, sum_n)") == 1
    with pytest.raises(ValueError):
        bench.ac_deck(env, "14db", [("tran", 0)])


STAND_IN = """import sys, time
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
for line in deck.splitlines():
    words = line.split()
    if words[:1] == ["sleep"]:
        time.sleep(float(words[1]))
    if words[:1] == ["write"]:
        Path(words[1]).write_text("done\\n")
    if words[:1] == ["say"]:
        print(" ".join(words[1:]))
    if words[:1] == ["exit"]:
        sys.exit(int(words[1]))
"""


def stand_in_runs(tmp_path, most=2):
    program = tmp_path / "stand_in.py"
    program.write_text(STAND_IN)
    return bench.Runs(tmp_path, most, command=(sys.executable, str(program)))


def test_runs_finish_with_their_logs_and_outputs(tmp_path):
    runs = stand_in_runs(tmp_path)
    runs.start("one", "say lin_cm = 2.1\nwrite one.txt\n", ["one.txt"])
    runs.start("two", "write two.txt\n", ["two.txt"])
    runs.start("three", "write three.txt\n", ["three.txt"])
    assert bench.echoed(runs.wait("one")["one"], "lin_cm") == pytest.approx(2.1)
    assert set(runs.wait()) == {"one", "two", "three"}
    assert all((tmp_path / f"{name}.txt").is_file() for name in ("one", "two", "three"))
    assert set(runs.wall) == {"one", "two", "three"} and min(runs.cpu.values()) >= 0.0


def test_runs_keep_to_their_limit_and_let_a_first_run_ahead(tmp_path):
    runs = stand_in_runs(tmp_path, most=1)
    runs.start("slow", "sleep 0.3\nwrite slow.txt\n", ["slow.txt"])
    runs.start("later", "write later.txt\n", ["later.txt"])
    runs.start("urgent", "write urgent.txt\n", ["urgent.txt"], first=True)
    assert len(runs.running) == 1
    runs.wait("urgent")
    assert "later" not in runs.logs
    runs.wait()
    order = sorted(("slow", "urgent", "later"), key=lambda name: (tmp_path / f"{name}.txt").stat().st_mtime_ns)
    assert order == ["slow", "urgent", "later"]


@pytest.mark.parametrize("deck, outputs", [
    ("write a.txt\nexit 1\n", ["a.txt"]),
    ("say doAnalyses: TRAN:  Timestep too small; time = 1e-9\nwrite a.txt\n", ["a.txt"]),
    ("say Error: no such vector\nwrite a.txt\n", ["a.txt"]),
    ("write b.txt\n", ["a.txt"]),
])
def test_a_failed_run_stops_the_others(tmp_path, deck, outputs):
    runs = stand_in_runs(tmp_path)
    runs.start("long", "sleep 30\nwrite long.txt\n", ["long.txt"])
    runs.start("bad", deck, outputs)
    with pytest.raises(bench.BenchError):
        runs.wait()
    assert not runs.running and not runs.waiting
    assert not (tmp_path / "long.txt").exists()


def test_a_stale_output_does_not_count(tmp_path):
    (tmp_path / "a.txt").write_text("from an earlier run\n")
    runs = stand_in_runs(tmp_path)
    runs.start("quiet", "say nothing\n", ["a.txt"])
    with pytest.raises(bench.BenchError):
        runs.wait("quiet")


def test_runs_refuse_a_name_twice_and_an_unknown_name(tmp_path):
    runs = stand_in_runs(tmp_path)
    runs.start("one", "write one.txt\n")
    with pytest.raises(bench.BenchError):
        runs.start("one", "write one.txt\n")
    with pytest.raises(bench.BenchError):
        runs.wait("none")
    runs.wait()


def test_summer_runs_keep_the_tap_levels_apart_only_when_hot():
    assert bench.summer_runs(27.0) == [("summer", True, True)]
    assert bench.summer_runs(125.0) == [("summer", True, False), ("levels", False, True)]
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125"}
    halves = bench.summer_deck(env, 2.1, True, False)
    assert "wrdata summer_up.txt vi vs" in halves and "h2_-31" not in halves
    levels = bench.summer_deck(env, 2.1, False, True)
    assert "summer_up" not in levels and levels.count("dc temp 10 125") == 8


def test_a_slot_freed_by_an_awaited_run_goes_to_the_runs_asked_next(tmp_path):
    runs = stand_in_runs(tmp_path, most=1)
    runs.start("first", "write first.txt\n", ["first.txt"])
    runs.start("queued", "write queued.txt\n", ["queued.txt"])
    runs.wait("first")
    assert not runs.running
    runs.start("next", "write next.txt\n", ["next.txt"], first=True)
    assert list(runs.running) == ["next"]
    runs.wait()


def test_runs_at_once_is_one_unless_a_count_is_asked():
    assert bench.runs_at_once({}) == 1
    assert bench.runs_at_once({bench.RUNS_VARIABLE: "4"}) == 4
    for garbled in ("0", "-2", "four", "2.5", ""):
        with pytest.raises(bench.BenchError):
            bench.runs_at_once({bench.RUNS_VARIABLE: garbled})


def test_a_bench_sets_its_own_count_and_the_variable_still_wins():
    assert bench.runs_at_once({}, default=2) == 2
    assert bench.runs_at_once({bench.RUNS_VARIABLE: "3"}, default=2) == 3
    assert bench.runs_at_once({bench.RUNS_VARIABLE: "1"}, default=2) == 1


def test_a_run_after_another_waits_for_it_and_writes_its_deck_late(tmp_path):
    runs = stand_in_runs(tmp_path, most=2)
    runs.start("ramp", "sleep 0.3\nwrite ramp.txt\n", ["ramp.txt"])
    seen = []

    def deck():
        seen.append((tmp_path / "ramp.txt").is_file())
        return "write deck.txt\n"

    runs.start("deck", deck, ["deck.txt"], after="ramp")
    runs.start("other", "write other.txt\n", ["other.txt"])
    assert set(runs.running) == {"ramp", "other"}
    runs.wait()
    assert seen == [True]
    with pytest.raises(bench.BenchError):
        runs.start("orphan", "write orphan.txt\n", after="none")


def test_start_warm_ramps_once_a_netlist_and_only_when_hot(tmp_path):
    runs = stand_in_runs(tmp_path, most=1)
    deck = "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    bench.start_warm(runs, "cool", deck, [], 27.0)
    assert runs.known("cool") and not runs.known("cool_ramp")
    bench.start_warm(runs, "one", deck, [], 125.0, ramp="shared")
    bench.start_warm(runs, "two", deck, [], 125.0, ramp="shared")
    names = [job[0] for job in runs.waiting] + list(runs.running)
    assert names.count("shared") == 1 and "one_ramp" not in names
    ramp = [job[1] for job in runs.waiting if job[0] == "shared"]
    assert ramp and "dc temp 10 125" in ramp[0]
    runs.stop()
