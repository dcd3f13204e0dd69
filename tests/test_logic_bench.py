import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402


def test_count_is_read():
    assert logic.unknown_count("checks = 1001\nunknown_outputs = 12\n") == 12
    assert logic.unknown_count("unknown_outputs = 0\n") == 0


def test_missing_count_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_count("checks = 1001\n")


def test_repeated_or_garbled_count_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_count("unknown_outputs = 0\nunknown_outputs = 3\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_count("unknown_outputs = x\n")
