#!/usr/bin/env python3
"""Count the safe-operating-area reports and the operating-point rescues
(NaN, gmin or source stepping, singular matrix) in a deck's log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from welsor.measure import soa_reports, stepping_reports  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"oplog: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    if "Doing analysis at TEMP" not in text:
        print(f"oplog: {log} holds no analysis", file=sys.stderr)
        return 1
    print(f"soa_reports = {soa_reports(text)}")
    print(f"stepping_reports = {stepping_reports(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
