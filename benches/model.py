#!/usr/bin/env python3
"""Benches model and model_18db: the blocks characterised at the corner,
then the link model with the Verilated logic trained from reset and
PRBS-31 counted by the logic's checker.

usage: model.py CHANNEL    (14db or 18db)
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from welsor import characterise as ch  # noqa: E402
from welsor import rawfile  # noqa: E402

SEED = 1
NEEDED = ["settle_ui", "ber_log10", "snr_db", "bit_errors", "bits_checked", "ui_per_cpu_second", "model_cpu_seconds"]


class BenchError(Exception):
    pass


def model_figures(text):
    """name = value lines of the model bench, each exactly once."""
    figures = {}
    for name in NEEDED:
        found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the model printed {len(found)} '{name}' lines")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the model printed '{name} = {found[0]}'") from None
    return figures


def run_model(folder, characterisation):
    build = folder / "model_build"
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "model" / "bench"), f"BUILD={build}"],
                            capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model bench did not build (make exit {result.returncode})\n{result.stderr[-2000:]}")
    result = subprocess.run([str(build / "model_bench"), str(characterisation), str(SEED)], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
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
        model = model_figures(text)
    except (BenchError, characterise.BenchError, ch.CharacteriseError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(line for line in text.splitlines() if line.strip()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
