#!/usr/bin/env python3
"""Short lane runs for cost and step studies: the lane bench's own deck cut to
a few bits, on the header and cells that a `signoff sim` run left in build/."""

import argparse
import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from welsor import measure  # noqa: E402
from welsor.prbs import prbs  # noqa: E402



def supplies(header):
    text = header.read_text()
    found = {name: re.search(rf"^\.param {name}=(\S+)$", text, re.MULTILINE) for name in ("vdd", "vcc")}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise SystemExit(f"lane_short: {header} sets no {' '.join(missing)}")
    return {name: match.group(1) for name, match in found.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="empty folder for the run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bits", type=int, default=150)
    parser.add_argument("--step", default="5p", help="step limit of the .tran line")
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True)
    args = parser.parse_args()
    if args.bits < lane.PERIOD:
        print(f"lane_short: the transmitter's start level needs at least {lane.PERIOD} bits", file=sys.stderr)
        return 1

    args.folder.mkdir(parents=True, exist_ok=True)
    levels = supplies(args.header)
    env = {"SIGNOFF_HEADER": str(args.header.resolve()), "SIGNOFF_NETLIST": str(args.cells.resolve()),
           "SIGNOFF_DIR": str(args.folder), "SIGNOFF_CORNER": args.corner,
           "SIGNOFF_VDD": levels["vdd"], "SIGNOFF_VCC": levels["vcc"]}
    codes = lane.load_codes(args.corner)
    bits = prbs(7, args.bits)
    stop = lane.START + args.bits * lane.UI
    text, _ = lane.deck(env, codes, bits, stop)

    # the bench's own step limit, or another for a convergence run
    text, count = re.subn(r"^(\.tran \S+ \S+ 0) \S+$", rf"\1 {args.step}", text, flags=re.MULTILINE)
    if count != 1:
        print("lane_short: no .tran line in the lane deck", file=sys.stderr)
        return 1
    (args.folder / "lane.sp").write_text(text)

    log = lane.run_ngspice(args.folder)
    points = re.search(r"^Transient timepoints = (\d+)$", log, re.MULTILINE)
    print(f"corner = {args.corner}")
    print(f"bits = {args.bits}")
    print(f"step = {args.step}")
    print(f"newton_iterations = {measure.transient_iterations(log)}")
    print(f"time_points = {points.group(1) if points else 'missing'}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"stepping_reports = {measure.stepping_reports(log)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
