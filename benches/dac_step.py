#!/usr/bin/env python3
"""Bench dac_step: code steps across the 15 to 16 carry, the sign change and
0 to 1 on a summer tap and on an idac, with 0 and 200 ps of skew between the
two code lines that switch, and the glitch beyond the end values in LSB."""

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
from welsor.codes import LINES, dac_lines  # noqa: E402
from welsor.measure import MeasureError, soa_reports, stepping_reports  # noqa: E402

START = 1.0e-9
WINDOW = 2.5e-9
EDGE = 50e-12
SKEW = 200e-12
# the mean of this last part of a window is its end value
SETTLE = 0.3e-9
# (code, skew): a positive skew delays the later of the two switching lines
# (order s, m0, t1 to t15), a negative one the earlier; the step to 0 only
# brings the code to the second group and is not judged
STEPS = [
    (16, 0), (15, 0), (16, SKEW), (15, 0), (16, -SKEW), (15, 0),
    (0, None),
    (-1, 0), (0, 0), (-1, SKEW), (0, 0), (-1, -SKEW), (0, 0),
    (1, 0), (0, 0),
]
FIRST = 15
NAMES = ["s", "m0"] + [f"t{k}" for k in range(1, 16)]


class BenchError(Exception):
    pass


def code_waves(first, steps, vdd):
    """PWL points of every code line for the step sequence."""
    levels = [float(line) * vdd for line in dac_lines(first)]
    waves = [[(0.0, level)] for level in levels]
    for index, (target, skew) in enumerate(steps):
        moment = START + index * WINDOW
        new = [float(line) * vdd for line in dac_lines(target)]
        changed = [k for k in range(LINES) if new[k] != levels[k]]
        for order, line in enumerate(changed):
            delay = 0.0
            if skew and len(changed) == 2:
                late = 1 if skew > 0 else 0
                delay = abs(skew) if order == late else 0.0
            waves[line] += [(moment + delay, levels[line]), (moment + delay + EDGE, new[line])]
        levels = new
    return waves


def pwl_source(name, node, points):
    text = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"v{name} {node} 0 pwl({text})"


def common(env):
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref vbn vbm vcc vdd 0 bias",
        "",
        "* clocks held in track, divider states held",
        "vck_p cks_p 0 {vcc-0.7}",
        "vck_n cks_n 0 {vcc-0.9}",
        "rck_p cks_p ck_p 50",
        "rck_n cks_n ck_n 50",
        "vdv_p dv_high 0 {vcc}",
        "vdv_n dv_low 0 {vcc-0.2}",
        "rdv2_p dv_high dv2_p 50",
        "rdv2_n dv_low dv2_n 50",
        "rdv4_p dv_high dv4_p 50",
        "rdv4_n dv_low dv4_n 50",
        "xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad",
        "xerr sum_p sum_n ck_p ck_n dv2_p dv2_n dv4_p dv4_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        "xwsum_p sum_p 0 cparasitic c=20f",
        "xwsum_n sum_n 0 cparasitic c=20f",
        "",
    ]


def summer_deck(env, vdd, stop):
    lines = ["dac_step bench: h2 tap of the summer, h3 at zero, loaded by the quad and the error slicer"]
    lines += common(env)
    lines += [
        "* main input at the ctle's output common mode, 175 ohm a side",
        "vlin lin 0 {vcc-0.35}",
        "rlin_p lin lin_p 175",
        "rlin_n lin lin_n 175",
        "",
        "* tap data from tap_select's 206 ohm loads, h2 high",
        "vtap_high tap_high 0 {vcc}",
        "vtap_low tap_low 0 {vcc-0.2}",
        "rh2_p tap_high h2_p 206",
        "rh2_n tap_low h2_n 206",
        "rh3_p tap_high h3_p 206",
        "rh3_n tap_low h3_n 206",
        "",
        "* h2 code lines",
    ]
    for name, points in zip(NAMES, code_waves(FIRST, STEPS, vdd)):
        lines.append(pwl_source(f"h2{name}", f"h2{name}", points))
    lines += [
        "",
        "xsummer lin_p lin_n h2_p h2_n h3_p h3_n",
        "+ " + " ".join(f"h2{name}" for name in NAMES),
        "+ " + " ".join("0" for _ in NAMES),
        "+ vbm sum_p sum_n vbn vcc vdd 0 summer",
        "",
        ".save v(sum_p) v(sum_n)",
        f".tran 1p {stop:.4e} 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "write summer.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def idac_deck(env, vdd, stop, unit):
    zero = " ".join("0" for _ in NAMES)
    lines = [f"dac_step bench: h1 threshold idac on the quad's e1 pair among the lane's other idacs, unit {unit}"]
    lines += common(env)
    lines += [
        "* summer main pair at its quiescent current, zero input",
        "rsum_p sum_p 0 1k",
        "rsum_n sum_n 0 1k",
        "",
        "* threshold code lines",
    ]
    for name, points in zip(NAMES, code_waves(FIRST, STEPS, vdd)):
        lines.append(pwl_source(f"thr{name}", f"thr{name}", points))
    lines += [
        "",
        "xthr e1_p e1_n " + " ".join(f"thr{name}" for name in NAMES) + f" vbm vcc vdd 0 idac unit={unit}",
        "",
        "* the other idacs of the lane at code 0, so that every injection pair is loaded",
        "xtrim_e1 e1_p e1_n " + zero + " vbm vcc vdd 0 idac unit=1.4",
    ]
    for pair in ("e0", "o1", "o0"):
        lines.append(f"xthr_{pair} {pair}_p {pair}_n " + zero + f" vbm vcc vdd 0 idac unit={unit}")
        lines.append(f"xtrim_{pair} {pair}_p {pair}_n " + zero + " vbm vcc vdd 0 idac unit=1.4")
    lines += [
        "xthr_er ei_p ei_n " + zero + " vbm vcc vdd 0 idac unit=10",
        "xtrim_er ei_p ei_n " + zero + " vbm vcc vdd 0 idac unit=1.4",
        "",
        ".save v(e1_p) v(e1_n)",
        f".tran 1p {stop:.4e} 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "write idac.raw",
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


def judge(vectors, positive, negative, stop):
    """Worst glitch in LSB over the judged steps, and the LSB in volts."""
    t = rawfile.vector(vectors, "time")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    v = rawfile.vector(vectors, positive) - rawfile.vector(vectors, negative)
    windows = [(START + k * WINDOW, START + (k + 1) * WINDOW) for k in range(len(STEPS))]
    ends = {}
    judged = []
    for (target, skew), window in zip(STEPS, windows):
        ends[target] = review.mean_before(t, v, window[1], SETTLE)
        if skew is not None:
            judged.append(window)
    lsb = abs(ends[16] - ends[0]) / 16
    if lsb <= 0:
        raise BenchError("codes 0 and 16 give the same output")
    worst = max(review.glitch(t, v, start, stop_, SETTLE) for start, stop_ in judged)
    return worst / lsb, lsb


def main():
    try:
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError("missing environment: " + " ".join(missing))
        env = {name: os.environ[name] for name in needed}
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        stop = START + len(STEPS) * WINDOW

        (folder / "summer.sp").write_text(summer_deck(env, vdd, stop))
        summer_log = run_ngspice(folder, "summer")
        summer_lsb, summer_volts = judge(rawfile.read(folder / "summer.raw"), "v(sum_p)", "v(sum_n)", stop)

        (folder / "idac.sp").write_text(idac_deck(env, vdd, stop, 5))
        idac_log = run_ngspice(folder, "idac")
        idac_lsb, idac_volts = judge(rawfile.read(folder / "idac.raw"), "v(e1_p)", "v(e1_n)", stop)
    except (BenchError, MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"dac_step bench failed: {error}", file=sys.stderr)
        return 1
    print(f"summer_glitch_lsb = {summer_lsb:.4g}")
    print(f"summer_lsb_mv = {1e3 * summer_volts:.4g}")
    print(f"idac_glitch_lsb = {idac_lsb:.4g}")
    print(f"idac_lsb_mv = {1e3 * idac_volts:.4g}")
    print(f"soa_reports = {soa_reports(summer_log) + soa_reports(idac_log)}")
    print(f"stepping_reports = {stepping_reports(summer_log) + stepping_reports(idac_log)}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
