#!/usr/bin/env python3
"""Compare two short lane runs of the same deck at two step limits: the CMOS
output edges and the summing node."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from welsor import measure, rawfile  # noqa: E402


def edges(t, v, level, after):
    both = np.concatenate([measure.crossings(t, v, level, True), measure.crossings(t, v, level, False)])
    return np.sort(both[both > after])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("coarse", type=Path, help="lane.raw at the bench's step")
    parser.add_argument("fine", type=Path, help="lane.raw at a smaller step")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--phase-ps", type=float, required=True)
    args = parser.parse_args()
    runs = [rawfile.read(path) for path in (args.coarse, args.fine)]
    times = [rawfile.vector(run, "time") for run in runs]
    stop = min(t[-1] for t in times)

    # every crossing of q0 to q31 and ck312 after the reset
    shifts = []
    for name in [f"q{k}" for k in range(32)] + ["ck312"]:
        found = [edges(t, rawfile.vector(run, f"v({name})"), args.vdd / 2, lane.START) for t, run in zip(times, runs)]
        found = [e[e < stop - 0.2e-9] for e in found]
        if len(found[0]) != len(found[1]):
            print(f"{name}: {len(found[0])} edges against {len(found[1])}")
            return 1
        shifts.append(found[0] - found[1])
    shifts = np.concatenate(shifts)
    if not len(shifts):
        print("no output edges to compare")
        return 1
    print(f"output_edges = {len(shifts)}")
    print(f"edge_shift_max_ps = {1e12 * np.max(np.abs(shifts)):.3f}")
    print(f"edge_shift_mean_ps = {1e12 * np.mean(shifts):.3f}")
    print(f"edge_shift_rms_ps = {1e12 * np.sqrt(np.mean(shifts ** 2)):.3f}")

    # summing node at the data instants and over the whole run
    summing = [rawfile.vector(run, "v(xlane.sum_p)") - rawfile.vector(run, "v(xlane.sum_n)") for run in runs]
    instants = lane.START + args.phase_ps * 1e-12 + np.arange(0, stop - lane.START - 0.2e-9, lane.UI)
    sampled = [np.interp(instants, t, v) for t, v in zip(times, summing)]
    print(f"summing_instants = {len(instants)}")
    print(f"summing_difference_max_mv = {1e3 * np.max(np.abs(sampled[0] - sampled[1])):.3f}")
    print(f"summing_difference_rms_mv = {1e3 * np.sqrt(np.mean((sampled[0] - sampled[1]) ** 2)):.3f}")
    print(f"summing_swing_rms_mv = {1e3 * np.sqrt(np.mean(sampled[1] ** 2)):.3f}")
    grid = np.arange(lane.START, stop, 0.5e-12)
    whole = [np.interp(grid, t, v) for t, v in zip(times, summing)]
    print(f"summing_waveform_difference_max_mv = {1e3 * np.max(np.abs(whole[0] - whole[1])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
