#!/usr/bin/env python3
"""Baseline wander of bench wander: the coupled run against the run whose
coupling holds its charge, at the summing node's bit centres."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from welsor import rawfile, review  # noqa: E402
from welsor.measure import MeasureError, soa_reports, stepping_reports  # noqa: E402

UI = 100e-12
BITS = 62
# bits past the last zero
AFTER = 2


def differential(vectors, positive, negative):
    return rawfile.vector(vectors, positive) - rawfile.vector(vectors, negative)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        coupled = rawfile.read(folder / "wander_coupled.raw")
        reference = rawfile.read(folder / "wander_reference.raw")
        t = rawfile.vector(coupled, "time")
        t_reference = rawfile.vector(reference, "time")
        sum_coupled = differential(coupled, "v(sum_p)", "v(sum_n)")
        sum_reference = differential(reference, "v(sum_p)", "v(sum_n)")

        first = review.step_instant(t_reference, sum_reference)
        instants = first + (np.arange(BITS + AFTER) + 0.5) * UI
        figure = review.wander(t, sum_coupled, t_reference, sum_reference, instants)
        pad = review.wander(t, differential(coupled, "v(pad_p)", "v(pad_n)"),
                            t_reference, differential(reference, "v(pad_p)", "v(pad_n)"),
                            instants - (first - review.step_instant(t_reference, differential(reference, "v(pad_p)", "v(pad_n)"))))
        seconds = review.analysis_seconds(log)
    except (OSError, MeasureError, rawfile.RawFileError, KeyError) as error:
        print(f"wander: {error}", file=sys.stderr)
        return 1
    print(f"wander_mv = {1e3 * figure:.4g}")
    print(f"pad_wander_mv = {1e3 * pad:.4g}")
    print(f"soa_reports = {soa_reports(log)}")
    print(f"stepping_reports = {stepping_reports(log)}")
    print(f"cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
