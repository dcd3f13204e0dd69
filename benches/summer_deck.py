#!/usr/bin/env python3
"""Write benches/summer.sp, the summer bench's deck: the transmitter's
pattern as PWL points and the 14 dB channel inlined, because a deck may
include neither."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from welsor.prbs import prbs  # noqa: E402

UI = 100e-12
SWING = 0.8
EDGE = 50e-12
START = 1.0e-9
LEAD = 30
PULSE_BITS = 61
PERIOD = 127
PULSE_STOP = 8.0e-9
# The lone bit's response, channel delay included, lies within this time
# after its launch, and the PRBS reaches the summer only after it.
LONE_WINDOW = 2.5e-9
MID_CODE = 8
TOP_CODE = 15
DRIVE = 0.8
RAMP_START = 0.5e-9
RAMP_TOP = 4.5e-9
RAMP_STOP = 12.5e-9
OUTPUT = ROOT / "benches" / "summer.sp"
CHANNEL = ROOT / "benches" / "channel" / "stripline_14db.sp"


def pattern():
    """A lone one among zeros, then two periods of PRBS-7."""
    lone = [0] * PULSE_BITS
    lone[LEAD] = 1
    return lone + [int(bit) for bit in prbs(7, 2 * PERIOD)]


def transmitter(bits):
    """PWL points of tx_p's open-circuit voltage: the pattern's mean until
    START, then the bits with linear edges (20 to 80 % in 30 ps)."""
    amplitude = SWING / 2
    levels = [amplitude * (2 * bit - 1) for bit in bits]
    mean = mean_level(bits)
    points = [(0.0, mean), (START - EDGE, mean)]
    previous = mean
    for index, level in enumerate(levels):
        edge = START + index * UI
        if level != previous:
            points.append((edge - EDGE / 2, previous))
            points.append((edge + EDGE / 2, level))
        previous = level
    return points


def mean_level(bits):
    return sum(SWING / 2 * (2 * bit - 1) for bit in bits) / len(bits)


def ramp():
    """PWL points of the drive: up to DRIVE, then the measured fall to -DRIVE."""
    return [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_TOP, DRIVE), (RAMP_STOP, -DRIVE)]


def pwl(name, node, points, scale):
    lines = [f"{name} {node} 0 pwl("]
    row = []
    for t, v in points:
        row.append(f"{t:.4e} {scale * v:.4f}")
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines.append("+ )")
    return lines


def code_alters(code):
    return [f"alter vc{k} dc = " + ("$&high" if code >> k & 1 else "0") for k in range(4)]


def times():
    """Launch of the lone bit, and start and end of the second PRBS period."""
    prbs_start = START + (PULSE_BITS + PERIOD) * UI
    return START + LEAD * UI, prbs_start, prbs_start + PERIOD * UI


def deck():
    bits = pattern()
    points = transmitter(bits)
    stop = START + len(bits) * UI + 2.0e-9
    mean = mean_level(bits)
    channel = [line for line in CHANNEL.read_text().splitlines() if line.strip()]
    lines = [
        "summer bench: 1 dB compression of the summer and the ctle's largest output, h0 from a lone bit "
        "(written by python3 benches/summer_deck.py, do not edit)",
        ".option warn=1 maxwarns=100000",
        "",
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "xbias iref vbn vbm vcc vdd 0 bias",
        "",
        "* transmitter, 800 mVppd from 50 ohm a side, ac-coupled",
    ]
    lines += pwl("vtx_p", "src_p", points, 1.0)
    lines += pwl("vtx_n", "src_n", points, -1.0)
    lines += [
        "rtx_p src_p txo_p 50",
        "rtx_n src_n txo_n 50",
        "ctx_p txo_p tx_p 10n",
        "ctx_n txo_n tx_n 10n",
        "xchannel tx_p tx_n pad_p pad_n channel_14db",
        "",
        "* front end, short open, code lines set below",
        "vshort short 0 0",
        "vc0 c0 0 0",
        "vc1 c1 0 0",
        "vc2 c2 0 0",
        "vc3 c3 0 0",
        "xrx pad_p pad_n in_p in_n vcc vdd 0 rx_pad",
        "xctle in_p in_n lin_p lin_n short c0 c1 c2 c3 vbn vcc vdd 0 ctle",
        "xwl_p lin_p 0 cparasitic c=20f",
        "xwl_n lin_n 0 cparasitic c=20f",
        "",
        "* differential drive in series with the summer's inputs, zero but in the dc sweep",
        "vdrive drive 0 pwl(0 0 1 0)",
        "edrive_p sin_p lin_p drive 0 0.5",
        "edrive_n sin_n lin_n drive 0 -0.5",
        "",
        "* summer with its taps off, loaded by the quad and the error slicer",
        "vtap_p tap_high 0 {vcc}",
        "vtap_n tap_low 0 {vcc-0.2}",
        "rtap2_p tap_high h2_p 206",
        "rtap2_n tap_low h2_n 206",
        "rtap3_p tap_high h3_p 206",
        "rtap3_n tap_low h3_n 206",
        "xsummer sin_p sin_n h2_p h2_n h3_p h3_n",
        "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0",
        "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0",
        "+ vbm sum_p sum_n vbn vcc vdd 0 summer",
        "vck_p cks_p 0 {vcc-0.7}",
        "vck_n cks_n 0 {vcc-0.9}",
        "rck_p cks_p ck_p 50",
        "rck_n cks_n ck_n 50",
        "xquad sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n e1_p e1_n e0_p e0_n o1_p o1_n o0_p o0_n vbn vcc vdd 0 quad",
        "xerr sum_p sum_n ck_p ck_n ev_p ev_n od_p od_n 0 0 0 ei_p ei_n er_p er_n vbn vcc vdd 0 err_slicer",
        "",
        "* channel",
    ]
    lines += channel
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "",
        "",
        f"* lone bit at the mid code {MID_CODE}",
    ]
    lines += code_alters(MID_CODE)
    lines += [
        f"tran 2p {PULSE_STOP:.3e} 0 5p",
        "write summer_mid.raw v(sum_p) v(sum_n) v(lin_p) v(lin_n)",
        "",
        f"* lone bit and PRBS-7 at the top code {TOP_CODE}",
    ]
    lines += code_alters(TOP_CODE)
    lines += [
        f"tran 2p {stop:.3e} 0 5p",
        "write summer_top.raw v(sum_p) v(sum_n) v(lin_p) v(lin_n)",
        "",
        "* transfer at the top code, the transmitter held at its mean",
        "* A slow fall of the drive stands in for a dc sweep, whose first point would",
        "* start without the nodesets.",
        "echo transfer begins",
        f"alter @vtx_p[pwl] = [ 0 {mean:.4f} 1 {mean:.4f} ]",
        f"alter @vtx_n[pwl] = [ 0 {-mean:.4f} 1 {-mean:.4f} ]",
        "alter @vdrive[pwl] = [ " + " ".join(f"{t:.4e} {v:.3f}" for t, v in ramp()) + " ]",
        f"tran 10p {RAMP_STOP:.4e} 0 10p",
        "write summer_transfer.raw v(drive) v(sum_p) v(sum_n)",
        "echo transfer ends",
        "rusage totiter",
        "rusage time",
        ".endc",
        "",
        ".csparam high={vdd}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
