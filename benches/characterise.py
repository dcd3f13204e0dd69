#!/usr/bin/env python3
"""Characterisation of the slice's blocks at one corner for the link model.

Writes ngspice decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them in
$SIGNOFF_DIR, prints the figures and writes the characterisation file that
model/README.md describes.

usage: characterise.py CHANNEL OUTPUT.json    (CHANNEL 14db or 18db)
"""

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from welsor import characterise as ch  # noqa: E402
from welsor import measure, netlist, rawfile, warm  # noqa: E402
from welsor.codes import dac_lines  # noqa: E402

import lane  # noqa: E402

UI = 100e-12
EDGE = 50e-12
PULSE_AMPLITUDE = 1.6
AC_STEP = 100e6
AC_POINTS = 400
PULSE_STEP = 5e-12
BEFORE_PEAK = 3 * UI
AFTER_PEAK = 40 * UI
JITTER = 1e-12
FULL_CODE = 31
SHORT_CODE = 8
SLICERS = ["e1", "e0", "o1", "o0", "er"]
EVEN = {"e1": True, "e0": True, "o1": False, "o0": False, "er": True}
PREAMP = {"e1": "e1", "e0": "e0", "o1": "o1", "o0": "o0", "er": "ei"}
GATE = {"e1": "xquad.xe1", "e0": "xquad.xe0", "o1": "xquad.xo1", "o0": "xquad.xo0", "er": "xerr.xslice"}
DECISION = {"e1": "xquad.se1", "e0": "xquad.se0", "o1": "xquad.so1", "o0": "xquad.so0", "er": "xerr.s"}
TIMING_LEAD = 0.2e-9
SAMPLE_GUESS = 30e-12
LARGE_BITS = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]
LARGE_LEVEL = 0.15
LARGE_SIGNS = [1, -1, -1, 1]
LADDER_MV = [96, 64, 48, 32, 24, 16, 12, 8, 6, 4, 3, 2, 1]
# Each rung ends in either sign after two bits of the other sign at both
# clock phases, because a latch that keeps some of its last decision and of
# the bit before its instant fails first there. The block is even in length,
# so every rung keeps the phase pattern.
LADDER_SIGNS = [1, 1, -1, -1, 1, 1, -1, 1, 1, -1, -1, 1, 1, -1]
TRIM_CODES = (-31, -15, 15, 31)
THRESHOLD_CODES = (-31, -15, -8, 8, 15, 31)
# the error slicer's injection at 31 codes outruns its preamp's tail, so no input reaches that trip point
THRESHOLD_STEPS = {"e1": (15, 31), "e0": (15, 31), "o1": (15, 31), "o0": (15, 31), "er": (8, 15)}
RAMP_START = 10.0
RAMP_STEP = 5.0
# The sign-off gives each bench one core and runs eight side by side, so
# the decks run one at a time there. Four runs of every characterisation
# at once loaded the machine sixteen deep in a whole sign-off run and halved
# the lanes' transients. A bench run alone may ask for more.
RUNS_AT_ONCE = 1
RUNS_VARIABLE = "WELSOR_CHARACTERISATION_RUNS"
AC_RUNS = 4
POLL_SECONDS = 0.2


class BenchError(Exception):
    pass


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in needed}


def units():
    try:
        return netlist.idac_units(lane.lane_netlist())
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


# decks

def preamble(env, title, channel=None):
    lines = [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    if channel:
        lines.append(f".include {ROOT / 'benches' / 'channel' / ('stripline_' + channel + '.sp')}")
    lines += [
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref vbn vbm vcc vdd 0 bias",
        "xw_vbn vbn 0 cparasitic c=20f",
        "xw_vbm vbm 0 cparasitic c=20f",
    ]
    return lines


def code_sources(prefix, value, vdd):
    return [f"v{prefix}_{name} {prefix}_{name} 0 {vdd if level else 0}"
            for name, level in zip(line_names(), dac_lines(value))]


def line_names():
    return ["s", "m0"] + [f"t{k}" for k in range(1, 16)]


def alter_code(prefix, value, vdd):
    return [f"alter v{prefix}_{name} dc = {vdd if level else 0}" for name, level in zip(line_names(), dac_lines(value))]


def lines_of(prefix):
    return " ".join(f"{prefix}_{name}" for name in line_names())


def front_end(short="short", codes=("c0", "c1", "c2", "c3")):
    return [
        "* pad and ctle",
        "xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad",
        f"xctle in_p in_n lin_p lin_n {short} {' '.join(codes)} vbn vcc vdd 0 ctle",
        "xw_in_p in_p 0 cparasitic c=10f",
        "xw_in_n in_n 0 cparasitic c=10f",
        "xw_lin_p lin_p 0 cparasitic c=20f",
        "xw_lin_n lin_n 0 cparasitic c=20f",
    ]


def static_taps():
    return [
        "* tap inputs held at one",
        "vtap_p tap_high 0 {vcc}",
        "vtap_n tap_low 0 {vcc-0.2}",
        "rtap2_p tap_high h2_p 50",
        "rtap2_n tap_low h2_n 50",
        "rtap3_p tap_high h3_p 50",
        "rtap3_n tap_low h3_n 50",
    ]


def summer(h2="0 " * 17, h3="0 " * 17):
    return [
        "* summer",
        "xsummer lin_p lin_n h2_p h2_n h3_p h3_n",
        f"+ {h2.strip()}",
        f"+ {h3.strip()}",
        "+ vbm sum_p sum_n vbn vcc vdd 0 summer",
        "xw_sum_p sum_p 0 cparasitic c=20f",
        "xw_sum_n sum_n 0 cparasitic c=20f",
        "xw_h2_p h2_p 0 cparasitic c=20f",
        "xw_h2_n h2_n 0 cparasitic c=20f",
        "xw_h3_p h3_p 0 cparasitic c=20f",
        "xw_h3_n h3_n 0 cparasitic c=20f",
    ]


def static_clock():
    return [
        "* clock parked with ck_p high",
        "vck_p cks_p 0 {vcc-0.7}",
        "vck_n cks_n 0 {vcc-0.9}",
        "rck_p cks_p ckq_p 50",
        "rck_n cks_n ckq_n 50",
    ]


def slicers(dv="ev_p ev_n od_p od_n 0 0 0", outputs="ev_p ev_n od_p od_n"):
    return [
        "* slicers",
        f"xquad sum_p sum_n ckq_p ckq_n {outputs} e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad",
        f"xerr sum_p sum_n ckq_p ckq_n {dv} ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        "xw_ev_p ev_p 0 cparasitic c=20f",
        "xw_ev_n ev_n 0 cparasitic c=20f",
        "xw_od_p od_p 0 cparasitic c=20f",
        "xw_od_n od_n 0 cparasitic c=20f",
    ]


def idacs(unit):
    lines = ["* threshold and trim dacs, lines shared by the five slicers"]
    for slicer in SLICERS:
        node = PREAMP[slicer]
        scale = unit["unit_er"] if slicer == "er" else unit["unit_h1"]
        lines.append(f"xthr_{slicer} {node}_p {node}_n {lines_of('thr')} vbm vcc vdd 0 idac unit={scale}")
        lines.append(f"xtrim_{slicer} {node}_p {node}_n {lines_of('trim')} vbm vcc vdd 0 idac unit={unit['unit_trim']}")
    return lines


def dc_points(temperature, sweep=""):
    """A dc analysis for the corner's temperature. Below 27 C every value of
    `sweep` starts its own operating point, because continuing from the last
    point needed gmin stepping there; at 27 C a sweep continues, because a
    fresh start there steps at some inputs. At a hot corner a single point
    ends a temperature ramp from RAMP_START, and a sweep's first point
    starts from a ramp's last point (start_warm)."""
    if temperature > 27 and not sweep:
        steps = int(np.ceil((temperature - RAMP_START) / RAMP_STEP))
        return f"dc temp {RAMP_START:g} {temperature:g} {(temperature - RAMP_START) / steps:.6g}"
    if temperature < 27 or not sweep:
        return f"dc temp {temperature:g} {temperature:g} 1 {sweep}".rstrip()
    return f"dc {sweep}"


def last_point(temperature):
    """Sets $last to index the final point of dc_points without a sweep;
    ngspice cannot index the single point of a cold corner."""
    if temperature > 27:
        return ["let ramp_end = length(v(vdd)) - 1", 'set last = "[$&ramp_end]"']
    return ['set last = ""']


def at_corner(table, temperature):
    """Rows of a dc_points table at the corner's temperature; a table on
    another scale is whole."""
    if "temp-sweep" not in table:
        return table
    keep = np.abs(table["temp-sweep"] - temperature) < 1e-6
    if not np.any(keep):
        raise BenchError(f"the table holds no point at {temperature:g} C")
    return {name: column[keep] for name, column in table.items()}


def control(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + body + ["rusage totiter", ".endc", ".end"]


def ac_analyses():
    """The linear analyses in the order that the ac runs take them: every
    ctle code, the shorted ctle at SHORT_CODE, then noise at codes 0 and 15."""
    return [("ac", code) for code in range(16)] + [("short", SHORT_CODE), ("noise", 0), ("noise", 15)]


def split(items, count):
    """`items` in at most `count` runs of consecutive items, whose lengths
    differ by one at most, the longer ones first."""
    if count < 1:
        raise ValueError("at least one run is needed")
    count = min(count, len(items))
    size, extra = divmod(len(items), count)
    parts, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        parts.append(items[start:end])
        start = end
    return parts


def ac_outputs(analyses):
    names = {"ac": "ac_{}.txt", "short": "ac_short.txt", "noise": "noise_{}.txt"}
    return [names[kind].format(code) for kind, code in analyses]


def ac_deck(env, channel, analyses):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, "characterisation ac: transmitter, stripline, pad, ctle and summer at ctle codes, loaded by the slicers", channel)
    lines += [
        "",
        "* transmitter, 1 V open-circuit differential",
        "vtx_p src_p 0 dc 0 ac 0.5",
        "vtx_n src_n 0 dc 0 ac -0.5",
        "rtx_p src_p txo_p 50",
        "rtx_n src_n txo_n 50",
        "ctx_p txo_p tx_p 10n",
        "ctx_n txo_n tx_n 10n",
        f"xchannel tx_p tx_n pad_p pad_n channel_{channel}",
        "",
        "vshort short 0 0",
    ] + [f"vc{k} c{k} 0 0" for k in range(4)]
    lines += [""] + front_end() + [""] + static_taps() + [""] + summer() + [""] + static_clock() + [""] + slicers()
    body = []
    stop = AC_STEP * AC_POINTS
    for kind, code in analyses:
        body += [f"alter vc{k} dc = {vdd if code >> k & 1 else 0}" for k in range(4)]
        if kind == "ac":
            body += [
                f"ac lin {AC_POINTS} {AC_STEP:g} {stop:g}",
                "let sr = real(v(sum_p) - v(sum_n))",
                "let si = imag(v(sum_p) - v(sum_n))",
                "let lr = real(v(lin_p) - v(lin_n))",
                "let li = imag(v(lin_p) - v(lin_n))",
                f"wrdata ac_{code}.txt sr si lr li",
            ]
        elif kind == "short":
            body += [
                f"alter vshort dc = {vdd}",
                f"ac lin {AC_POINTS} {AC_STEP:g} {stop:g}",
                "let sr = real(v(sum_p) - v(sum_n))",
                "let si = imag(v(sum_p) - v(sum_n))",
                "wrdata ac_short.txt sr si",
                "alter vshort dc = 0",
            ]
        elif kind == "noise":
            body += [
                f"noise v(sum_p, sum_n) vtx_p dec 20 1e6 {stop:g}",
                "setplot previous",
                "let density = onoise_spectrum",
                f"wrdata noise_{code}.txt density",
            ]
        else:
            raise ValueError(f"no linear analysis called {kind}")
    return "\n".join(lines + [""] + control(body)) + "\n"


def dc_sweeps():
    """The dc decks' sweeps of the input: name, dac, code, low, high, step.
    Every sweep runs from its negative end, as the first one does; sweeps
    that started at zero with a code set needed gmin stepping."""
    sweeps = [("zero", None, 0, -0.2, 0.2, 0.04)]
    sweeps += [(f"trim{value}", "trim", value, -0.3, 0.3, 0.05) for value in TRIM_CODES]
    sweeps += [(f"thr{value}", "thr", value, -1.0, 1.0, 0.1) for value in THRESHOLD_CODES]
    return sweeps + [("ctle", "ctle", 15, -2.0, 2.0, 0.2)]


def dc_runs(temperature):
    """The dc decks as runs: name, whether it finds the common mode, and its
    sweeps. The first run finds the common mode alone, so the decks behind
    the ctle need not wait for the sweeps. Up to 27 C the sweeps run as one
    deck behind the same operating point, as they always have, because a
    sweep's first point there depends on the analyses before it. At a hot
    corner each sweep is a deck of its own, whose sources start at the
    sweep's codes and first input, so that a ramp of that netlist starts it
    (start_warm), because a warm start across a change of code fails there.
    The zero sweep then gives the common mode, because the ramp at zero
    input needs gmin stepping at its start and one from the sweep's first
    input does not."""
    sweeps = dc_sweeps()
    if temperature <= 27:
        return [("dc", True, []), ("dc1", True, sweeps)]
    return [(f"dc_{sweep[0]}", sweep[0] == "zero", [sweep]) for sweep in sweeps]


def zero_index(low, step):
    index = round(-low / step)
    if index < 0 or abs(low + index * step) > 1e-9:
        raise ValueError(f"a sweep from {low:g} in steps of {step:g} holds no zero input")
    return index


def dc_deck(env, unit, operating_point=True, sweeps=None, start=None):
    """The dc deck. `start` (a sweep) sets its codes and first input in the
    sources themselves, so that a ramp of the netlist ends at that point,
    and then `operating_point` takes the common mode at the sweep's zero
    input."""
    vdd = float(env["SIGNOFF_VDD"])
    codes = {"thr": 0, "trim": 0, "ctle": SHORT_CODE}
    first = 0.0
    if start:
        _, dac, value, first, _, _ = start
        if dac:
            codes[dac] = value
    lines = preamble(env, "characterisation dc: trip points, trims and thresholds of the five slicers behind pad, ctle and summer")
    lines += [
        "",
        "* dc-coupled differential drive at the pad through 50 ohm a side",
        f"vdiff pin_p pin_n dc {first:g}",
        "rin_p pin_p pad_p 50",
        "rin_n pin_n pad_n 50",
        "",
        "vshort short 0 0",
    ] + [f"vc{k} c{k} 0 {vdd if codes['ctle'] >> k & 1 else 0}" for k in range(4)]
    lines += code_sources("thr", codes["thr"], vdd) + code_sources("trim", codes["trim"], vdd)
    lines += [""] + front_end() + [""] + static_taps() + [""] + summer() + [""] + static_clock() + [""] + slicers()
    lines += [""] + idacs(unit)
    vectors = "vs " + " ".join(f"p{s}" for s in SLICERS)
    lets = ["let vs = v(sum_p) - v(sum_n)"] + [f"let p{s} = v({PREAMP[s]}_p) - v({PREAMP[s]}_n)" for s in SLICERS]
    temperature = float(env["SIGNOFF_TEMP"])
    body = []
    if operating_point and not start:
        body += [
            dc_points(temperature),
            *last_point(temperature),
            "let cm = ((v(lin_p) + v(lin_n)) / 2)$last",
            'echo "lin_cm = $&cm"',
        ]
    for name, dac, value, low, high, step in dc_sweeps() if sweeps is None else sweeps:
        if start:
            body += [dc_points(temperature, f"vdiff {low:g} {high:g} {step:g}")]
            body += (["let vl = v(lin_p) - v(lin_n)", "let vs = v(sum_p) - v(sum_n)", f"wrdata dc_{name}.txt vl vs"] if dac == "ctle"
                     else lets + [f"wrdata dc_{name}.txt {vectors}"])
            if operating_point:
                body += [f"let cm = ((v(lin_p) + v(lin_n)) / 2)[{zero_index(low, step)}]", 'echo "lin_cm = $&cm"']
            continue
        if dac == "ctle":
            body += [f"alter vc{k} dc = {vdd if value >> k & 1 else 0}" for k in range(4)]
            body += [
                dc_points(temperature, f"vdiff {low:g} {high:g} {step:g}"),
                "let vl = v(lin_p) - v(lin_n)",
                "let vs = v(sum_p) - v(sum_n)",
                f"wrdata dc_{name}.txt vl vs",
            ]
            continue
        if dac:
            body += alter_code(dac, value, vdd)
        body += [dc_points(temperature, f"vdiff {low:g} {high:g} {step:g}")] + lets + [f"wrdata dc_{name}.txt {vectors}"]
        if dac:
            body += alter_code(dac, 0, vdd)
    return "\n".join(lines + [""] + control(body)) + "\n"


SUMMER_HALVES = (("up", 0.25, 0.0025), ("down", -0.25, -0.0025))
TAP_CODES = (-31, -15, 15, 31)


def summer_deck(env, lin_cm, halves=True, taps=True):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, "characterisation summer: large-signal transfer and tap steps, loaded by the slicers")
    lines += [
        "",
        "* input at the ctle's common mode through its output resistance",
        f"vcm cm 0 {lin_cm:.5f}",
        "* the negative side mirrors the positive one, so the common mode stays put",
        "vin_p drv_p cm dc 0",
        "ein_n drv_n cm drv_p cm -1",
        "rin_p drv_p lin_p 175",
        "rin_n drv_n lin_n 175",
        "xw_lin_p lin_p 0 cparasitic c=20f",
        "xw_lin_n lin_n 0 cparasitic c=20f",
    ]
    lines += code_sources("h2", 0, vdd) + code_sources("h3", 0, vdd)
    lines += [""] + static_taps() + [""] + summer(lines_of("h2"), lines_of("h3")) + [""] + static_clock() + [""] + slicers()
    temperature = float(env["SIGNOFF_TEMP"])
    # each half of the sweep starts at zero input, because a start at the end needed gmin stepping
    body = []
    # half the differential a side: 0.5 V, just past the ctle's largest output
    for name, end, step in SUMMER_HALVES if halves else ():
        body += [
            dc_points(temperature, f"vin_p 0 {end:g} {step:g}"),
            "let vs = v(sum_p) - v(sum_n)",
            "let vi = v(lin_p) - v(lin_n)",
            f"wrdata summer_{name}.txt vi vs",
        ]
    for tap in ("h2", "h3") if taps else ():
        for value in TAP_CODES:
            body += alter_code(tap, value, vdd) + [
                dc_points(temperature),
                *last_point(temperature),
                "let level = (v(sum_p) - v(sum_n))$last",
                f'echo "{tap}_{value} = $&level"',
            ]
        body += alter_code(tap, 0, vdd)
    return "\n".join(lines + [""] + control(body)) + "\n"


def summer_runs(temperature):
    """The summer deck as runs: name, whether it sweeps the halves, whether
    it sets the tap codes. At a hot corner the tap levels, each the end of
    a ramp, go to a run of their own."""
    if temperature <= 27:
        return [("summer", True, True)]
    return [("summer", True, False), ("levels", False, True)]


def timing_pattern():
    """Levels at the summer input a bit, and the index of the first ladder bit."""
    levels = [0.0, 0.0] + [LARGE_LEVEL * sign for sign in LARGE_SIGNS] + [0.0]
    ladder = len(levels)
    for millivolts in LADDER_MV:
        levels += [sign * millivolts * 1e-3 / 1.5 for sign in LADDER_SIGNS]
    levels += [0.0]
    return levels, ladder


def phase_bits(levels, even):
    """Bits that a slicer of one phase decides, leaving out the first two
    and the zero bits, whose sign is only that of the residue."""
    return np.array([m for m in range(2, len(levels)) if (m % 2 == 0) == even and levels[m] != 0.0])


def ladder_sensitivity(volts, held, index, ladder):
    """Sensitivity from the decisions held 0.9 UI after each instant; the
    large bits ahead of the ladder set the latch's full swing."""
    swing = np.max(np.abs(held[index < ladder]))
    resolved = (np.sign(held) == np.sign(volts)) & (np.abs(held) > 0.5 * swing)
    return ch.sensitivity(volts, resolved)


def clock_source():
    return [
        "* clock, ac-coupled through 50 ohm",
        f"bck_p cks_p 0 {lane.clock(TIMING_LEAD)}",
        f"bck_n cks_n 0 {lane.clock(TIMING_LEAD, -1.0)}",
        "rck_p cks_p cko_p 50",
        "rck_n cks_n cko_n 50",
        "cck_p cko_p cki_p 10n",
        "cck_n cko_n cki_n 10n",
        "xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf",
        "xw_ckq_p ckq_p 0 cparasitic c=20f",
        "xw_ckq_n ckq_n 0 cparasitic c=20f",
        "xw_ckx_p ckx_p 0 cparasitic c=20f",
        "xw_ckx_n ckx_n 0 cparasitic c=20f",
    ]


def stream(centre, levels, first, edge):
    """PWL points of levels that change at first + k * UI around centre."""
    points = [(0.0, centre + levels[0])]
    previous = levels[0]
    for index, level in enumerate(levels):
        at = first + index * UI
        if level != previous:
            points += [(at - edge / 2, centre + previous), (at + edge / 2, centre + level)]
        previous = level
    return points


def timing_deck(env, lin_cm, stop):
    levels, _ = timing_pattern()
    lines = preamble(env, "characterisation timing: clock buffer, summer, quad, tap select and error slicer, clocked")
    first = TIMING_LEAD + SAMPLE_GUESS - UI / 2
    lines += [""] + clock_source() + [
        "",
        "* summer input through the ctle's output resistance",
        lane.pwl("vin_p", "drv_p", "0", stream(lin_cm, [v / 2 for v in levels], first, 30e-12)),
        lane.pwl("vin_n", "drv_n", "0", stream(lin_cm, [-v / 2 for v in levels], first, 30e-12)),
        "rin_p drv_p lin_p 175",
        "rin_n drv_n lin_n 175",
        "xw_lin_p lin_p 0 cparasitic c=20f",
        "xw_lin_n lin_n 0 cparasitic c=20f",
    ]
    lines += [""] + summer()
    lines += [""] + slicers()
    lines += [
        "",
        "* tap select as the quad's load; the demultiplexer and the idacs are left out for time, as wire loads",
        "xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc vdd 0 tap_select",
    ]
    lines += [f"xw_dac_{node}_{side} {node}_{side} 0 cparasitic c=10f" for node in ("e1", "e0", "o1", "o0", "ei") for side in "pn"]
    saved = ["cks_p", "cks_n", "cki_p", "cki_n", "sum_p", "sum_n", "ev_p", "ev_n", "od_p", "od_n"]
    for slicer in SLICERS:
        saved += [f"{GATE[slicer]}.g_p", f"{GATE[slicer]}.g_n", f"{DECISION[slicer]}_p", f"{DECISION[slicer]}_n"]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved)]
    # the slicers' instants come from this deck, so it steps at 2 ps
    body = [f"tran 1p {stop:.4e} 0 2p", "write timing.raw"]
    return "\n".join(lines + [""] + control(body)) + "\n"


def tap_deck(env, lin_cm, stop, tap, instants, clock_to_q):
    """The tap's decision streams enter at ev and od as the quad's hold
    latches would drive them, and the summer input stays at zero."""
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    lines = preamble(env, f"characterisation {tap}: clock buffer, tap select and summer with the tap at full scale")
    lines += [""] + clock_source() + [
        "",
        "* summer input at zero through the ctle's output resistance",
        f"vin drv 0 {lin_cm:.5f}",
        "rin_p drv lin_p 175",
        "rin_n drv lin_n 175",
        "",
        "* decisions at ev and od through the hold latches' 200 ohm",
    ]
    for phase, name in ((0, "ev"), (1, "od")):
        bits = LARGE_BITS[phase::2]
        at = [instants[phase::2][k] + clock_to_q[name] for k in range(len(bits))]
        high = [(0.0, vcc - 0.2 * (1 - bits[0]))]
        previous = bits[0]
        for bit, moment in zip(bits, at):
            if bit != previous:
                high += [(moment - 10e-12, vcc - 0.2 * (1 - previous)), (moment + 10e-12, vcc - 0.2 * (1 - bit))]
            previous = bit
        low = [(time, 2 * vcc - 0.2 - level) for time, level in high]
        lines += [
            lane.pwl(f"v{name}_p", f"{name}s_p", "0", high),
            lane.pwl(f"v{name}_n", f"{name}s_n", "0", low),
            f"r{name}_p {name}s_p {name}_p 200",
            f"r{name}_n {name}s_n {name}_n 200",
        ]
    codes = {"h2": 0, "h3": 0}
    codes[tap] = FULL_CODE
    lines += code_sources("h2", codes["h2"], vdd) + code_sources("h3", codes["h3"], vdd)
    # the quad's own outputs are left on wire loads, because the sources above drive ev and od
    lines += [""] + summer(lines_of("h2"), lines_of("h3")) + [""] + slicers(outputs="qev_p qev_n qod_p qod_n")
    lines += [f"xw_q{name}_{side} q{name}_{side} 0 cparasitic c=20f" for name in ("ev", "od") for side in "pn"]
    lines += [
        "",
        "xtaps ev_p ev_n od_p od_n ckx_p ckx_n h2_p h2_n h3_p h3_n vbn vcc vdd 0 tap_select",
        "",
        ".save v(sum_p) v(sum_n) v(cki_p) v(cki_n)",
    ]
    body = [f"tran 1p {stop:.4e} 0 5p", f"write {tap}.raw"]
    return "\n".join(lines + [""] + control(body)) + "\n"


# runs

FAILURE = re.compile(r"^\s*Error|simulation interrupted|aborted|doAnalyses|timestep too small", re.IGNORECASE | re.MULTILINE)


class Runs:
    """ngspice runs in one folder, at most `most` of them at once, started
    in the order asked (`first` puts a run ahead of those waiting). A run
    that fails (non-zero exit, a failure line in its log, or an output file
    missing) stops the others and raises BenchError."""

    def __init__(self, folder, most=RUNS_AT_ONCE, command=("ngspice", "-b")):
        self.folder = Path(folder)
        self.most = most
        self.command = list(command)
        self.waiting = []
        self.running = {}
        self.logs = {}
        self.wall = {}
        self.cpu = {}
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if self.command[0] == "ngspice" and not (self.folder / ".spiceinit").exists():
            shutil.copy(init, self.folder / ".spiceinit")
        self.env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")

    def start(self, name, text, outputs=(), first=False, after=None):
        """Asks for a run. `text` may be a function that writes the deck
        when the run is launched, and `after` names a run that must have
        ended by then."""
        if self.known(name):
            raise BenchError(f"a run called {name} was asked for twice")
        if after is not None and not self.known(after):
            raise BenchError(f"{name} waits for {after}, which was never asked for")
        job = (name, text, list(outputs), after)
        if first:
            self.waiting.insert(0, job)
        else:
            self.waiting.append(job)
        self.advance()

    def known(self, name):
        return name in self.logs or name in self.running or any(name == job[0] for job in self.waiting)

    def wait(self, *names):
        """Logs of the named runs, or of every run asked for if none is named."""
        wanted = list(names) or [job[0] for job in self.waiting] + list(self.running) + list(self.logs)
        unknown = [name for name in wanted if not self.known(name)]
        if unknown:
            raise BenchError(f"no run called {', '.join(unknown)}")
        # A slot freed by a run that was waited for stays free until the
        # caller has asked for the runs that follow from it.
        while True:
            self.advance(launch=False)
            if all(name in self.logs for name in wanted):
                return {name: self.logs[name] for name in wanted}
            self.advance()
            time.sleep(POLL_SECONDS)

    def advance(self, launch=True):
        try:
            for name in list(self.running):
                self.reap(name)
            while launch and len(self.running) < self.most:
                ready = [job for job in self.waiting if job[3] is None or job[3] in self.logs]
                if not ready:
                    break
                self.waiting.remove(ready[0])
                self.launch(*ready[0][:3])
        except BaseException:
            self.stop()
            raise

    def launch(self, name, text, outputs):
        if callable(text):
            text = text()
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(self.command + [f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT, env=self.env)
        self.running[name] = (process, log, outputs, time.monotonic())

    def reap(self, name):
        process, log, outputs, began = self.running[name]
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == 0:
            return
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        del self.running[name]
        self.wall[name] = time.monotonic() - began
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or FAILURE.search(text):
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed on {name}.sp (exit {process.returncode}):\n{tail}")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise BenchError(f"{name}.sp wrote no {', '.join(missing)}")
        self.logs[name] = text

    def stop(self):
        self.waiting.clear()
        for name, (process, log, _, _) in list(self.running.items()):
            process.kill()
            process.wait()
            log.close()
            del self.running[name]


def echoed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the log printed {name} = {found[0]}") from None


def pulses(folder):
    """Pulse responses at the summing node and the summer input, every code."""
    at_sum, at_input = [], []
    for code in range(16):
        table = ch.read_table(folder / f"ac_{code}.txt", ["sr", "si", "lr", "li"])
        frequency = table["frequency"]
        t, volts = ch.pulse_response(frequency, table["sr"] + 1j * table["si"], UI, EDGE, PULSE_AMPLITUDE, PULSE_STEP)
        _, inner = ch.pulse_response(frequency, table["lr"] + 1j * table["li"], UI, EDGE, PULSE_AMPLITUDE, PULSE_STEP)
        at_sum.append(volts)
        at_input.append(inner)
    table = ch.read_table(folder / "ac_short.txt", ["sr", "si"])
    _, shorted = ch.pulse_response(table["frequency"], table["sr"] + 1j * table["si"], UI, EDGE, PULSE_AMPLITUDE, PULSE_STEP)
    return t, np.array(at_sum), np.array(at_input), shorted


def cursors(t, volts, instant, first=-1, last=12):
    return {k: 0.5 * float(np.interp(instant + k * UI, t, volts)) for k in range(first, last + 1)}


def reference_code(t, volts):
    """Code that leaves the least ISI beyond h3 at each code's own peak,
    which is where the CTLE loop, adapted on d[n-4], drives the code."""
    best = None
    for code in range(16):
        peak = t[int(np.argmax(volts[code]))]
        taps = cursors(t, volts[code], peak, -1, 30)
        residual = sum(abs(v) for k, v in taps.items() if k < 0 or k > 3)
        if best is None or residual < best[1]:
            best = (code, residual, peak)
    return best[0], best[2]


def dc_tables(folder, temperature):
    """The dc sweeps' tables by name."""
    sweeps = dc_sweeps()
    tables = {}
    for name, dac, *_ in sweeps:
        columns = ["vl", "vs"] if dac == "ctle" else ["vs"] + [f"p{s}" for s in SLICERS]
        tables[name] = at_corner(ch.read_table(folder / f"dc_{name}.txt", columns), temperature)
    return tables


def trips(tables):
    found = {}
    for name in ["zero"] + [f"trim{v}" for v in TRIM_CODES] + [f"thr{v}" for v in THRESHOLD_CODES]:
        table = tables[name]
        for slicer in SLICERS:
            if name.startswith("thr") and abs(int(name[3:])) not in THRESHOLD_STEPS[slicer]:
                continue
            try:
                found[(name, slicer)] = ch.trip_point(table["vs"], table[f"p{slicer}"])
            except ch.CharacteriseError as error:
                raise BenchError(f"slicer {slicer}, {name}: {error}") from None
    return found


def clock_delays(vectors, stop):
    """Delay from the clock input, and from the clock source, to each
    slicer's latch clock."""
    t = rawfile.vector(vectors, "time")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the timing run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    settled = TIMING_LEAD + 2 * UI
    references = {}
    for name, node in (("input", "cki"), ("source", "cks")):
        clock = rawfile.vector(vectors, f"v({node}_p)") - rawfile.vector(vectors, f"v({node}_n)")
        rising = ch.clock_edges(t, clock, True)
        falling = ch.clock_edges(t, clock, False)
        references[name] = (rising[rising > settled], falling[falling > settled])
    delay = {"input": {}, "source": {}}
    for slicer in SLICERS:
        gate = rawfile.vector(vectors, f"v({GATE[slicer]}.g_p)") - rawfile.vector(vectors, f"v({GATE[slicer]}.g_n)")
        edges = ch.clock_edges(t, gate, True)
        for name, (rising, falling) in references.items():
            reference = rising if EVEN[slicer] else falling
            delay[name][slicer] = ch.edge_delay(reference[reference < t[-1] - UI], edges, UI)
    return delay["input"], delay["source"]


def dc_outputs(sweeps):
    return [f"dc_{sweep[0]}.txt" for sweep in sweeps]


def start_warm(runs, name, text, outputs, temperature, first=False, ramp=None):
    """Starts a deck whose analyses begin with their own operating point.
    At a hot corner a ramp of its netlist runs first (named `ramp`, shared
    by decks of one netlist) and the deck starts from its last point."""
    if temperature <= 27:
        runs.start(name, text, outputs, first)
        return
    ramp = ramp or f"{name}_ramp"
    raw = runs.folder / f"{ramp}.raw"
    if not runs.known(ramp):
        runs.start(ramp, warm.ramp_deck(text, RAMP_START, temperature, RAMP_STEP, raw.name), [raw.name], first)

    def warmed():
        try:
            return warm.from_raw(text, raw, temperature)
        except warm.WarmStartError as error:
            raise BenchError(f"{name}.sp: {error}") from None

    runs.start(name, warmed, outputs, first, after=ramp)


def measure_blocks(runs, env, channel, unit):
    """Every deck of the characterisation through `runs`: the ac and dc runs
    side by side, then the summer deck and the chain of timing, h2 and h3
    decks that hangs on the dc deck's common mode."""
    temperature = float(env["SIGNOFF_TEMP"])
    folder = runs.folder
    dc = dc_runs(temperature)
    common = [name for name, operating_point, _ in dc if operating_point][0]

    def start_dc(name, operating_point, sweeps):
        if temperature > 27:
            start_warm(runs, name, dc_deck(env, unit, operating_point, sweeps, start=sweeps[0]), dc_outputs(sweeps), temperature)
        else:
            runs.start(name, dc_deck(env, unit, operating_point, sweeps), dc_outputs(sweeps))

    start_dc(*dc[0])
    parts = split(ac_analyses(), AC_RUNS)
    for index, part in enumerate(parts, 1):
        start_warm(runs, f"ac{index}", ac_deck(env, channel, part), ac_outputs(part), temperature, ramp="ac_ramp")
    for run in dc[1:]:
        start_dc(*run)

    # common mode for the decks behind the ctle
    lin_cm = echoed(runs.wait(common)[common], "lin_cm")
    levels, ladder = timing_pattern()
    stop = TIMING_LEAD + SAMPLE_GUESS + len(levels) * UI
    start_warm(runs, "timing", timing_deck(env, lin_cm, stop), ["timing.raw"], temperature, first=True)
    summer_parts = summer_runs(temperature)
    for name, halves, tap_codes in summer_parts:
        outputs = [f"summer_{half}.txt" for half, _, _ in SUMMER_HALVES] if halves else []
        text = summer_deck(env, lin_cm, halves, tap_codes)
        if halves:
            start_warm(runs, name, text, outputs, temperature, first=True)
        else:
            runs.start(name, text, outputs, first=True)

    # clock path, clock-to-q and sensitivity
    runs.wait("timing")
    vectors = rawfile.read(folder / "timing.raw")
    delay, source_delay = clock_delays(vectors, stop)
    t_run = rawfile.vector(vectors, "time")
    node = rawfile.vector(vectors, "v(sum_p)") - rawfile.vector(vectors, "v(sum_n)")
    mean_even = np.mean([delay[s] for s in SLICERS if EVEN[s]])
    mean_odd = np.mean([delay[s] for s in SLICERS if not EVEN[s]])
    clock_to_q = {}
    for name, base in (("ev", mean_even), ("od", mean_odd)):
        latch = rawfile.vector(vectors, f"v({name}_p)") - rawfile.vector(vectors, f"v({name}_n)")
        phase = 0 if name == "ev" else 1
        moments = np.array([TIMING_LEAD + base + m * UI for m in range(phase, len(levels), 2)])
        clock_to_q[name] = ch.latest_delay(moments, ch.crossings_both(t_run, latch), 2 * UI)

    # tap decks from the decision instants
    bit_instants = np.array([TIMING_LEAD + (mean_even if m % 2 == 0 else mean_odd) + m * UI for m in range(len(LARGE_BITS))])
    tap_stop = TIMING_LEAD + (len(LARGE_BITS) + 3) * UI
    for tap in ("h3", "h2"):
        start_warm(runs, tap, tap_deck(env, lin_cm, tap_stop, tap, bit_instants, clock_to_q), [f"{tap}.raw"], temperature, first=True)

    # static levels
    runs.wait(*(name for name, _, _ in dc))
    tables = dc_tables(folder, temperature)
    trip = trips(tables)
    ctle = tables["ctle"]

    sense = {}
    for slicer in SLICERS:
        q = rawfile.vector(vectors, f"v({DECISION[slicer]}_p)") - rawfile.vector(vectors, f"v({DECISION[slicer]}_n)")
        index = phase_bits(levels, EVEN[slicer])
        moments = TIMING_LEAD + delay[slicer] + index * UI
        volts = np.interp(moments, t_run, node) - trip[("zero", slicer)]
        held = np.interp(moments + 0.9 * UI, t_run, q)
        try:
            sense[slicer] = ladder_sensitivity(volts, held, index, ladder)
        except ch.CharacteriseError as error:
            raise BenchError(f"slicer {slicer}: {error}") from None

    # summer transfer and tap steps
    summer_logs = runs.wait(*(name for name, _, _ in summer_parts))
    tap_log = "".join(summer_logs[name] for name, _, tap_codes in summer_parts if tap_codes)
    tap_levels = {tap: {value: echoed(tap_log, f"{tap}_{value}") for value in TAP_CODES} for tap in ("h2", "h3")}
    halves = [at_corner(ch.read_table(folder / f"summer_{name}.txt", ["vi", "vs"]), temperature) for name, _, _ in SUMMER_HALVES]
    transfer = {key: np.concatenate([half[key] for half in halves]) for key in ("vi", "vs")}
    order = np.argsort(transfer["vi"])
    transfer = {key: value[order] for key, value in transfer.items()}
    keep = np.concatenate(([True], np.diff(transfer["vi"]) > 0))
    transfer = {key: value[keep] for key, value in transfer.items()}
    taps = {}
    for tap in ("h2", "h3"):
        taps[tap] = -ch.dac_step(tap_levels[tap])

    tap_timing = {}
    for tap in ("h2", "h3"):
        runs.wait(tap)
        other = rawfile.read(folder / f"{tap}.raw")
        t_tap = rawfile.vector(other, "time")
        if t_tap[-1] < tap_stop * 0.999:
            raise BenchError(f"the {tap} run stopped at {t_tap[-1]:.3e} s of {tap_stop:.3e} s")
        level = rawfile.vector(other, "v(sum_p)") - rawfile.vector(other, "v(sum_n)")
        keep = t_tap > TIMING_LEAD + 2 * UI
        try:
            tap_timing[tap] = ch.tap_timing(t_tap[keep], level[keep], bit_instants, np.array(LARGE_BITS), UI, sign=-1)
        except ch.CharacteriseError as error:
            raise BenchError(f"tap {tap}: {error}") from None

    # linear path
    runs.wait()
    t, at_sum, at_input, shorted = pulses(folder)
    code, peak = reference_code(t, at_sum)
    noise = max(ch.rms_noise(*(lambda d: (d["frequency"], d["density"]))(ch.read_table(folder / f"noise_{c}.txt", ["density"]))) for c in (0, 15))
    short_db = 20 * np.log10(np.max(np.abs(at_sum[SHORT_CODE])) / np.max(np.abs(shorted)))
    return {"t": t, "at_sum": at_sum, "at_input": at_input, "code": code, "peak": peak, "noise": noise, "short_db": short_db,
            "trip": trip, "ctle": ctle, "transfer": transfer, "taps": taps, "delay": delay, "source_delay": source_delay,
            "clock_to_q": clock_to_q, "sense": sense, "tap_timing": tap_timing}


def iterations(log):
    found = re.findall(r"^Total iterations = (\d+)", log, re.MULTILINE)
    return int(found[-1]) if found else -1


def write_run_table(path, runs):
    rows = [f"{'run':8} {'wall_s':>8} {'cpu_s':>8} {'stepping':>8} {'iterations':>10}"]
    for name in runs.logs:
        log = runs.logs[name]
        rows.append(f"{name:8} {runs.wall[name]:8.1f} {runs.cpu[name]:8.1f} {measure.stepping_reports(log):8d} {iterations(log):10d}")
    path.write_text("\n".join(rows) + "\n")


def runs_at_once(environ=os.environ, default=RUNS_AT_ONCE):
    text = environ.get(RUNS_VARIABLE, str(default)).strip()
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{RUNS_VARIABLE} must be a count of one or more, not {text!r}")
    return int(text)


def main_characterise(channel, output, most=RUNS_AT_ONCE):
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    unit = units()
    figures = {}
    runs = Runs(folder, most=runs_at_once(default=most))
    # a bench stopped at its cap must not leave its ngspice runs behind
    signal.signal(signal.SIGTERM, lambda *_: sys.exit("characterisation stopped"))
    try:
        found = measure_blocks(runs, env, channel, unit)
    except BaseException:
        runs.stop()
        raise
    write_run_table(folder / "characterisation_runs.txt", runs)
    logs = runs.logs
    t, at_sum, at_input, code, peak = (found[name] for name in ("t", "at_sum", "at_input", "code", "peak"))
    noise, short_db, trip, ctle, transfer, taps = (found[name] for name in ("noise", "short_db", "trip", "ctle", "transfer", "taps"))
    delay, source_delay, clock_to_q, sense, tap_timing = (found[name] for name in ("delay", "source_delay", "clock_to_q", "sense", "tap_timing"))

    # model file
    first, last = ch.crop(at_sum[code], PULSE_STEP, BEFORE_PEAK, AFTER_PEAK)
    start_s = -t[first]
    mean_data = np.mean([delay[s] for s in ("e1", "e0", "o1", "o0")])
    instant = {s: peak + delay[s] - mean_data for s in SLICERS}
    slicer_table = {}
    for slicer in SLICERS:
        step_trim = ch.dac_step({v: trip[(f"trim{v}", slicer)] for v in TRIM_CODES})
        small, large = THRESHOLD_STEPS[slicer]
        step_thr = ch.dac_step({v: trip[(f"thr{v}", slicer)] for v in (-large, -small, small, large)}, small, large)
        if not (step_trim > 0 and step_thr > 0):
            raise BenchError(f"slicer {slicer}: a positive code lowers its trip point (trim {step_trim:.3g}, threshold {step_thr:.3g} V an LSB)")
        slicer_table[slicer] = {
            "offset_v": trip[("zero", slicer)],
            "trim_lsb_v": step_trim,
            "threshold_lsb_v": step_thr,
            "instant_s": instant[slicer],
            "sensitivity_v": sense[slicer][0],
        }
    for tap in ("h2", "h3"):
        if not taps[tap] > 0:
            raise BenchError(f"tap {tap}: a positive code raises the summing node ({taps[tap]:.3g} V an LSB)")
    order = np.argsort(transfer["vi"])
    characterisation = {
        "generator": f"generated by benches/characterise.py ({channel} stripline) at corner {corner} from the ac, dc, summer, "
                     f"timing, h2 and h3 decks on the transistor schematics with estimated wire loads; reference ctle code {code}, "
                     f"h0 {1e3 * cursors(t, at_sum[code], peak, 0, 1)[0]:.2f} mV and h1 {1e3 * cursors(t, at_sum[code], peak, 0, 1)[1]:.2f} mV "
                     f"at the data slicers' mean instant",
        "corner": corner,
        "ui_s": UI,
        "vdd": float(env["SIGNOFF_VDD"]),
        "vcc": float(env["SIGNOFF_VCC"]),
        "pulse": {
            "step_s": PULSE_STEP,
            "start_s": start_s,
            "codes": {str(c): [round(float(v), 7) for v in at_sum[c][first:last]] for c in range(16)},
        },
        "summer_transfer": [[round(float(x), 6), round(float(y), 6)] for x, y in zip(transfer["vi"][order], np.maximum.accumulate(transfer["vs"][order]))],
        "taps": {tap: {"lsb_v": taps[tap], "delay_s": tap_timing[tap][0], "settle_s": tap_timing[tap][1]} for tap in ("h2", "h3")},
        "slicers": slicer_table,
        "short_attenuation_db": float(short_db),
        "noise_v_rms": noise,
        "jitter_s_rms": JITTER,
    }
    Path(output).write_text(json.dumps(characterisation, indent=1) + "\n")

    # figures
    h = cursors(t, at_sum[code], peak, -1, 4)
    gain0 = np.interp(0.0, transfer["vi"], np.gradient(transfer["vs"], transfer["vi"]))
    zero = np.interp(0.0, transfer["vi"], transfer["vs"])
    level_one = np.interp((h[0] + h[1]) / gain0, transfer["vi"], transfer["vs"]) - zero
    scales = {
        "h0_h1": (level_one, FULL_CODE * slicer_table["er"]["threshold_lsb_v"]),
        "h1": (h[1], FULL_CODE * np.mean([slicer_table[s]["threshold_lsb_v"] for s in ("e1", "e0", "o1", "o0")])),
        "h2": (h[2], FULL_CODE * taps["h2"]),
        "h3": (h[3], FULL_CODE * taps["h3"]),
    }
    for slicer in SLICERS:
        scales[f"offset_{slicer}"] = (slicer_table[slicer]["offset_v"], FULL_CODE * slicer_table[slicer]["trim_lsb_v"])
    figures["reference_code"] = code
    for k in (-1, 0, 1, 2, 3, 4):
        figures[f"h{k}_mv".replace("-", "m")] = 1e3 * h[k]
    figures["level_one_mv"] = 1e3 * level_one
    for name, (value, scale) in scales.items():
        figures[f"{name}_pct_fs"] = ch.percent_of(value, scale)
    figures["levels_worst_pct_fs"] = max(ch.percent_of(v, s) for v, s in scales.values())
    compression = ch.compression_point(transfer["vi"], transfer["vs"])
    figures["summer_gain"] = gain0
    figures["summer_p1db_in_mv"] = 1e3 * compression[0] if compression else float("nan")
    figures["summer_p1db_out_mv"] = 1e3 * compression[1] if compression else float("nan")
    figures["ctle_largest_output_mv"] = 1e3 * float(np.max(np.abs(ctle["vl"])))
    figures["ctle_linear_peak_mv"] = 1e3 * float(np.max([np.sum(np.abs(at_input[c][int(np.argmax(np.abs(at_input[c]))) % int(UI / PULSE_STEP)::int(UI / PULSE_STEP)])) / 2 for c in range(16)]))
    figures["short_attenuation_db"] = short_db
    figures["summing_node_noise_mv_rms"] = 1e3 * noise
    for tap in ("h2", "h3"):
        figures[f"{tap}_lsb_mv"] = 1e3 * taps[tap]
        figures[f"{tap}_delay_ps"] = 1e12 * tap_timing[tap][0]
        figures[f"{tap}_settle_ps"] = 1e12 * tap_timing[tap][1]
    for name in ("ev", "od"):
        figures[f"{name}_clock_to_q_ps"] = 1e12 * clock_to_q[name]
    for slicer in SLICERS:
        figures[f"{slicer}_offset_mv"] = 1e3 * slicer_table[slicer]["offset_v"]
        figures[f"{slicer}_trim_lsb_mv"] = 1e3 * slicer_table[slicer]["trim_lsb_v"]
        figures[f"{slicer}_threshold_lsb_mv"] = 1e3 * slicer_table[slicer]["threshold_lsb_v"]
        figures[f"{slicer}_clock_delay_ps"] = 1e12 * delay[slicer]
        figures[f"{slicer}_sensitivity_mv"] = 1e3 * sense[slicer][0]
    clock_delay = np.mean([source_delay[s] for s in ("e1", "e0", "o1", "o0")])
    figures["pulse_peak_ps"] = 1e12 * peak
    figures["clock_source_delay_ps"] = 1e12 * clock_delay
    figures["phase_ps"] = 1e12 * ch.clock_phase(peak, clock_delay, UI)
    figures["stepping_reports"] = sum(measure.stepping_reports(log) for log in logs.values())
    figures["soa_reports"] = sum(measure.soa_reports(log) for log in logs.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["characterisation_cpu_seconds"] = usage.ru_utime + usage.ru_stime - started.ru_utime - started.ru_stime
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("14db", "18db"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        figures = main_characterise(sys.argv[1], sys.argv[2])
    except (BenchError, ch.CharacteriseError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
