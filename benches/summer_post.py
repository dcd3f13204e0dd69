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
    """The log's transfer steps, and the rest of it."""
    begin = re.search(r"^transfer begins$", text, re.MULTILINE)
    end = re.search(r"^transfer ends$", text, re.MULTILINE)
    if begin is None or end is None or end.start() < begin.end():
        raise measure.MeasureError("the log does not hold the transfer steps")
    return text[begin.end():end.start()], text[:begin.end()] + text[end.start():]


def transfer_points(section):
    """Drive and output of every 'transfer DRIVE OUTPUT' line, sorted by drive."""
    points = {}
    for line in section.splitlines():
        if not line.startswith("transfer"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise measure.MeasureError(f"garbled transfer line: {line}")
        try:
            drive, output = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise measure.MeasureError(f"garbled transfer line: {line}") from error
        if not (np.isfinite(drive) and np.isfinite(output)):
            raise measure.MeasureError(f"garbled transfer line: {line}")
        points[drive] = output
    if len(points) < 5:
        raise measure.MeasureError("too few transfer points")
    drive = np.array(sorted(points))
    return drive, np.array([points[value] for value in drive])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"summer_post: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    try:
        sweep, others = transfer_section(text)
        drive, output = transfer_points(sweep)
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
