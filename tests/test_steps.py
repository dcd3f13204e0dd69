import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
TRAN = re.compile(r"""(?:^|[\s"'\[])\.?tran\s+(\S+)\s+(\S+)(.*)$""", re.MULTILINE)

# every transient deck that holds a regenerating latch, its largest steps in ps in the file's order
LIMITS = {
    "characterise.py": [2, 5],
    "offset.py": [5],
    "timing_sweep.py": [2],
    "strobe_sweep.py": [5],
    "dac_step.py": [5, 5],
    "cmos_timing.py": [5],
    "wander.sp": [5, 5],
    "lane.py": [5],
    "summer_deck.py": [5, 5, 10],
}


def step_limits(text):
    limits = []
    for match in TRAN.finditer(text):
        rest = match.group(3).replace('"', " ").replace("'", " ").replace(",", " ").split()
        if len(rest) < 2 or not re.fullmatch(r"\d+(\.\d+)?p", rest[1]):
            raise ValueError(f"no step limit in ps: {match.group(0).strip()}")
        limits.append(float(rest[1][:-1]))
    if not limits:
        raise ValueError("no transient")
    return limits


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_latch_decks_step_within_their_limit(name):
    found = step_limits((BENCHES / name).read_text())
    assert len(found) == len(LIMITS[name])
    assert all(step <= limit for step, limit in zip(found, LIMITS[name]))


def test_step_limits_read_from_deck_lines():
    text = 'f"tran 1p {stop:.5e} 0 5p",\n.tran 2p 8n 0 2.5p\n'
    assert step_limits(text) == [5.0, 2.5]


@pytest.mark.parametrize("text", ["tran 1p 8n\n", ".tran 1p 8n 0 5n\n", "no analysis here\n"])
def test_step_limits_fail_without_a_limit_in_ps(text):
    with pytest.raises(ValueError):
        step_limits(text)
