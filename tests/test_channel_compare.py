import subprocess
import sys
from pathlib import Path

import pytest

from welsor.channel import netlist_differences

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "benches" / "channel" / "stripline_14db.sp"


@pytest.fixture
def committed():
    return NETLIST.read_text()


def test_same_netlist_is_equal(committed):
    assert netlist_differences(committed, committed) == []


def test_last_digit_of_an_element_passes(committed):
    changed = committed.replace("rsk6_p1 p1s5 p1s6 5.35296", "rsk6_p1 p1s5 p1s6 5.35295")
    assert changed != committed
    assert netlist_differences(committed, changed) == []
    assert netlist_differences(changed, committed) == []


def test_one_percent_on_an_element_fails(committed):
    changed = committed.replace("rsk6_p1 p1s5 p1s6 5.35296", "rsk6_p1 p1s5 p1s6 5.40649")
    assert len(netlist_differences(committed, changed)) == 1
    assert len(netlist_differences(changed, committed)) == 1


def test_one_percent_on_a_parameter_fails(committed):
    changed = committed.replace("td=8.45283e-10", "td=8.53736e-10", 1)
    assert changed != committed
    assert len(netlist_differences(committed, changed)) == 1


def test_comment_figure_rounds_either_way(committed):
    changed = committed.replace("within 0.022 dB", "within 0.023 dB")
    assert changed != committed
    assert netlist_differences(committed, changed) == []
    assert len(netlist_differences(committed, committed.replace("within 0.022 dB", "within 0.025 dB"))) == 1


def test_renamed_node_and_missing_line_fail(committed):
    assert len(netlist_differences(committed, committed.replace("p1s5 p1s6", "p1s5 p1s7", 1))) == 1
    lines = committed.splitlines()
    assert netlist_differences(committed, "\n".join(lines[:-1]))
    assert netlist_differences(committed, committed.replace("5.35296", "five", 1))


def test_script_compares_folders(tmp_path):
    reference = tmp_path / "reference"
    generated = tmp_path / "generated"
    reference.mkdir()
    generated.mkdir()
    text = NETLIST.read_text()
    (reference / NETLIST.name).write_text(text)
    (generated / NETLIST.name).write_text(text.replace("5.35296", "5.35295"))
    script = [sys.executable, str(ROOT / "benches" / "channel" / "compare.py"), str(reference), str(generated)]
    assert subprocess.run(script, capture_output=True).returncode == 0
    (generated / NETLIST.name).write_text(text.replace("5.35296", "5.40649"))
    assert subprocess.run(script, capture_output=True).returncode == 1
    (generated / NETLIST.name).unlink()
    assert subprocess.run(script, capture_output=True).returncode == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert subprocess.run(script[:2] + [str(empty), str(generated)], capture_output=True).returncode == 1
