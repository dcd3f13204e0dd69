#!/usr/bin/env python3
"""Benches model and model_18db: the blocks characterised at the corner,
then the link model with the Verilated logic trained from reset and
PRBS-31 counted by the logic's checker.

usage: model.py CHANNEL    (14db or 18db)
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from welsor import characterise as ch  # noqa: E402
from welsor import model_output, rawfile  # noqa: E402

SEED = 1
NEEDED = ["settle_ui", "ber_log10", "snr_db", "bit_errors", "bits_checked", "ui_per_cpu_second", "model_cpu_seconds"]


class BenchError(Exception):
    pass


def start_build(folder):
    """The model bench's build in the background, logged to model_build.log."""
    log = open(folder / "model_build.log", "w")
    try:
        return subprocess.Popen(["make", "-s", "-C", str(ROOT / "model" / "bench"), f"BUILD={folder / 'model_build'}"],
                                stdout=log, stderr=subprocess.STDOUT)
    finally:
        log.close()


def finish_build(folder, process):
    if process.wait() != 0:
        text = (folder / "model_build.log").read_text(errors="replace")
        raise BenchError(f"the model bench did not build (make exit {process.returncode})\n{text[-2000:]}")


def run_model(folder, characterisation, *arguments, log="model.log", build=None):
    """Runs the model bench on a characterisation, after the build that
    start_build began, or after a build of its own."""
    finish_build(folder, build if build is not None else start_build(folder))
    result = subprocess.run([str(folder / "model_build" / "model_bench"), str(characterisation), str(SEED), *arguments],
                            capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model exited {result.returncode}\n{result.stderr[-2000:]}")
    return result.stdout


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("14db", "18db"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not folder.is_dir():
            raise BenchError("SIGNOFF_DIR is not a folder")
        characterisation = folder / "characterisation.json"
        figures = characterise.main_characterise(sys.argv[1], characterisation)
        characterise.print_figures(figures)
        sys.stdout.flush()
        text = run_model(folder, characterisation)
        model_output.figures(text, NEEDED)
    except (BenchError, characterise.BenchError, ch.CharacteriseError, model_output.ModelOutputError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(line for line in text.splitlines() if line.strip()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
