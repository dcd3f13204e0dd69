"""Write a lane netlist with the named blocks from circuits/ and behavioural
stand-ins for the rest, to close the lane one block at a time."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["rx_pad", "ctle", "summer", "quad", "tap_select", "err_slicer", "idac", "clk_buf",
          "demux_cml", "c2mos", "demux_cmos", "bias"]


def standins():
    text = (Path(__file__).parent / "blocks.sp").read_text()
    pieces = re.split(r"(?m)^(?=\.subckt )", text)
    head, parts = pieces[0], {}
    for piece in pieces[1:]:
        parts[piece.split()[1]] = piece
    return head, parts


def main(output, transistor):
    unknown = set(transistor) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"no such block: {' '.join(sorted(unknown))}")
    head, parts = standins()
    lines = [head]
    lines += [piece for name, piece in parts.items() if name.startswith("standin_")]
    for block in BLOCKS:
        if block in transistor:
            lines.append((ROOT / "circuits" / f"{block}.sp").read_text())
        else:
            lines.append(parts[block])
    Path(output).write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
