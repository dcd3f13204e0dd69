#!/usr/bin/env python3
"""Figures of the summer bench from the raw files that its deck wrote."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import summer_deck  # noqa: E402
from welsor import measure, rawfile  # noqa: E402


def differential(vectors, positive, negative):
    return rawfile.vector(vectors, f"v({positive})") - rawfile.vector(vectors, f"v({negative})")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"summer_post: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    try:
        transfer = rawfile.read(folder / "summer_dc.raw")
        mid = rawfile.read(folder / "summer_mid.raw")
        top = rawfile.read(folder / "summer_top.raw")
        drive = rawfile.vector(transfer, "v(drive)")
        compression = measure.compression_point(drive, differential(transfer, "sum_p", "sum_n"))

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

    print(f"compression_in_mv = {compression * 1e3:.1f}")
    print(f"ctle_largest_mv = {largest * 1e3:.1f}")
    print(f"compression_margin_mv = {(compression - largest) * 1e3:.1f}")
    for name, cursors in (("mid", cursors_mid), ("top", cursors_top)):
        for k, value in cursors.items():
            label = f"hm{-k}" if k < 0 else f"h{k}"
            print(f"{label}_{name}_mv = {value * 1e3:.2f}")
    analysis = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.MULTILINE)
    if not analysis:
        print("summer_post: the log holds no analysis time", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {float(analysis[-1]):.1f}")
    print(f"soa_reports = {measure.soa_reports(text)}")
    print(f"stepping_reports = {measure.stepping_reports(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
