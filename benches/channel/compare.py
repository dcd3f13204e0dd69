#!/usr/bin/env python3
"""usage: compare.py REFERENCE_FOLDER GENERATED_FOLDER

Compares every stripline netlist of the reference folder with the one of the
same name just generated, within the rounding that another machine's fit
may give, and exits 1 on any other difference."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from welsor.channel import netlist_differences  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    reference, generated = Path(sys.argv[1]), Path(sys.argv[2])
    netlists = sorted(reference.glob("stripline_*.sp"))
    if not netlists:
        print(f"compare: no stripline netlist in {reference}", file=sys.stderr)
        return 1
    failed = False
    for path in netlists:
        other = generated / path.name
        if not other.is_file():
            print(f"compare: {other} was not generated", file=sys.stderr)
            failed = True
            continue
        differences = netlist_differences(path.read_text(), other.read_text())
        for line in differences[:10]:
            print(f"compare: {path.name}: {line}", file=sys.stderr)
        failed |= bool(differences)
        print(f"{path.name}: {'differs' if differences else 'equal within rounding'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
