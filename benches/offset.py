#!/usr/bin/env python3
"""Bench offset: static and clocked trip points of the five slicers in one
mismatch sample, before trim and at the codes of the logic's search rule."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from welsor import measure, netlist, offset, rawfile  # noqa: E402
from welsor.codes import LIMIT, dac_lines  # noqa: E402

PERIOD = 200e-12
TRACK = 0.2
CLOCK_MIDDLE = 0.8
CLOCK_EDGE = 25e-12 / 0.6
EDGE = 20e-12
SETTLE = 150e-12
HOLD = 250e-12
# Runs at code 0 start from the same operating point to within numerical
# noise. Large trims moved the summing node at the start by up to about 1 mV
# in one sample (not traced), while another mismatch draw moves it by tens of
# millivolts (the path offset), so runs at other codes get a looser check.
START_TOLERANCE = 20e-6
START_TOLERANCE_CODES = 3e-3
LSB_GUESS = 1.5e-3
STEP_MV = 1.0
STEPS = 9
LEAD = 2
CLOCK_START = 0.3e-9
# The even slicers sample 70 ps after a step reaches the pad and the odd ones
# 100 ps later, so that both see the step settled at the summing node.
EVEN_DELAY = 70e-12
READ_DELAY = 150e-12
SWING = 0.05
SWEEP_VOLTS = 0.15
RAMP = 1.0e-9
# The clock moves slowly between its held states: with its 25 ps edge
# ngspice stopped with timestep too small in the error slicer's clock gate.
HELD_EDGE = 200e-12
GAIN_VOLTS = 0.02
CTLE_START = 8
SEARCH_RUNS = 6

SLICERS = offset.SLICERS
GROUPS = {"even": ["e1", "e0", "er"], "odd": ["o1", "o0"]}
TRACK_LEVEL = {"even": -TRACK, "odd": TRACK}
MASTER = {"e1": "xquad.xe1.m", "e0": "xquad.xe0.m", "o1": "xquad.xo1.m", "o0": "xquad.xo0.m", "er": "xerr.xslice.m"}
LATCH = {"e1": "xquad.se1", "e0": "xquad.se0", "o1": "xquad.so1", "o0": "xquad.so0", "er": "xerr.s"}
INJECTION = {"e1": "e1", "e0": "e0", "o1": "o1", "o0": "o0", "er": "ei"}
UNITS = {"thr_e1": "unit_h1", "thr_e0": "unit_h1", "thr_o1": "unit_h1", "thr_o0": "unit_h1", "thr_er": "unit_er"}
LINE_NAMES = ["s", "m0"] + [f"t{k}" for k in range(1, 16)]


class BenchError(Exception):
    pass


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in needed}


def load_units():
    try:
        return netlist.idac_units(ROOT / "circuits" / "lane.sp")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


class Plan:
    """Piecewise-linear input and clock of one run, both starting at zero,
    and the trim codes, which hold from the operating point on."""

    def __init__(self, codes=None):
        # ck_p starts high, the parked state that every latch's start assumes
        self.vin = [(0.0, 0.0)]
        self.vck = [(0.0, TRACK)]
        self.codes = dict(codes or {slicer: 0 for slicer in SLICERS})
        for slicer, code in self.codes.items():
            if abs(code) > LIMIT:
                raise BenchError(f"code {code} for {slicer} is out of range")

    @staticmethod
    def _move(points, time, value, edge=EDGE):
        if time < points[-1][0]:
            raise BenchError(f"stimulus moves back in time at {time:.4e} s")
        if value != points[-1][1]:
            if time > points[-1][0]:
                points.append((time, points[-1][1]))
            points.append((time + edge, value))

    def input(self, time, value, edge=EDGE):
        self._move(self.vin, time, value, edge)

    def clock(self, time, value, edge=CLOCK_EDGE):
        self._move(self.vck, time, value, edge)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def clock_side(points, vcc, side):
    """One side of a clock at level b (high at vcc - 0.70 V, low at
    vcc - 0.90 V) from its differential."""
    return [(time, vcc - CLOCK_MIDDLE + side * value / 2) for time, value in points]


def deck(env, units, plan, stop, saved, raw):
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    lines = [
        "offset bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option warn=1 maxwarns=100000",
        ".param " + " ".join(f"{key}={value}" for key, value in units.items()),
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "* reset released before the clock starts, as in the lane",
        f"vrst rst_n 0 pwl(0 0 {CLOCK_START / 2:.3e} 0 {CLOCK_START / 2 + 50e-12:.3e} {{vdd}})",
        "xbias iref vbn vbm vcc vdd 0 bias",
        "",
        "* The input is a floating source behind 50 ohm a side, so that the pad's own",
        "* termination sets the common mode, and it starts at zero: with a",
        "* differential step at the operating point ngspice needs gmin stepping.",
        f"vin src_p src_n {pwl(plan.vin)}",
        "rsrc_p src_p pad_p 50",
        "rsrc_n src_n pad_n 50",
        "xcpad_p pad_p 0 cparasitic c=200f",
        "xcpad_n pad_n 0 cparasitic c=200f",
        "",
        "* The clocks come at the clock buffer's output levels through its 100 ohm",
        "* output resistance, ckq to the slicers and ckx to the tap select and the",
        "* demultiplexer, parked with ck_p high. With clk_buf in the deck a mismatch",
        "* sample or 40 mV of dc at its input opened the operating point with VBIC's",
        "* NaN line, and through 50 ohm the error slicer's trim dac stopped the",
        "* transient with timestep too small.",
        f"vckq_p ckqs_p 0 {pwl(clock_side(plan.vck, vcc, 1))}",
        f"vckq_n ckqs_n 0 {pwl(clock_side(plan.vck, vcc, -1))}",
        "rckq_p ckqs_p ckq_p 100",
        "rckq_n ckqs_n ckq_n 100",
        f"vckx_p ckxs_p 0 {pwl(clock_side(plan.vck, vcc, 1))}",
        f"vckx_n ckxs_n 0 {pwl(clock_side(plan.vck, vcc, -1))}",
        "rckx_p ckxs_p ckx_p 100",
        "rckx_n ckxs_n ckx_n 100",
        "xw_ckq_p ckq_p 0 cparasitic c=20f",
        "xw_ckq_n ckq_n 0 cparasitic c=20f",
        "xw_ckx_p ckx_p 0 cparasitic c=20f",
        "xw_ckx_n ckx_n 0 cparasitic c=20f",
        "",
        "* front end with the short on and the ctle at the calibration start code",
        "xpad pad_p pad_n in_p in_n vcc vdd 0 rx_pad",
        "xctle in_p in_n lin_p lin_n vdd " + " ".join("vdd" if CTLE_START >> k & 1 else "0" for k in range(4)) + " vbn vcc vdd 0 ctle",
        "xw_in_p in_p 0 cparasitic c=10f",
        "xw_in_n in_n 0 cparasitic c=10f",
        "xw_lin_p lin_p 0 cparasitic c=20f",
        "xw_lin_n lin_n 0 cparasitic c=20f",
        "",
        "* summer with both taps at zero, fed by the tap select",
        "xsummer lin_p lin_n h2_p h2_n h3_p h3_n",
        "+ " + " ".join(["0"] * 17),
        "+ " + " ".join(["0"] * 17),
        "+ vbm sum_p sum_n vbn vcc vdd 0 summer",
        "xw_sum_p sum_p 0 cparasitic c=20f",
        "xw_sum_n sum_n 0 cparasitic c=20f",
        "xw_h2_p h2_p 0 cparasitic c=20f",
        "xw_h2_n h2_n 0 cparasitic c=20f",
        "xw_h3_p h3_p 0 cparasitic c=20f",
        "xw_h3_n h3_n 0 cparasitic c=20f",
        "",
        "* slicers",
        "xquad sum_p sum_n ckq_p ckq_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad",
        "xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        "xw_ev_p ev_p 0 cparasitic c=20f",
        "xw_ev_n ev_n 0 cparasitic c=20f",
        "xw_od_p od_p 0 cparasitic c=20f",
        "xw_od_n od_n 0 cparasitic c=20f",
        "xw_er_p er_p 0 cparasitic c=10f",
        "xw_er_n er_n 0 cparasitic c=10f",
        "xc2mos_er er_p er_n er vbn vcc vdd 0 c2mos",
        "",
        "* next stages of the quad",
        "xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc vdd 0 tap_select",
        "xdemux ev_p ev_n od_p od_n ckx_p ckx_n",
        "+ " + " ".join(f"d{k}_p d{k}_n" for k in range(8)),
        "+ ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc vdd 0 demux_cml",
        "xw_dv2_p dv2_p 0 cparasitic c=20f",
        "xw_dv2_n dv2_n 0 cparasitic c=20f",
        "xw_dv4_p dv4_p 0 cparasitic c=20f",
        "xw_dv4_n dv4_n 0 cparasitic c=20f",
        "",
        "* threshold dacs at zero",
    ]
    for dac, unit in UNITS.items():
        node = INJECTION[dac.split("_")[1]]
        lines.append(f"x{dac} {node}_p {node}_n " + " ".join(["0"] * 17) + f" vbm vcc vdd 0 idac unit={{{unit}}}")
    lines += ["", "* trim dacs, each segmented line on its own source (welsor.codes)"]
    for slicer in SLICERS:
        node = INJECTION[slicer]
        names = [f"l_{slicer}_{line}" for line in LINE_NAMES]
        lines.append(f"xtrim_{slicer} {node}_p {node}_n " + " ".join(names) + " vbm vcc vdd 0 idac unit={unit_trim}")
        for name, level in zip(names, dac_lines(plan.codes[slicer])):
            lines.append(f"v{name} {name} 0 {vdd if level else 0}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran 1p {stop:.5e} 0 5p",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name):
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {name} (exit {result.returncode}):\n{tail}")
    return text


class Runner:
    """Runs the decks of one sample in its folder. Each run starts from its
    own operating point, and the summing node there must agree with the
    first run's, which shows that every run drew the same mismatch."""

    def __init__(self, env, units):
        self.env = env
        self.units = units
        self.folder = Path(env["SIGNOFF_DIR"])
        self.logs = []
        self.start = None
        self.start_difference = 0.0
        self.cpu = {}

    def run(self, name, plan, stop, saved):
        text = deck(self.env, self.units, plan, stop, saved, f"{name}.raw")
        (self.folder / f"{name}.sp").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.logs.append(run_ngspice(self.folder, name))
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        vectors = rawfile.read(self.folder / f"{name}.raw")
        if rawfile.vector(vectors, "time")[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped before {stop:.4e} s")
        start = differential(vectors, "sum")[0]
        if self.start is None:
            self.start = start
        difference = abs(start - self.start)
        limit = START_TOLERANCE if not any(plan.codes.values()) else START_TOLERANCE_CODES
        if not any(plan.codes.values()):
            self.start_difference = max(self.start_difference, difference)
        if difference > limit:
            raise BenchError(f"{name} starts {1e6 * (start - self.start):.1f} uV away from the first run, so its mismatch differs")
        return vectors


def differential(vectors, node):
    return rawfile.vector(vectors, f"v({node}_p)") - rawfile.vector(vectors, f"v({node}_n)")


MASTERS = ["sum_p", "sum_n"] + [f"{MASTER[slicer]}_{side}" for slicer in SLICERS for side in "pn"]


def level_run(runner):
    """Summing node at zero input and the gain from the pad, with the
    clock held in the even slicers' track state."""
    plan = Plan()
    time = 100e-12
    plan.clock(time, TRACK_LEVEL["even"], edge=HELD_EDGE)
    time += HELD_EDGE + SETTLE
    zero = time - 10e-12
    plan.input(time, GAIN_VOLTS)
    time += EDGE + HOLD
    plus = time - 10e-12
    plan.input(time, -GAIN_VOLTS)
    time += EDGE + HOLD
    minus = time - 10e-12
    vectors = runner.run("level", plan, time, ["sum_p", "sum_n"])
    t = rawfile.vector(vectors, "time")
    summed = differential(vectors, "sum")
    gain = (offset.value_at(t, summed, plus) - offset.value_at(t, summed, minus)) / (2 * GAIN_VOLTS)
    if gain <= 0:
        raise BenchError(f"gain from the pad to the summing node is {gain:.4g}")
    return offset.value_at(t, summed, zero), gain


def static_run(runner, centre):
    """Trip points at code 0 with the clock held in track, for each phase
    in turn: a hold at zero input, holds either side of the input that
    brings the summing node to zero (for the master's slope), then a slow
    ramp up and down over SWEEP_VOLTS about that input."""
    plan = Plan()
    time = 100e-12
    marks = {}
    for group in GROUPS:
        plan.clock(time, TRACK_LEVEL[group], edge=HELD_EDGE)
        time += HELD_EDGE + SETTLE
        mark = marks[group] = {"zero": time - 10e-12}
        plan.input(time, centre + GAIN_VOLTS, edge=100e-12)
        time += 100e-12 + HOLD
        mark["plus"] = time - 10e-12
        plan.input(time, centre - GAIN_VOLTS)
        time += EDGE + HOLD
        mark["minus"] = time - 10e-12
        plan.input(time, centre - SWEEP_VOLTS, edge=100e-12)
        time += 100e-12 + SETTLE
        plan.input(time, centre + SWEEP_VOLTS, edge=RAMP)
        mark["up"] = (time, time + RAMP)
        time += RAMP
        plan.input(time, centre - SWEEP_VOLTS, edge=RAMP)
        mark["down"] = (time, time + RAMP)
        time += RAMP
        plan.input(time, 0.0, edge=100e-12)
        time += 100e-12 + SETTLE
    vectors = runner.run("static", plan, time, MASTERS)

    t = rawfile.vector(vectors, "time")
    summed = differential(vectors, "sum")
    result = {"trip": {}, "slope": {}, "zero": {}, "level": {}}
    for group, members in GROUPS.items():
        mark = marks[group]
        plus = offset.value_at(t, summed, mark["plus"])
        minus = offset.value_at(t, summed, mark["minus"])
        result["level"][group] = offset.value_at(t, summed, mark["zero"])
        for slicer in members:
            master = differential(vectors, MASTER[slicer])
            result["trip"][slicer] = offset.static_trip(t, summed, master, mark["up"], mark["down"], mark["zero"])
            result["slope"][slicer] = (offset.value_at(t, master, mark["plus"]) - offset.value_at(t, master, mark["minus"])) / (plus - minus)
            result["zero"][slicer] = offset.value_at(t, master, mark["zero"])
    return result


def decision_run(runner, codes, index):
    """Master outputs at zero input with every slicer at its code, the
    clock held in the even slicers' track state and then in the odd
    ones'."""
    plan = Plan(codes)
    time = 100e-12
    reads = {}
    for group, members in GROUPS.items():
        plan.clock(time, TRACK_LEVEL[group], edge=HELD_EDGE)
        time += HELD_EDGE + HOLD
        for slicer in members:
            reads[slicer] = time - 10e-12
    vectors = runner.run(f"search{index}", plan, time, MASTERS)
    t = rawfile.vector(vectors, "time")
    return {slicer: offset.value_at(t, differential(vectors, MASTER[slicer]), reads[slicer]) for slicer in SLICERS}


def next_step(asked, trip, slope, measured):
    """Step (from 0, in the search's direction) to simulate next: the
    expected first changed code from the trim step seen so far, kept
    strictly between the bounds of the missing decision."""
    lsb = LSB_GUESS
    steps = [(code, level) for code, level in measured.items() if code != 0]
    if steps:
        code, level = max(steps, key=lambda item: abs(item[0]))
        moved = abs((level - measured[0]) / slope)
        if moved > 0:
            lsb = moved / abs(code)
    guess = int(abs(trip) // lsb) + 1
    return min(max(guess, asked.lower + 1), asked.upper - 1)


def trims(runner, static):
    measured = {slicer: {0: static["zero"][slicer]} for slicer in SLICERS}
    for index in range(SEARCH_RUNS + 1):
        codes, results = {}, {}
        for slicer in SLICERS:
            known = {code: level > 0 for code, level in measured[slicer].items()}
            try:
                results[slicer] = offset.resolve(known)
                codes[slicer] = results[slicer][0]
            except offset.NeedCode as asked:
                step = next_step(asked, static["trip"][slicer], static["slope"][slicer], measured[slicer])
                codes[slicer] = asked.direction * step
        if len(results) == len(SLICERS):
            return results
        if index == SEARCH_RUNS:
            break
        levels = decision_run(runner, codes, index)
        for slicer in SLICERS:
            if slicer not in results:
                measured[slicer][codes[slicer]] = levels[slicer]
    raise BenchError(f"the trim search did not finish in {SEARCH_RUNS} runs")


def staircase_run(runner, codes, gain):
    """Every slicer at its trim code, clocked, with the input stepped by
    STEP_MV at the summing node each clock period up over the staircase
    and back."""
    levels = offset.staircase(STEPS, STEP_MV)
    plan = Plan(codes)
    first_rise = CLOCK_START + PERIOD / 2
    rises = first_rise + PERIOD * np.arange(LEAD + len(levels))
    starts = rises - EVEN_DELAY
    scale = 1e-3 / gain
    plan.input(100e-12, levels[0] * scale)
    for start, level in zip(starts[LEAD:], levels):
        plan.input(start - EDGE / 2, level * scale)
    edge = CLOCK_START
    level = -TRACK
    stop = rises[-1] + PERIOD / 2 + READ_DELAY + 10e-12
    while edge < stop:
        plan.clock(edge - CLOCK_EDGE / 2, level)
        level = -level
        edge += PERIOD / 2
    saved = ["sum_p", "sum_n", "ckq_p", "ckq_n"] + [f"{LATCH[slicer]}_{side}" for slicer in SLICERS for side in "pn"]
    vectors = runner.run("staircase", plan, stop, saved)
    t = rawfile.vector(vectors, "time")
    out = {}
    for slicer in SLICERS:
        shift = PERIOD / 2 if slicer in ("o1", "o0") else 0.0
        decisions = offset.decisions_at(t, differential(vectors, LATCH[slicer]), rises[LEAD:] + shift + READ_DELAY, SWING)
        out[slicer] = (levels, decisions)
    return out


def main():
    try:
        env = environment()
        runner = Runner(env, load_units())
        level, gain = level_run(runner)
        static = static_run(runner, -level / gain)
        codes = trims(runner, static)
        clocked = staircase_run(runner, {slicer: codes[slicer][0] for slicer in SLICERS}, gain)

        figures = {}
        name, value = offset.worst(static["trip"])
        figures["untrimmed_mv"] = 1e3 * value
        figures["untrimmed_worst"] = SLICERS.index(name)
        residuals = {slicer: offset.clocked_residual(*clocked[slicer]) for slicer in SLICERS}
        name, value = offset.worst(residuals)
        figures["trimmed_mv"] = value
        figures["trimmed_worst"] = SLICERS.index(name)
        figures["range_failures"] = sum(1 for slicer in SLICERS if codes[slicer][1])
        for slicer in SLICERS:
            up, down = offset.staircase_trips(*clocked[slicer])
            figures[f"untrimmed_{slicer}_mv"] = 1e3 * static["trip"][slicer]
            figures[f"trim_{slicer}"] = codes[slicer][0]
            figures[f"trimmed_{slicer}_mv"] = residuals[slicer]
            figures[f"trip_up_{slicer}_mv"] = up if up is not None else float("nan")
            figures[f"trip_down_{slicer}_mv"] = down if down is not None else float("nan")
            figures["gain"] = gain
        figures["path_offset_mv"] = 1e3 * level
        figures["search_runs"] = sum(1 for name in runner.cpu if name.startswith("search"))
        figures["start_difference_uv"] = 1e6 * runner.start_difference
        for name, seconds in runner.cpu.items():
            figures[f"cpu_{name}_seconds"] = seconds
        log = "\n".join(runner.logs)
        figures["soa_reports"] = measure.soa_reports(log)
        figures["stepping_reports"] = measure.stepping_reports(log)
        figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except (BenchError, offset.OffsetError, measure.MeasureError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
