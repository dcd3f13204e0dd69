#!/usr/bin/env python3
"""Bench logic: the training logic's reset test in Icarus, then its
closed-loop bench, Verilated and run around the link model, both in the
bench's own folder."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["welsor_pkg", "sequencer", "offset_cal", "align", "lms", "prbs_check", "welsor_logic"]
CHARACTERISATION = ROOT / "tests" / "cases" / "model_synthetic.json"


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


def closed_loop_figures(text):
    """Cases and failed checks of the closed-loop bench, which must agree with its case lines."""
    figures = {}
    for name in ("cases", "failures"):
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the closed-loop bench printed {len(found)} '{name}' lines")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"the closed-loop bench printed '{name} = {found[0]}'")
        figures[name] = int(found[0])
    starts = re.findall(r"^case .*$", text, re.MULTILINE)
    lines = re.findall(r"^case \S+: (\d+) of (\d+) checks missed", text, re.MULTILINE)
    if len(starts) != len(lines):
        raise BenchError(f"{len(starts) - len(lines)} case lines of the closed-loop bench could not be read")
    if figures["cases"] == 0 or len(lines) != figures["cases"]:
        raise BenchError(f"the closed-loop bench reports {figures['cases']} cases but printed {len(lines)} case lines")
    missed = sum(int(line[0]) for line in lines)
    if missed != figures["failures"]:
        raise BenchError(f"the closed-loop bench reports {figures['failures']} failures but its case lines miss {missed}")
    return figures


def reset_test(folder):
    sources = [str(ROOT / "logic" / "rtl" / f"{name}.sv") for name in RTL]
    sources.append(str(ROOT / "logic" / "tests" / "reset_test.sv"))
    status, text = run(["iverilog", "-g2012", "-o", "reset_test.vvp"] + sources, folder)
    if status != 0:
        raise BenchError(f"iverilog exit {status}\n{text}")
    status, text = run(["vvp", "-n", "reset_test.vvp"], folder)
    (folder / "reset_test.log").write_text(text)
    try:
        count = unknown_count(text)
    except BenchError as error:
        raise BenchError(f"{error} (exit {status})\n{text[-2000:]}") from None
    return count, status


def closed_loop(folder):
    build = folder / "closed_loop_build"
    status, text = run(["make", "-j1", "-C", str(ROOT / "logic" / "bench"), f"BUILD={build}"], folder)
    (folder / "closed_loop_build.log").write_text(text)
    if status != 0:
        raise BenchError(f"the closed-loop bench did not build (make exit {status})\n{text[-3000:]}")
    status, text = run([str(build / "closed_loop"), str(CHARACTERISATION)], folder)
    (folder / "closed_loop.log").write_text(text)
    if status != 0:
        raise BenchError(f"the closed-loop bench exited {status}\n{text[-3000:]}")
    figures = closed_loop_figures(text)
    # the bench's own figure lines are replaced by the ones checked here
    report = [line for line in text.splitlines() if not re.match(r"^\S+ = ", line)]
    return figures, report


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        count, status = reset_test(folder)
        print(f"unknown_outputs = {count}")
        sys.stdout.flush()
        if status != 0:
            raise BenchError(f"the reset test exited {status}")
        figures, report = closed_loop(folder)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"cases = {figures['cases']}")
    print(f"failures = {figures['failures']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
