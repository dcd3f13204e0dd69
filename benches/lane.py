#!/usr/bin/env python3
"""Bench lane: the blocks characterised at the corner and the link model
trained on them, then PRBS-7 through transmitter, stripline, pads and the
whole transistor lane at the model's codes and clock phase, read at the CMOS
outputs, compared with the bits sent, and its eye set against the model's."""

import json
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
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import model  # noqa: E402
from welsor import characterise as ch  # noqa: E402
from welsor import measure, model_output, rawfile  # noqa: E402
from welsor.codes import dac_lines  # noqa: E402
from welsor.prbs import prbs  # noqa: E402

UI = 100e-12
BIT_RATE = 1 / UI
# The least that the specification allows: 1,100 bits simulated, of which
# 1,000 are compared after 100 settling bits. The lane costs about 3 CPU
# seconds a bit at tt, so every bit over that costs CI time.
SENT_BITS = 1100
# The lanes are the sign-off's longest benches, so their characterisation
# runs two decks at once (the timing chain beside the dc sweeps).
CHARACTERISATION_RUNS = 2
SETTLE_BITS = 100
PERIOD = 127
START = 1.0e-9
TAIL = 9.0e-9
SWING = 0.8
EDGE = 50e-12
HOLD = 1e-9
CLOCK_SWING = 0.4
# tanh(1.64 sin) crosses 20 to 80 % of its swing in 25 ps at 5 GHz
CLOCK_SHAPE = 1.64
CLOCK_GATE = 5e-12
BLOCKS = ["pad", "ctle", "summer", "quad", "taps", "err", "idac", "clk", "demux", "c2mos", "cmos", "bias"]
DACS = ["h2", "h3", "thr_e1", "thr_e0", "thr_o1", "thr_o0", "thr_er", "trim_e1", "trim_e0", "trim_o1", "trim_o0", "trim_er"]
DATA_SLICERS = ["e1", "e0", "o1", "o0"]


class BenchError(Exception):
    pass


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in needed}


def lane_netlist():
    return Path(os.environ.get("WELSOR_LANE", ROOT / "circuits" / "lane.sp"))


def transmitter(bits, start):
    """PWL points of one side's open-circuit voltage: the pattern's mean over
    its whole periods until `start`, then the bits with linear edges (20 to
    80 % in 30 ps)."""
    amplitude = SWING / 2
    levels = amplitude * (2.0 * bits - 1)
    mean = levels[:PERIOD * (len(levels) // PERIOD)].mean()
    points = [(0.0, mean), (start - EDGE, mean)]
    previous = mean
    for index, level in enumerate(levels):
        edge = start + index * UI
        if level != previous:
            points.append((edge - EDGE / 2, previous))
            points.append((edge + EDGE / 2, level))
        previous = level
    return points


def clock(first, sign=1.0):
    """B source of one side's open-circuit clock voltage: mid-level until the
    first rising edge of ck_p at `first`, then a 5 GHz wave with 25 ps edges
    (20 to 80 %)."""
    # tanh of a sine in place of a trapezoid: its corners set no time points.
    # Two gates, each switching in the middle of a flat half where it has
    # nothing to switch, let the wave in as a half step at `first`.
    wave = f"tanh({CLOCK_SHAPE}*sin(pi*(time-{first:.6e})/{UI:.1e}))/tanh({CLOCK_SHAPE})"
    low_gate = f"(1+tanh((time-{first - UI / 2:.6e})/{CLOCK_GATE:.1e}))/2"
    high_gate = f"(1+tanh((time-{first + UI / 2:.6e})/{CLOCK_GATE:.1e}))/2"
    amplitude = sign * CLOCK_SWING / 2
    return f"v = {amplitude:.4f}*(({wave}+1)/2*{low_gate}+({wave}-1)/2*{high_gate})"


def pwl(name, node_p, node_n, points, scale=1.0):
    text = " ".join(f"{t:.4e} {scale * v:.5f}" for t, v in points)
    return f"{name} {node_p} {node_n} pwl({text})"


def pwl_of_time(name, node_p, node_n, points, scale=1.0):
    """B source with the same PWL wave. A pwl source sets a breakpoint at
    every corner and ngspice then cuts its next step to a tenth, while the
    pwl function of a B source sets none."""
    # the pwl function carries its last segment on past its last point,
    # where a pwl source holds its last value
    points = list(points) + [(points[-1][0] + HOLD, points[-1][1])]
    text = ", ".join(f"{t:.4e}, {scale * v:.5f}" for t, v in points)
    return f"{name} {node_p} {node_n} v = pwl(time, {text})"


def deck(env, codes, phase, bits, stop, channel="14db"):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        "lane bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {lane_netlist()}",
        f".include {ROOT / 'benches' / 'channel' / ('stripline_' + channel + '.sp')}",
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies, one ammeter a block",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vhigh code_high 0 {vdd}",
    ]
    for block in BLOCKS:
        lines.append(f"vmc_{block} vcc vcc_{block} 0")
        lines.append(f"vmd_{block} vdd vdd_{block} 0")
    lines += [
        "iref vcc iref 100u",
        f"vrst rst_n 0 pwl(0 0 {START / 2:.3e} 0 {START / 2 + 50e-12:.3e} {{vdd}})",
        "",
        "* transmitter and channel",
        pwl_of_time("btx_p", "src_p", "0", transmitter(bits, START)),
        pwl_of_time("btx_n", "src_n", "0", transmitter(bits, START), scale=-1.0),
        "rtx_p src_p txo_p 50",
        "rtx_n src_n txo_n 50",
        "ctx_p txo_p tx_p 10n",
        "ctx_n txo_n tx_n 10n",
        f"xchannel tx_p tx_n pad_p pad_n channel_{channel}",
        "",
        "* clock",
        f"bck_p cks_p 0 {clock(START + phase)}",
        f"bck_n cks_n 0 {clock(START + phase, -1.0)}",
        "rck_p cks_p cko_p 50",
        "rck_n cks_n cko_n 50",
        "cck_p cko_p cki_p 10n",
        "cck_n cko_n cki_n 10n",
        "",
        "* lane",
    ]
    ports = ["pad_p pad_n cki_p cki_n iref rst_n 0"]
    ctle = int(codes["ctle"])
    ports.append(" ".join("code_high" if ctle >> k & 1 else "0" for k in range(4)))
    position = int(codes.get("position", 0))
    ports.append("0 " + " ".join("code_high" if position >> k & 1 else "0" for k in range(2)))
    for dac in DACS:
        value = int(codes.get(dac, 0))
        ports.append(" ".join("code_high" if line else "0" for line in dac_lines(value)))
    ports.append(" ".join(f"q{k}" for k in range(32)) + " ck312 er")
    ports.append(" ".join(f"vcc_{block}" for block in BLOCKS))
    ports.append(" ".join(f"vdd_{block}" for block in BLOCKS) + " 0")
    lines.append("xlane " + ports[0])
    lines += ["+ " + part for part in ports[1:]]
    lines.append("+ lane")
    saved = ["pad_p", "pad_n", "cki_p", "cki_n", "xlane.sum_p", "xlane.sum_n", "ck312"]
    saved += [f"q{k}" for k in range(32)]
    lines += [
        "",
        ".save " + " ".join(f"v({node})" for node in saved),
        ".save " + " ".join(f"i(vmc_{block}) i(vmd_{block})" for block in BLOCKS),
        f".tran 2p {stop:.4e} 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "rusage all",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd


def run_ngspice(folder):
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    command = ["ngspice", "-b", "lane.sp"]
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    with open(folder / "lane.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "lane.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", text, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed (exit {result.returncode}):\n{tail}")
    return text


def analyse(vectors, bits, instant, vdd, vcc, stop):
    t = rawfile.vector(vectors, "time")
    if t[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {t[-1]:.3e} s of {stop:.3e} s")
    figures = {}

    outputs = [rawfile.vector(vectors, f"v(q{k})") for k in range(32)]
    received, unknown = measure.read_words(t, rawfile.vector(vectors, "v(ck312)"), outputs, vdd)
    lag, errors, compared = measure.align(received, bits, skip=SETTLE_BITS, max_lag=256)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["bits_simulated"] = len(bits)
    figures["unknown_samples"] = unknown
    figures["latency_bits"] = lag

    compare_start = START + SETTLE_BITS * UI
    compare_stop = START + len(bits) * UI
    differential = rawfile.vector(vectors, "v(xlane.sum_p)") - rawfile.vector(vectors, "v(xlane.sum_n)")
    centres = START + instant + np.arange(len(bits)) * UI
    sample, _ = measure.sample_lag(t, differential, centres[centres < t[-1] - UI], bits, 8)
    figures["summer_lag_bits"] = sample

    # the eye drops its first bit, which only conditions the next, so the compared bits are all drawn
    drawn = slice(SETTLE_BITS - 1, len(bits))
    eyes, worse = measure.conditioned_eye(t, differential, centres[drawn], bits[drawn], UI)
    figures["eye_height_mv"] = 1e3 * worse[0]
    figures["eye_width_ui"] = worse[1]
    figures["eye_after_one_mv"] = 1e3 * eyes[1][0]
    figures["eye_after_zero_mv"] = 1e3 * eyes[0][0]

    # whole PRBS periods, so that the pattern's own mean drops out
    pad = rawfile.vector(vectors, "v(pad_p)") - rawfile.vector(vectors, "v(pad_n)")
    clock_in = rawfile.vector(vectors, "v(cki_p)") - rawfile.vector(vectors, "v(cki_n)")
    delay, _ = measure.sample_lag(t, pad, START + (np.arange(len(bits)) + 0.5) * UI, bits, 40)
    periods = (len(bits) - SETTLE_BITS) // PERIOD
    windows = {"settle": (0, PERIOD), "compare": (SETTLE_BITS, SETTLE_BITS + periods * PERIOD)}
    for window, (first, last) in windows.items():
        start, stop = START + (first + delay) * UI, START + (last + delay) * UI
        figures[f"pad_offset_{window}_mv"] = abs(1e3 * measure.mean_between(t, pad, start, stop))
        start, stop = START + first * UI, START + last * UI
        figures[f"clock_offset_{window}_mv"] = abs(1e3 * measure.mean_between(t, clock_in, start, stop))

    total = 0.0
    for block in BLOCKS:
        energy = measure.energy_per_bit(t, rawfile.vector(vectors, f"i(vmc_{block})"), vcc, compare_start, compare_stop, BIT_RATE)
        energy += measure.energy_per_bit(t, rawfile.vector(vectors, f"i(vmd_{block})"), vdd, compare_start, compare_stop, BIT_RATE)
        figures[f"energy_{block}_pj"] = energy
        total += energy
    figures["energy_pj_per_bit"] = total
    return figures


def train_model(folder, channel="14db"):
    """Characterisation at the corner and the link model trained on it:
    the characterisation's figures, the model's output and its codes."""
    characterisation = folder / "characterisation.json"
    # the model builds while the blocks are characterised
    build = model.start_build(folder)
    try:
        figures = characterise.main_characterise(channel, characterisation, most=CHARACTERISATION_RUNS)
    except BaseException:
        build.kill()
        build.wait()
        raise
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = model.run_model(folder, characterisation, "--lane", str(SENT_BITS), str(SETTLE_BITS), log="model_lane.log", build=build)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_seconds"] = usage.ru_utime + usage.ru_stime - started.ru_utime - started.ru_stime
    with open(characterisation) as handle:
        slicers = json.load(handle)["slicers"]
    instant = float(np.mean([slicers[name]["instant_s"] for name in DATA_SLICERS]))
    return figures, text, instant


def model_figures(text):
    """Eye and training figures of the model's lane mode, which trains until its codes have settled."""
    found = model_output.figures(text, ["eye_height_mv", "eye_width_ui", "settle_ui", "trained_ui"])
    if not 0 <= found["settle_ui"] <= found["trained_ui"]:
        raise model_output.ModelOutputError(f"the model settled at {found['settle_ui']:g} UI of {found['trained_ui']:g} UI trained")
    return found


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        found, text, instant = train_model(folder)
        codes = model_output.codes(text)
        eye = model_figures(text)
        phase = 1e-12 * found["phase_ps"]

        figures = {}
        for name in ("reference_code", "pulse_peak_ps", "clock_source_delay_ps", "phase_ps"):
            figures[name] = found[name]
        figures["eye_instant_ps"] = 1e12 * instant
        figures.update({f"code_{name}": value for name, value in codes.items()})
        figures["model_settle_ui"] = eye["settle_ui"]
        figures["model_trained_ui"] = eye["trained_ui"]
        figures["model_eye_height_mv"] = eye["eye_height_mv"]
        figures["model_eye_width_ui"] = eye["eye_width_ui"]

        bits = prbs(7, SENT_BITS)
        stop = START + SENT_BITS * UI + TAIL
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        deck_text, vdd = deck(env, codes, phase, bits, stop)
        (folder / "lane.sp").write_text(deck_text)
        log = run_ngspice(folder)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        vectors = rawfile.read(folder / "lane.raw")
        figures.update(analyse(vectors, bits, instant, vdd, float(env["SIGNOFF_VCC"]), stop))
        figures["eye_height_error_pct"] = measure.eye_height_error_pct(figures["model_eye_height_mv"], figures["eye_height_mv"])
        figures["soa_reports"] = measure.soa_reports(log)
        figures["stepping_reports"] = measure.stepping_reports(log)
        figures["characterisation_soa_reports"] = found["soa_reports"]
        figures["characterisation_stepping_reports"] = found["stepping_reports"]
        figures["characterisation_cpu_seconds"] = found["characterisation_cpu_seconds"]
        figures["model_cpu_seconds"] = found["model_cpu_seconds"]
        figures["transient_cpu_seconds"] = usage.ru_utime + usage.ru_stime - started.ru_utime - started.ru_stime
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
        figures["newton_iterations"] = measure.transient_iterations(log)
    except (BenchError, characterise.BenchError, model.BenchError, ch.CharacteriseError, measure.MeasureError,
            model_output.ModelOutputError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
