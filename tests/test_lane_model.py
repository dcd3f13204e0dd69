import subprocess
import sys
from pathlib import Path

import pytest

from welsor import characterise as ch
from welsor import measure, model_output, netlist

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise as bench  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402

UI = 100e-12

LANE = """* a lane
.subckt lane a b c
+ d e gnd
+ unit_h1=5 unit_trim=1.4 unit_er=10
x1 a b idac unit={unit_h1}
.ends
.subckt other a unit_h1=7
.ends
"""


# idac units from the lane's subcircuit

def test_defaults_of_a_subckt_over_continuation_lines():
    assert netlist.subckt_defaults(LANE, "lane") == {"unit_h1": 5.0, "unit_trim": 1.4, "unit_er": 10.0}
    assert netlist.subckt_defaults(LANE, "other") == {"unit_h1": 7.0}


def test_idac_units_come_from_the_lane(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text(LANE)
    assert netlist.idac_units(path) == {"unit_h1": 5.0, "unit_trim": 1.4, "unit_er": 10.0}


def test_the_project_lane_carries_the_sizes():
    assert netlist.idac_units(ROOT / "circuits" / "lane.sp") == {"unit_h1": 5.0, "unit_trim": 1.4, "unit_er": 10.0}
    assert bench.units() == {"unit_h1": 5.0, "unit_trim": 1.4, "unit_er": 10.0}


@pytest.mark.parametrize("text", [
    LANE.replace("unit_er=10", ""),
    LANE.replace("unit_er=10", "unit_er=ten"),
    LANE.replace("unit_trim=1.4", "unit_trim=0"),
    LANE.replace(".subckt lane", ".subckt lanes"),
    LANE + ".subckt lane x\n.ends\n",
    "",
])
def test_a_lane_without_good_units_fails(tmp_path, text):
    path = tmp_path / "lane.sp"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.idac_units(path)


def test_a_missing_lane_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.idac_units(tmp_path / "none.sp")


# clock phase

def test_phase_puts_the_latch_clock_on_the_instant():
    assert ch.clock_phase(520e-12, 40e-12, UI) == pytest.approx(80e-12)
    assert ch.clock_phase(130e-12, 40e-12, UI) == pytest.approx(90e-12)
    assert ch.clock_phase(30e-12, 40e-12, UI) == pytest.approx(190e-12)


def test_phase_and_delay_land_on_the_instant_modulo_two_ui():
    for instant, delay in ((487e-12, 38.5e-12), (61e-12, 40.7e-12)):
        phase = ch.clock_phase(instant, delay, UI)
        assert 0 <= phase < 2 * UI
        turns = (phase + delay - instant) / (2 * UI)
        assert turns == pytest.approx(round(turns), abs=1e-9)


@pytest.mark.parametrize("instant, delay, ui", [(500e-12, -1e-12, UI), (float("nan"), 40e-12, UI), (500e-12, 40e-12, 0.0)])
def test_a_bad_phase_input_fails(instant, delay, ui):
    with pytest.raises(ch.CharacteriseError):
        ch.clock_phase(instant, delay, ui)


# agreement of the eyes

def test_error_is_against_the_lane_in_either_order():
    assert measure.eye_height_error_pct(600.0, 500.0) == pytest.approx(20.0)
    assert measure.eye_height_error_pct(500.0, 600.0) == pytest.approx(100.0 / 6)
    assert measure.eye_height_error_pct(450.0, 450.0) == 0.0


@pytest.mark.parametrize("model, lane_mv", [(500.0, 0.0), (500.0, -20.0), (float("nan"), 500.0), (500.0, float("inf"))])
def test_no_error_against_a_closed_or_missing_eye(model, lane_mv):
    with pytest.raises(measure.MeasureError):
        measure.eye_height_error_pct(model, lane_mv)


# the model's codes

def model_text(**changes):
    values = {f"code_{name}": 0 for name in model_output.CODES}
    values.update(code_ctle=14, code_h2=-3, code_h3=5, code_position=2, code_thr_e1=-9, code_trim_er=31)
    values.update(changes)
    lines = ["link model (C++) with the Verilated logic for the lane", "training: state track"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    lines.append("eye_height_mv = 712.50 (model, h1-conditioned)")
    return "\n".join(lines) + "\n"


def test_codes_are_read():
    codes = model_output.codes(model_text())
    assert codes["ctle"] == 14 and codes["h2"] == -3 and codes["h3"] == 5 and codes["position"] == 2
    assert codes["thr_e1"] == -9 and codes["thr_e0"] == 0 and codes["trim_er"] == 31
    assert sorted(codes) == sorted(model_output.CODES)
    assert model_output.figures(model_text(), ["eye_height_mv"]) == {"eye_height_mv": 712.5}


@pytest.mark.parametrize("changes", [
    {"code_h3": None},
    {"code_h2": "x"},
    {"code_h2": 2.5},
    {"code_h2": -32},
    {"code_ctle": 16},
    {"code_position": -1},
    {"code_trim_o1": "inf"},
])
def test_bad_codes_fail(changes):
    with pytest.raises(model_output.ModelOutputError):
        model_output.codes(model_text(**changes))


def test_a_code_printed_twice_fails():
    with pytest.raises(model_output.ModelOutputError):
        model_output.codes(model_text() + "code_h2 = 1\n")


def test_lane_deck_takes_the_codes_and_phase():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    codes = model_output.codes(model_text())
    text, _ = lane.deck(env, codes, 80e-12, lane.prbs(7, 127), 3e-9)
    assert ".tran 2p 3.0000e-09 0 5p" in text
    assert "+ lane\n" in text
    assert f"sin(pi*(time-{lane.START + 80e-12:.6e})" in text
    assert f"sin(pi*(time-{lane.START + 70e-12:.6e})" not in text
    assert "xlane pad_p pad_n cki_p cki_n iref rst_n 0\n+ 0 code_high code_high code_high\n+ 0 0 code_high\n" in text


def test_transmitter_is_a_b_source_with_the_same_wave():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    bits = lane.prbs(7, 127)
    text, _ = lane.deck(env, model_output.codes(model_text()), 80e-12, bits, 3e-9)
    assert "vtx_p" not in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("btx_")}
    assert sorted(lines) == ["btx_n", "btx_p"]
    assert lines["btx_p"].startswith("btx_p src_p 0 v = pwl(time, ")
    values = pwl_values(lines["btx_p"])
    points = lane.transmitter(bits, lane.START)
    assert values[0:-2:2] == pytest.approx([t for t, _ in points], abs=1e-15)
    assert values[1:-2:2] == pytest.approx([v for _, v in points], abs=1e-5)
    assert pwl_values(lines["btx_n"])[1::2] == pytest.approx([-v for v in values[1::2]])
    # the first bit's level is half the swing, with the sign of the bit
    first = next(v for t, v in points if t > lane.START)
    assert first == pytest.approx(lane.SWING / 2 * (1 if bits[0] else -1))


def pwl_values(line):
    return [float(word) for word in line.split("pwl(time, ")[1].rstrip(")").split(", ")]


@pytest.mark.parametrize("points", [[(0.0, 0.0), (1e-9, 0.4)], [(0.0, 0.4), (1e-9, -0.4), (2e-9, -0.4)]])
def test_b_source_holds_its_last_value(points):
    values = pwl_values(lane.pwl_of_time("b1", "a", "0", points, scale=-1.0))
    assert len(values) == 2 * len(points) + 2
    assert values[-2] == pytest.approx(points[-1][0] + lane.HOLD)
    assert values[-1] == values[-3] == pytest.approx(-points[-1][1])


# the model's lane training

LANE_OUTPUT = """training: state track, failure code 0, trained for 2209280 UI
reached_track = 1 (model)
settle_ui = 209152 (model, from the release of reset until every code and both data levels stay within 2 LSB)
trained_ui = 2209280 (model, from the release of reset until the codes had stayed within 2 LSB for 2000000 UI)
eye_height_mv = 334.04 (model)
eye_width_ui = 0.910 (model)
"""


def test_lane_reads_how_long_the_model_trained():
    found = lane.model_figures(LANE_OUTPUT)
    assert found["trained_ui"] == 2209280
    assert found["settle_ui"] == 209152
    assert found["eye_height_mv"] == pytest.approx(334.04)


@pytest.mark.parametrize("text", [
    LANE_OUTPUT.replace("trained_ui = 2209280", "trained = 2209280"),
    LANE_OUTPUT.replace("trained_ui = 2209280", "trained_ui = 109152"),
    LANE_OUTPUT.replace("settle_ui = 209152", "settle_ui = -1"),
    LANE_OUTPUT + "trained_ui = 2209280\n",
])
def test_lane_refuses_a_missing_or_short_training(text):
    with pytest.raises(model_output.ModelOutputError):
        lane.model_figures(text)


# the model's build beside the characterisation

def test_a_finished_build_passes_and_a_failed_one_fails(tmp_path):
    (tmp_path / "model_build.log").write_text("model_bench.cpp:1: error: no such file\n")
    model.finish_build(tmp_path, subprocess.Popen(["true"]))
    with pytest.raises(model.BenchError, match="no such file"):
        model.finish_build(tmp_path, subprocess.Popen(["false"]))
