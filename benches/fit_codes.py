#!/usr/bin/env python3
"""Fit the lane's tap codes and clock phase from a lane run's summing node.

Usage: fit_codes.py RAW CODES CORNER

RAW is lane.raw of a lane run at CORNER made with the codes in CODES. The
summing node is sampled at the instants of the run's clock phase, shifted by
the slicers' clock delay, and its cursors are fitted by least squares. The
phase is moved to the instant of the largest main cursor, the h1 thresholds
are set to plus and minus the fitted h1, the trims to the fitted offset,
and h2 and h3 to their cursors plus the part that the run's own taps had
already removed. Trims and h1 share one code for all four data slicers. The result is printed
as a TOML table for benches/lane_codes.toml.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from welsor import measure, rawfile  # noqa: E402
from welsor.prbs import prbs  # noqa: E402

# mV at the summing node for one code step at tt, from the block benches
TAP_STEP_MV = 2.0
INJECTION_MV_PER_UA = 0.547
IDAC_LSB_UA = 2.0
# clock source edge to the slicers' decision instant, clk_buf and gate
CLOCK_DELAY_PS = 30
SEARCH_PS = range(-40, 61, 5)


def fit(raw, codes, corner):
    bits = prbs(7, lane.SENT_BITS)
    vectors = rawfile.read(raw)
    t = rawfile.vector(vectors, "time")
    differential = rawfile.vector(vectors, "v(xlane.sum_p)") - rawfile.vector(vectors, "v(xlane.sum_n)")
    first = lane.START + lane.SETTLE_BITS * lane.UI
    base = lane.START + codes["phase_ps"] * 1e-12 + CLOCK_DELAY_PS * 1e-12
    best = None
    for shift in SEARCH_PS:
        instants = base + shift * 1e-12 + np.arange(lane.SENT_BITS + 100) * lane.UI
        instants = instants[(instants > first) & (instants < t[-1] - lane.UI)]
        lag, _ = measure.sample_lag(t, differential, instants, bits, 200)
        offset, weights = measure.cursors(t, differential, instants, bits, lag, pre=1, post=5)
        if best is None or weights[0] > best[2][0]:
            best = (shift, offset, weights)
    shift, offset, weights = best

    step_h1 = INJECTION_MV_PER_UA * IDAC_LSB_UA * codes.get("unit_h1", 1)
    step_trim = INJECTION_MV_PER_UA * IDAC_LSB_UA * codes.get("unit_trim", 1)
    h1 = round(1e3 * weights[1] / step_h1)
    trim = round(1e3 * offset / step_trim) + int(codes.get("trim_e1", 0))
    h2 = round(1e3 * weights[2] / TAP_STEP_MV) + int(codes.get("h2", 0))
    h3 = round(1e3 * weights[3] / TAP_STEP_MV) + int(codes.get("h3", 0))
    table = dict(codes)
    table.update({
        "phase_ps": codes["phase_ps"] + shift,
        "h2": max(-31, min(31, h2)),
        "h3": max(-31, min(31, h3)),
        "thr_e1": max(-31, min(31, h1)),
        "thr_e0": max(-31, min(31, -h1)),
        "thr_o1": max(-31, min(31, h1)),
        "thr_o0": max(-31, min(31, -h1)),
    })
    for slicer in ("e1", "e0", "o1", "o0"):
        table[f"trim_{slicer}"] = max(-31, min(31, trim))
    cursors = ", ".join(f"h{j} {1e3 * w:.1f}" for j, w in weights.items())
    return table, f"offset {1e3 * offset:.1f} mV, cursors in mV: {cursors}"


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    raw, codes_path, corner = sys.argv[1:]
    try:
        codes = lane.load_codes(corner, codes_path)
        table, summary = fit(raw, codes, corner)
    except (lane.BenchError, measure.MeasureError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"fit_codes: {error}", file=sys.stderr)
        return 1
    print(f"# {summary}")
    print(f"[{corner}]")
    for key, value in table.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
