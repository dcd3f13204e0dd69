#!/usr/bin/env python3
"""Bench timing_sweep: the 50 % capture instant of each quad slicer and of
the error slicer, found by moving data edges across their clock edges in
three narrowing rounds."""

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
from welsor.codes import dac_lines  # noqa: E402
from welsor.measure import MeasureError, soa_reports, stepping_reports  # noqa: E402

UI = 100e-12
START = 0.5e-9
PHASE = 15e-12
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12 / 0.6
DATA_EDGE = 50e-12
DATA_SWING = 0.1
# transitions that no slicer is meant to catch late come this far before an instant
EARLY = 50e-12
# the header's +1 part holds at least one firing of the error slicer after its start
HEADER = 24
EVEN_START = 32
# a group is four even instants, one firing of the error slicer
GROUPS = 6
FIRST_DELAYS = np.linspace(-36e-12, 24e-12, GROUPS)
ROUNDS = 3
SLICERS = ["e1", "e0", "o1", "o0", "er"]
DV_DELAY = 80e-12


class BenchError(Exception):
    pass


def instant(n):
    """Source clock edge of instant n: even n on ck_p's rising edges."""
    return START + PHASE + n * UI


def clock(stop):
    amplitude = CLOCK_SWING / 2
    first = instant(0)
    points = [(0.0, 0.0), (first - CLOCK_EDGE / 2, 0.0), (first + CLOCK_EDGE / 2, amplitude)]
    edge, level = first + UI, amplitude
    while edge < stop:
        points += [(edge - CLOCK_EDGE / 2, level), (edge + CLOCK_EDGE / 2, -level)]
        level = -level
        edge += UI
    return points


def divider(stop, every):
    """A CML divider output as the demultiplexer gives it: high at the start,
    toggling DV_DELAY after every `every`-th rising clock edge."""
    points = [(0.0, 1.0)]
    level, k = 1.0, 1
    while instant(2 * every * k) < stop:
        moment = instant(2 * every * k) + DV_DELAY
        points += [(moment - 10e-12, level), (moment + 10e-12, -level)]
        level = -level
        k += 1
    return points


def pattern(delays):
    """Bits (+1 or -1) at every instant and the time of each transition.

    A header of +1 then -1 gives each output's polarity and latency. Even
    probes follow, a group of four even instants a delay, then odd probes,
    a pair of odd instants a delay. A probe's transition is its delay after
    its instant, and the header's step comes EARLY before its instant.
    """
    bits = [1] * HEADER + [-1] * (EVEN_START - HEADER)
    moments = {HEADER: instant(HEADER) - EARLY}
    probes = []
    n = EVEN_START
    for delay in delays:
        for _ in range(4):
            new = -bits[-1]
            bits += [new, new]
            moments[n] = instant(n) + delay
            probes.append((n, delay))
            n += 2
    for delay in delays:
        for _ in range(2):
            bits += [bits[-1], -bits[-1]]
            moments[n + 1] = instant(n + 1) + delay
            probes.append((n + 1, delay))
            n += 2
    bits += [bits[-1]] * 4
    return bits, moments, probes


def data_points(bits, moments):
    points = [(0.0, float(bits[0]))]
    for n in sorted(moments):
        t = moments[n]
        points += [(t - DATA_EDGE / 2, float(bits[n - 1])), (t + DATA_EDGE / 2, float(bits[n]))]
    return points


def pwl(name, node_p, node_n, points, scale=1.0, offset="0"):
    text = " ".join(f"{t:.5e} {{{offset}+{scale * v:.6g}}}" for t, v in points)
    return f"{name} {node_p} {node_n} pwl({text})"


def deck(env, stop, bits, moments, name):
    zero = " ".join("0" for _ in range(17))
    lines = [
        "timing_sweep bench: clock buffer, summer, quad and error slicer, data edges swept across the clock edges",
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
        "* clock, ac-coupled and idle at its mean",
        pwl("vck_p", "cks_p", "0", clock(stop)),
        pwl("vck_n", "cks_n", "0", clock(stop), scale=-1.0),
        "rck_p cks_p cko_p 50",
        "rck_n cks_n cko_n 50",
        "cck_p cko_p cki_p 10n",
        "cck_n cko_n cki_n 10n",
        "xclk cki_p cki_n ckq_p ckq_n ckx_p ckx_n vbn vcc vdd 0 clk_buf",
        "",
        "* data at the ctle's output common mode, 175 ohm a side",
        pwl("vlin_p", "lins_p", "0", data_points(bits, moments), scale=DATA_SWING, offset="vcc-0.35"),
        pwl("vlin_n", "lins_n", "0", data_points(bits, moments), scale=-DATA_SWING, offset="vcc-0.35"),
        "rlin_p lins_p lin_p 175",
        "rlin_n lins_n lin_n 175",
        "",
        "* summer with its taps at zero",
        "vtap_high tap_high 0 {vcc}",
        "vtap_low tap_low 0 {vcc-0.2}",
        "rh2_p tap_high h2_p 206",
        "rh2_n tap_low h2_n 206",
        "rh3_p tap_high h3_p 206",
        "rh3_n tap_low h3_n 206",
        f"xsummer lin_p lin_n h2_p h2_n h3_p h3_n {zero} {zero} vbm sum_p sum_n vbn vcc vdd 0 summer",
        "",
        "* quad and its idacs",
        "xquad sum_p sum_n ckq_p ckq_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad",
    ]
    # Threshold +5 (50 uA) against trim -18 (50.4 uA) leaves each slicer within
    # a fraction of a millivolt of zero. With all eight at code 0 the
    # operating point opened with the NaN line and needed gmin stepping.
    threshold = " ".join("vdd" if line else "0" for line in dac_lines(5))
    trim = " ".join("vdd" if line else "0" for line in dac_lines(-18))
    for pair in ("e1", "e0", "o1", "o0"):
        lines.append(f"xthr_{pair} {pair}_p {pair}_n {threshold} vbm vcc vdd 0 idac unit=5")
        lines.append(f"xtrim_{pair} {pair}_p {pair}_n {trim} vbm vcc vdd 0 idac unit=1.4")
    lines += [
        "",
        "* error slicer armed at position 0, dividers as the demultiplexer drives them",
        pwl("vdv2_p", "dv2s_p", "0", divider(stop, 1), scale=0.1, offset="vcc-0.1"),
        pwl("vdv2_n", "dv2s_n", "0", divider(stop, 1), scale=-0.1, offset="vcc-0.1"),
        pwl("vdv4_p", "dv4s_p", "0", divider(stop, 2), scale=0.1, offset="vcc-0.1"),
        pwl("vdv4_n", "dv4s_n", "0", divider(stop, 2), scale=-0.1, offset="vcc-0.1"),
        "rdv2_p dv2s_p dv2_p 800",
        "rdv2_n dv2s_n dv2_n 800",
        "rdv4_p dv4s_p dv4_p 800",
        "rdv4_n dv4s_n dv4_n 800",
        "varm arm 0 {vdd}",
        "xerr sum_p sum_n ckq_p ckq_n dv2_p dv2_n dv4_p dv4_n arm 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        f"xthr_er ei_p ei_n {zero} vbm vcc vdd 0 idac unit=10",
        f"xtrim_er ei_p ei_n {zero} vbm vcc vdd 0 idac unit=1.4",
        "",
        "* wire loads as in the lane",
    ]
    for node in ["ckq_p", "ckq_n", "ckx_p", "ckx_n", "sum_p", "sum_n", "lin_p", "lin_n", "ev_p", "ev_n", "od_p", "od_n"]:
        lines.append(f"xw_{node} {node} 0 cparasitic c=20f")
    lines += [
        "",
        ".save v(ev_p) v(ev_n) v(od_p) v(od_n) v(er_p) v(er_n) v(sum_p) v(sum_n)",
        f".tran 1p {stop:.4e} 0 2p",
        ".control",
        "set num_threads=1",
        "run",
        f"write {name}.raw",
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


def decisions(vectors, bits, probes):
    """(slicer, source delay, delay, early) for every probe, read from ev, od
    and er, where the delay is that of the data's zero crossing at the
    summing node.

    Each output's polarity and latency come from the header's step at
    instant HEADER, and every reading is taken 100 ps after the output's own
    crossing time, midway between its possible changes."""
    t = rawfile.vector(vectors, "time")
    outputs = {name: rawfile.vector(vectors, f"v({name}_p)") - rawfile.vector(vectors, f"v({name}_n)")
               for name in ("ev", "od", "er")}
    step = instant(HEADER) - EARLY
    latency = {}
    polarity = {}
    for name, first in (("ev", HEADER), ("od", HEADER + 1), ("er", HEADER)):
        v = outputs[name]
        after = np.concatenate([review.edges(t, v, 0.0, True), review.edges(t, v, 0.0, False)])
        after = np.sort(after[after > step])
        if len(after) == 0:
            raise BenchError(f"{name} does not follow the header's step")
        polarity[name] = 1 if np.interp(step, t, v) > 0 else -1
        if name == "er":
            # the firing is the last even instant at least 30 ps before er moves
            fired = HEADER + 2 * int((after[0] - 30e-12 - instant(HEADER)) // (2 * UI))
            latency[name] = (after[0] - instant(fired), fired)
        else:
            latency[name] = (after[0] - instant(first), first)

    # each probe's delay is taken where the slicers see it, at the summing node
    summing = rawfile.vector(vectors, "v(sum_p)") - rawfile.vector(vectors, "v(sum_n)")
    passes = np.sort(np.concatenate([review.edges(t, summing, 0.0, True), review.edges(t, summing, 0.0, False)]))

    found = []
    fired = latency["er"][1]
    for n, source_delay in probes:
        near = passes[np.abs(passes - instant(n) - source_delay - 20e-12) < 60e-12]
        if len(near) != 1:
            raise BenchError(f"the summing node crosses zero {len(near)} times near instant {n}")
        delay = near[0] - instant(n)
        output = "ev" if n % 2 == 0 else "od"
        slicer = output[0] + ("1" if bits[n - 1] > 0 else "0")
        readings = [(slicer, output)]
        if n % 2 == 0 and (n - fired) % 8 == 0:
            readings.append(("er", "er"))
        for slicer, output in readings:
            moment = instant(n) + latency[output][0] + 100e-12
            if moment > t[-1]:
                raise BenchError(f"{output} is read after the end of the run")
            level = np.interp(moment, t, outputs[output]) * polarity[output]
            found.append((slicer, source_delay, delay, (level > 0) == (bits[n] > 0)))
    return found


def main():
    try:
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError("missing environment: " + " ".join(missing))
        env = {name: os.environ[name] for name in needed}
        folder = Path(env["SIGNOFF_DIR"])

        logs = []
        sources = {slicer: [] for slicer in SLICERS}
        results = {slicer: [] for slicer in SLICERS}
        delays = FIRST_DELAYS
        for round_number in range(ROUNDS):
            bits, moments, probes = pattern(delays)
            stop = instant(len(bits)) + 0.5e-9
            name = f"round{round_number + 1}"
            (folder / f"{name}.sp").write_text(deck(env, stop, bits, moments, name))
            logs.append(run_ngspice(folder, name))
            vectors = rawfile.read(folder / f"{name}.raw")
            for slicer, source_delay, delay, early in decisions(vectors, bits, probes):
                sources[slicer].append((source_delay, early))
                results[slicer].append((delay, early))
            brackets = [review.capture_bracket(*zip(*sources[slicer])) for slicer in SLICERS]
            low = min(bracket[0] for bracket in brackets)
            high = max(bracket[1] for bracket in brackets)
            delays = np.linspace(low, high, GROUPS + 2)[1:-1]

        instants = {slicer: review.capture_instant(*zip(*results[slicer])) for slicer in SLICERS}
    except (BenchError, MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"timing_sweep bench failed: {error}", file=sys.stderr)
        return 1
    for slicer in SLICERS:
        print(f"capture_{slicer}_ps = {1e12 * instants[slicer]:.3f}")
    print(f"spread_ps = {1e12 * (max(instants.values()) - min(instants.values())):.3f}")
    print(f"soa_reports = {sum(soa_reports(log) for log in logs)}")
    print(f"stepping_reports = {sum(stepping_reports(log) for log in logs)}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
