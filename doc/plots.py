#!/usr/bin/env python3
"""Plots of the datasheet.

Usage: plots.py [LANE_RAW]

Writes doc/channel_loss.png from the stripline model, and with a lane run's
lane.raw also doc/eye_tt.png, the summing node folded over two UI at the
slicers' sampling phase.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "channel"))

import lane  # noqa: E402
import stripline  # noqa: E402
from welsor import rawfile  # noqa: E402


def channel_loss(path):
    frequency = np.linspace(10e6, 20e9, 2000)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for target in (14, 18):
        length = stripline.length_for_loss(target)
        loss = stripline.loss_db(stripline.line_s21(frequency, length))
        axes.plot(frequency / 1e9, loss, label=f"{1e3 * length:.0f} mm ({target} dB at 5 GHz)")
    axes.axvline(5, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("stripline, 100 ohm differential, pads left out")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def eye(raw, path):
    vectors = rawfile.read(raw)
    t = rawfile.vector(vectors, "time")
    differential = rawfile.vector(vectors, "v(xlane.sum_p)") - rawfile.vector(vectors, "v(xlane.sum_n)")
    start = lane.START + lane.SETTLE_BITS * lane.UI
    stop = lane.START + lane.SENT_BITS * lane.UI
    grid = np.arange(start, stop, 1e-12)
    trace = np.interp(grid, t, differential)
    span = int(round(2 * lane.UI / 1e-12))
    count = len(trace) // span
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    offsets = np.arange(span) * 1e-12 / lane.UI
    for k in range(count):
        axes.plot(offsets, 1e3 * trace[k * span:(k + 1) * span], color="tab:blue", linewidth=0.2, alpha=0.3)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("v(sum_p) - v(sum_n) (mV)")
    axes.set_title("summing node at tt, h1 left in for the unrolled quad", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    channel_loss(ROOT / "doc" / "channel_loss.png")
    if len(sys.argv) > 1:
        eye(sys.argv[1], ROOT / "doc" / "eye_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
