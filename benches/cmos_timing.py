#!/usr/bin/env python3
"""Bench cmos_timing: the c2mos converters and demux_cmos driven at level a
from 1.25 GHz sources, with the capture and read margins of the outputs."""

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

from welsor import measure, rawfile  # noqa: E402
from welsor.prbs import prbs  # noqa: E402

PERIOD = 800e-12
START = 2e-9
CYCLES = 40
EDGE = 30e-12
SOURCE = 800
SETTLE = 6e-9
LANES = 8


class BenchError(Exception):
    pass


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in needed}


def pwl(points):
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def stream(bits, low, high):
    """Level-a PWL of one side: bit k is held for one period centred on the
    k-th rising edge of ck125."""
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = START + (k - 0.5) * PERIOD
            points += [(edge - EDGE / 2, high if bits[k - 1] else low), (edge + EDGE / 2, high if bits[k] else low)]
    return points


def clock(low, high):
    """ck125_p, parked low until the first rising edge at START."""
    points = [(0.0, low)]
    for k in range(CYCLES + 2):
        rise = START + k * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    return points


def deck(env, bits):
    lines = [
        "cmos timing bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vmd vdd vdd_cmos 0",
        "iref vcc iref 100u",
        "xbias iref vbn vbm vcc vdd 0 bias",
        f"vrst rst_n 0 pwl(0 0 1n 0 1.05n {{vdd}})",
        "vstrobe strobe 0 0",
        "",
        "* ck125 and the eight streams at level a, through the demux_cml's output resistance",
    ]
    vcc = float(env["SIGNOFF_VCC"])
    lo, hi = vcc - 0.2, vcc
    ck = clock(lo, hi)
    lines += [f"vck_p cks_p 0 pwl({pwl(ck)})",
              f"vck_n cks_n 0 pwl({pwl([(t, 2 * vcc - 0.2 - v) for t, v in ck])})",
              f"rck_p cks_p ck125_p {SOURCE}", f"rck_n cks_n ck125_n {SOURCE}",
              "xc2mos_ck ck125_p ck125_n cck125 vbn vcc vdd 0 c2mos",
              "xwck cck125 0 cparasitic c=20f"]
    for lane in range(LANES):
        lane_bits = bits[lane::LANES]
        lines += [f"vd{lane}_p ds{lane}_p 0 pwl({pwl(stream(lane_bits, lo, hi))})",
                  f"vd{lane}_n ds{lane}_n 0 pwl({pwl(stream(1 - lane_bits, lo, hi))})",
                  f"rd{lane}_p ds{lane}_p d{lane}_p {SOURCE}", f"rd{lane}_n ds{lane}_n d{lane}_n {SOURCE}",
                  f"xc2mos_d{lane} d{lane}_p d{lane}_n cd{lane} vbn vcc vdd 0 c2mos",
                  f"xwcd{lane} cd{lane} 0 cparasitic c=20f"]
    outputs = " ".join(f"q{k}" for k in range(32))
    lines += ["", "* demux_cmos and the logic's input cells",
              f"xcmos cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cck125 rst_n strobe {outputs} ck312 arm vcc vdd_cmos 0 demux_cmos"]
    lines += [f"xload{k} qb{k} q{k} vdd 0 sg13g2_inv_1" for k in range(32)]
    lines += ["xload_ck qb_ck ck312 vdd 0 sg13g2_inv_1", "xload_arm qb_arm arm vdd 0 sg13g2_inv_1"]
    stop = START + CYCLES * PERIOD
    saved = ["ck312", "xcmos.clock_fall", "xcmos.phase_a", "xcmos.phase_b"]
    saved += [f"q{k}" for k in range(32)]
    saved += [f"xcmos.xlane{lane}.delayed1" for lane in range(LANES)]
    saved += [f"xcmos.open{k}" for k in range(4)]
    saved += [f"xcmos.select_{name}" for name in ("a", "a_n", "b", "b_n")]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved),
              f".tran 1p {stop:.4e} 0 5p",
              ".control", "set num_threads=1", "run", "write cmos_timing.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run_ngspice(folder):
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    with open(folder / "cmos_timing.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "cmos_timing.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    text = (folder / "cmos_timing.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", text, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed (exit {result.returncode}):\n{tail}")
    return text


def analyse(vectors, bits, vdd, stop):
    t = rawfile.vector(vectors, "time")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    level = vdd / 2

    def changes(name):
        trace = rawfile.vector(vectors, f"v({name})")
        both = np.concatenate([measure.crossings(t, trace, level, True), measure.crossings(t, trace, level, False)])
        return both[both > SETTLE]

    figures = {}

    # capture: the windows close on their falling edge
    closing = np.concatenate([measure.crossings(t, rawfile.vector(vectors, f"v(xcmos.open{k})"), level, False)
                              for k in range(4)])
    closing = closing[closing > SETTLE]
    setups, holds = [], []
    for lane in range(LANES):
        setup, hold = measure.edge_margins(closing, changes(f"xcmos.xlane{lane}.delayed1"))
        setups.append(setup)
        holds.append(hold)
    figures["capture_setup_ps"] = 1e12 * min(setups)
    figures["capture_hold_ps"] = 1e12 * min(holds)

    # window state: settled before a window opens, held until it closes
    clock_fall = rawfile.vector(vectors, "v(xcmos.clock_fall)")
    opening = measure.crossings(t, clock_fall, level, True)
    closing_all = measure.crossings(t, clock_fall, level, False)
    state = np.concatenate([changes(f"xcmos.select_{name}") for name in ("a", "a_n", "b", "b_n")])
    figures["select_setup_ps"] = 1e12 * measure.edge_margins(opening[opening > SETTLE], state)[0]
    figures["select_hold_ps"] = 1e12 * measure.edge_margins(closing_all[closing_all > SETTLE], state)[1]

    # read: every output around every rising edge of ck312
    word_clock = rawfile.vector(vectors, "v(ck312)")
    rising = measure.crossings(t, word_clock, level, True)
    rising = rising[rising > SETTLE]
    setup, hold = measure.edge_margins(rising, np.concatenate([changes(f"q{k}") for k in range(32)]))
    figures["read_setup_ps"] = 1e12 * setup
    figures["read_hold_ps"] = 1e12 * hold

    # the arm register's edge, where the divider shows (0, 0)
    falling = opening
    phase_a = rawfile.vector(vectors, "v(xcmos.phase_a)")
    phase_b = rawfile.vector(vectors, "v(xcmos.phase_b)")
    delays = []
    for edge in falling[falling > SETTLE]:
        before = np.interp(edge - 20e-12, t, phase_a) < level and np.interp(edge - 20e-12, t, phase_b) < level
        last = rising[rising < edge]
        if before and len(last):
            delays.append(edge - last[-1])
    if not delays:
        raise BenchError("no arm edge after a rising edge of ck312")
    figures["arm_after_ck312_ns"] = 1e9 * float(np.mean(delays))

    # words, the first two left out for the start
    outputs = [rawfile.vector(vectors, f"v(q{k})") for k in range(32)]
    received, unknown = measure.read_words(t, word_clock, outputs, vdd)
    lag, errors, compared = measure.align(received, bits, skip=64, max_lag=128)
    figures["word_errors"] = errors
    figures["bits_compared"] = compared
    figures["unknown_samples"] = unknown
    return figures


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        bits = prbs(7, LANES * (CYCLES + 2))
        text, stop = deck(env, bits)
        (folder / "cmos_timing.sp").write_text(text)
        log = run_ngspice(folder)
        vectors = rawfile.read(folder / "cmos_timing.raw")
        figures = analyse(vectors, bits, float(env["SIGNOFF_VDD"]), stop)
        figures["soa_reports"] = measure.soa_reports(log)
        figures["stepping_reports"] = measure.stepping_reports(log)
        figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except (BenchError, measure.MeasureError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"cmos_timing bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
