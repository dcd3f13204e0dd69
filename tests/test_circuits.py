import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
COPIES = {"quad_slicer": "err_slicer_slicer", "quad_preamp": "err_slicer_preamp",
          "quad_gate": "err_slicer_gate", "quad_latch": "err_slicer_mslatch"}
BLOCKS = ["rx_pad", "ctle", "summer", "quad", "tap_select", "err_slicer", "idac", "clk_buf",
          "demux_cml", "c2mos", "demux_cmos", "bias"]


def subcircuits(path):
    text = path.read_text()
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+)(.*?)^\.ends", text):
        lines = [line.split("$")[0].strip() for line in match.group(2).splitlines()]
        found[match.group(1)] = [line for line in lines if line and not line.startswith("*")]
    return found


@pytest.mark.parametrize("original, copy", COPIES.items())
def test_error_slicer_copies_the_quad_slicer(original, copy):
    quad = subcircuits(CIRCUITS / "quad.sp")[original]
    error = subcircuits(CIRCUITS / "err_slicer.sp")[copy]
    renamed = []
    for line in quad:
        for old, new in COPIES.items():
            line = re.sub(rf"\b{old}\b", new, line)
        renamed.append(line)
    assert error == renamed


@pytest.mark.parametrize("block", BLOCKS)
def test_blocks_hold_only_kit_devices(block):
    text = (CIRCUITS / f"{block}.sp").read_text()
    for line in text.splitlines():
        stripped = line.strip().lower()
        if not stripped or stripped[0] in "*+." :
            continue
        assert stripped[0] == "x", f"{block}: element that is not a kit subcircuit: {line}"


def test_no_subcircuit_is_defined_twice():
    seen = {}
    for path in sorted(CIRCUITS.glob("*.sp")):
        for name in subcircuits(path):
            assert name not in seen, f"{name} in {path.name} and {seen.get(name)}"
            seen[name] = path.name
