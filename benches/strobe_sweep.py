#!/usr/bin/env python3
"""Bench strobe_sweep: the strobe swept 0.7 ns either way of its nominal
delay after ck312 through demux_cmos, the CML demultiplexer's dividers and
the error slicer; the sampled bit index and the runt pulses on arm and er."""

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

from welsor import rawfile, review  # noqa: E402
from welsor.measure import MeasureError, soa_reports, stepping_reports  # noqa: E402

UI = 100e-12
CK312 = 32 * UI
START = 1.0e-9
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12 / 0.6
CMOS_EDGE = 50e-12
# The arm register samples the strobe about 2.6 ns after ck312 rises, which is
# mid-strobe for logic delays of 0 to 2.4 ns, so the sweep is centred on 1.2 ns.
NOMINAL = 1.2e-9
DELAYS = [-0.7e-9, 0.0, 0.7e-9]
PROBE = 4.5e-9
# er moves within this time after the word's ck312 edge
REACH = 6.0e-9
# The summing node's imbalance flips every word, so that er moves after each
# firing. The first word is positive, against er's parked low state.
SUM_CURRENT = 2.25e-3
SUM_STEP = 0.5e-3


class BenchError(Exception):
    pass


def clock(stop, phase=15e-12):
    """ck_p's open-circuit voltage: mid-level until its first rising edge,
    then 5 GHz."""
    amplitude = CLOCK_SWING / 2
    first = START + phase
    points = [(0.0, 0.0), (first - CLOCK_EDGE / 2, 0.0), (first + CLOCK_EDGE / 2, amplitude)]
    edge, level = first + UI, amplitude
    while edge < stop:
        points += [(edge - CLOCK_EDGE / 2, level), (edge + CLOCK_EDGE / 2, -level)]
        level = -level
        edge += UI
    return points


def pwl(name, node_p, node_n, points, scale=1.0, unit=""):
    text = " ".join(f"{t:.5e} {scale * v:.6g}{unit}" for t, v in points)
    return f"{name} {node_p} {node_n} pwl({text})"


def strobe_points(launches, vdd):
    """The logic's strobe: high for one ck312 period from each launch."""
    points = [(0.0, 0.0)]
    for launch in launches:
        points += [(launch, 0.0), (launch + CMOS_EDGE, vdd),
                   (launch + CK312, vdd), (launch + CK312 + CMOS_EDGE, 0.0)]
    return points


def sum_points(words, sign):
    """Current sunk from one side of the summing node: the imbalance flips at
    the start of every word."""
    points = [(0.0, SUM_CURRENT)]
    level = SUM_CURRENT
    for index, start in enumerate(words):
        new = SUM_CURRENT + sign * SUM_STEP * (1 if index % 2 == 0 else -1)
        points += [(start, level), (start + CMOS_EDGE, new)]
        level = new
    return points


def deck(env, stop, launches, words):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        "strobe_sweep bench: strobe into demux_cmos, arm into the error slicer, dividers from demux_cml",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref vbn vbm vcc vdd 0 bias",
        f"vrst rst_n 0 pwl(0 0 {START / 2:.3e} 0 {START / 2 + CMOS_EDGE:.3e} {{vdd}})",
        "",
        "* clock, ac-coupled and idle at its mean",
        pwl("vck_p", "cks_p", "0", clock(stop)),
        pwl("vck_n", "cks_n", "0", clock(stop), scale=-1.0),
        "rck_p cks_p cko_p 50",
        "rck_n cks_n cko_n 50",
        "cck_p cko_p cki_p 10n",
        "cck_n cko_n cki_n 10n",
        "xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf",
        "",
        "* summing node as the quad's 100 ohm loads and the summer's collectors",
        "rsum_p vcc sum_p 100",
        "rsum_n vcc sum_n 100",
        pwl("isum_p", "sum_p", "0", sum_points(words, -1)),
        pwl("isum_n", "sum_n", "0", sum_points(words, 1)),
        "",
        "* quad outputs held, as the quad's hold latches drive them",
        "vev_high level_high 0 {vcc}",
        "vev_low level_low 0 {vcc-0.2}",
        "rev_p level_high ev_p 800",
        "rev_n level_low ev_n 800",
        "rod_p level_low od_p 800",
        "rod_n level_high od_n 800",
        "",
        "* demultiplexers and level shifts",
        "xdemux ev_p ev_n od_p od_n ckx_p ckx_n",
        "+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n",
        "+ ck125_p ck125_n dv2_p dv2_n dv4_p dv4_n rst_n vbn vcc vdd 0 demux_cml",
    ]
    for k in range(8):
        lines.append(f"xc2mos_d{k} d{k}_p d{k}_n cd{k} vbn vcc vdd 0 c2mos")
    lines += [
        "xc2mos_ck ck125_p ck125_n cck125 vbn vcc vdd 0 c2mos",
        "xc2mos_er er_p er_n er vbn vcc vdd 0 c2mos",
        pwl("vstrobe", "strobe", "0", strobe_points(launches, vdd)),
        "xcmos cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cck125 rst_n strobe",
        "+ " + " ".join(f"q{k}" for k in range(32)) + " ck312 arm vcc vdd 0 demux_cmos",
        "",
        "* error slicer at position 0, its threshold and trim at code 0",
        "xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n arm 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        "xthr_er ei_p ei_n " + " ".join("0" for _ in range(17)) + " vbm vcc vdd 0 idac unit=10",
        "xtrim_er ei_p ei_n " + " ".join("0" for _ in range(17)) + " vbm vcc vdd 0 idac unit=1.4",
        "",
        "* wire loads as in the lane",
    ]
    for node in ["ckq_p", "ckq_n", "ckx_p", "ckx_n", "sum_p", "sum_n", "dv2_p", "dv2_n", "dv4_p", "dv4_n", "arm", "strobe"]:
        lines.append(f"xw_{node} {node} 0 cparasitic c=20f")
    for k in range(32):
        lines.append(f"xw_q{k} q{k} 0 cparasitic c=10f")
    end = stop + UI
    lines += [
        "",
        ".save v(ck312) v(arm) v(strobe) v(er_p) v(er_n) v(er)",
        "* The run goes one UI past the last window, so that its printed stop never",
        "* rounds below the window's end.",
        f".tran 1p {end:.4e} 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "write strobe.raw",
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
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", text, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return text


def main():
    try:
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError("missing environment: " + " ".join(missing))
        env = {name: os.environ[name] for name in needed}
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])

        # ck312's phase after reset, from a run without strobes
        (folder / "probe.sp").write_text(deck(env, PROBE, [], []).replace("strobe.raw", "probe.raw"))
        logs = [run_ngspice(folder, "probe")]
        probe = rawfile.read(folder / "probe.raw")
        rises = review.edges(rawfile.vector(probe, "time"), rawfile.vector(probe, "v(ck312)"), vdd / 2)
        if len(rises) < 1:
            raise BenchError("ck312 does not rise in the probe run")
        first = rises[-1]
        while first - CK312 > START:
            first -= CK312

        # one strobe a word, each at its own delay after the ck312 edge that launches it
        words = [first + 2 * k * CK312 for k in range(len(DELAYS))]
        launches = [word + NOMINAL + delay for word, delay in zip(words, DELAYS)]
        stop = words[-1] + REACH
        (folder / "strobe.sp").write_text(deck(env, stop, launches, words))
        logs.append(run_ngspice(folder, "strobe"))
        vectors = rawfile.read(folder / "strobe.raw")
        t = rawfile.vector(vectors, "time")
        if t[-1] < stop * 0.999:
            raise BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")

        er = rawfile.vector(vectors, "v(er_p)") - rawfile.vector(vectors, "v(er_n)")
        arm = rawfile.vector(vectors, "v(arm)")
        indices = review.fired_indices(t, er, words, REACH, 2 * UI)
        nominal = indices[DELAYS.index(0.0)]
        if nominal is None:
            raise BenchError("er does not move after the nominal strobe")
        changes = sum(1 for index in indices if index != nominal)
        runts = review.runts(t, arm, 0.0, vdd, CK312 / 8) + review.runts(t, er, -0.2, 0.2, CK312 / 8)
        arms = len(review.edges(t, arm, vdd / 2))
    except (BenchError, MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"strobe_sweep bench failed: {error}", file=sys.stderr)
        return 1
    print(f"index_changes = {changes}")
    print(f"runt_pulses = {runts}")
    print(f"arm_pulses = {arms}")
    print(f"strobes = {len(DELAYS)}")
    print(f"nominal_index = {nominal}")
    print(f"soa_reports = {sum(soa_reports(log) for log in logs)}")
    print(f"stepping_reports = {sum(stepping_reports(log) for log in logs)}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
