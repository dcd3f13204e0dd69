#!/usr/bin/env python3
"""Figures of the summer bench from the raw files that its deck wrote."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import summer_deck  # noqa: E402
from welsor import measure, rawfile  # noqa: E402


def differential(vectors, positive, negative):
    return rawfile.vector(vectors, f"v({positive})") - rawfile.vector(vectors, f"v({negative})")


def transfer_section(text):
    """The log's transfer run, and the rest of it."""
    begin = re.search(r"^transfer begins$", text, re.MULTILINE)
    end = re.search(r"^transfer ends$", text, re.MULTILINE)
    if begin is None or end is None or end.start() < begin.end():
        raise measure.MeasureError("the log does not hold the transfer run")
    return text[begin.end():end.start()], text[:begin.end()] + text[end.start():]


def falling_transfer(t, drive, output, start, step=0.01):
    """The transfer over the drive's fall after `start`, in rising drive
    order on a grid of `step`."""
    fall = t >= start
    x, y = drive[fall][::-1], output[fall][::-1]
    if x.size < 5 or np.any(np.diff(x) < 0):
        raise measure.MeasureError("the drive does not fall after the ramp's top")
    keep = np.concatenate(([True], np.diff(x) > 0))
    x, y = x[keep], y[keep]
    grid = np.arange(np.ceil(x[0] / step), np.floor(x[-1] / step) + 1) * step
    if grid.size < 5:
        raise measure.MeasureError("the drive's fall is too short")
    return grid, np.interp(grid, x, y)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"summer_post: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    try:
        sweep, others = transfer_section(text)
        transfer = rawfile.read(folder / "summer_transfer.raw")
        drive, output = falling_transfer(
            rawfile.vector(transfer, "time"),
            rawfile.vector(transfer, "v(drive)"),
            differential(transfer, "sum_p", "sum_n"),
            summer_deck.RAMP_TOP,
        )
        compression = measure.compression_point(drive, output)
        mid = rawfile.read(folder / "summer_mid.raw")
        top = rawfile.read(folder / "summer_top.raw")

        launch, prbs_start, prbs_stop = summer_deck.times()
        t_top = rawfile.vector(top, "time")
        largest = measure.largest_between(t_top, differential(top, "lin_p", "lin_n"), prbs_start, prbs_stop)

        ui = summer_deck.UI
        t_mid = rawfile.vector(mid, "time")
        window = summer_deck.LONE_WINDOW
        cursors_mid = measure.lone_bit_cursors(t_mid, differential(mid, "sum_p", "sum_n"), launch, ui, window)
        cursors_top = measure.lone_bit_cursors(t_top, differential(top, "sum_p", "sum_n"), launch, ui, window)
    except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        print(f"summer_post: {error}", file=sys.stderr)
        return 1

    analysis = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.MULTILINE)
    if not analysis:
        print("summer_post: the log holds no analysis time", file=sys.stderr)
        return 1
    cpu_seconds = float(analysis[-1])
    print(f"cpu_seconds = {cpu_seconds:.1f}")
    print(f"compression_in_mv = {compression * 1e3:.1f}")
    print(f"ctle_largest_mv = {largest * 1e3:.1f}")
    print(f"compression_margin_mv = {(compression - largest) * 1e3:.1f}")
    for name, cursors in (("mid", cursors_mid), ("top", cursors_top)):
        for k, value in cursors.items():
            label = f"hm{-k}" if k < 0 else f"h{k}"
            print(f"{label}_{name}_mv = {value * 1e3:.2f}")
    print(f"transfer_soa_reports = {measure.soa_reports(sweep)}")
    print(f"soa_reports = {measure.soa_reports(others)}")
    print(f"stepping_reports = {measure.stepping_reports(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
