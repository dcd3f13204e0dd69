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


ROOT = CIRCUITS.parent


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def port_lists(text):
    found = {}
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            found[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return found


def instances(text, names):
    for line in logical_lines(text):
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0][0].lower() == "x" and tokens[-1] in names:
            yield tokens[-1], tokens[1:-1], line


def project_ports():
    ports = {}
    for path in sorted(CIRCUITS.glob("*.sp")):
        ports.update(port_lists(path.read_text()))
    return ports


def test_instances_match_port_lists():
    ports = project_ports()
    decks = sorted(CIRCUITS.glob("*.sp")) + sorted((ROOT / "benches" / "op").glob("*.sp"))
    counted = {}
    for path in decks:
        for name, nodes, line in instances(path.read_text(), ports):
            assert len(nodes) == len(ports[name]), f"{path.name}: {name} takes {len(ports[name])} nodes: {line}"
            counted[name] = counted.get(name, 0) + 1
    assert counted.get("demux_cml", 0) >= 4


def test_instance_check_counts_continued_lines_and_skips_parameters():
    ports = port_lists(".subckt cell a b c gnd w=1u\n.ends\n")
    assert ports == {"cell": ["a", "b", "c", "gnd"]}
    [(name, nodes, _)] = instances("xone n1 n2\n+ n3 gnd cell\n", ports)
    assert (name, nodes) == ("cell", ["n1", "n2", "n3", "gnd"])
    [(name, nodes, _)] = instances("xtwo n1 n2 gnd cell w=2u\n", ports)
    assert len(nodes) == 3


def test_standins_share_the_port_lists():
    ports = project_ports()
    standins = port_lists((ROOT / "tests" / "standins" / "blocks.sp").read_text())
    shared = [name for name in BLOCKS if name in standins]
    assert "demux_cml" in shared
    for name in shared:
        assert standins[name] == ports[name], name
