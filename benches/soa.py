#!/usr/bin/env python3
"""Count ngspice's safe-operating-area reports in a deck's log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from welsor.measure import soa_reports  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"soa: no log at {log}", file=sys.stderr)
        return 1
    print(f"soa_reports = {soa_reports(log.read_text(errors='replace'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
