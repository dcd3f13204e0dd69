#!/usr/bin/env python3
"""Bench logic: the training logic's reset test in Icarus, run in the
bench's own folder."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["welsor_pkg", "sequencer", "offset_cal", "align", "lms", "prbs_check", "welsor_logic"]


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


class BenchError(Exception):
    pass


def unknown_count(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts of unknown outputs")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "logic" / "rtl" / f"{name}.sv") for name in RTL]
    sources.append(str(ROOT / "logic" / "tests" / "reset_test.sv"))

    status, text = run(["iverilog", "-g2012", "-o", "reset_test.vvp"] + sources, folder)
    if status != 0:
        print(f"logic bench failed: iverilog exit {status}\n{text}", file=sys.stderr)
        return 1
    status, text = run(["vvp", "-n", "reset_test.vvp"], folder)
    (folder / "reset_test.log").write_text(text)
    try:
        count = unknown_count(text)
    except BenchError as error:
        print(f"logic bench failed: {error} (exit {status})\n{text[-2000:]}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0 if status == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
