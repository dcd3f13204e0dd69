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


CLOSED_LOOP = """closed-loop bench of welsor_logic (Verilator) around the link model
case normal_training: 1 of 3 checks missed; calibrated 1 (1) ok; state 5 (5) ok; settle_ui 10264064 (at most 2000000) MISS
case calibration_out_of_range: 0 of 2 checks missed; state 6 (6) ok; failure_code 3 (3) ok
case late_data_present: 2 of 2 checks missed; state 6 (5) MISS; failure_code 6 (0) MISS
cases = 3
failures = 3
cpu_seconds = 7.4
"""


def test_closed_loop_figures_are_read():
    assert logic.closed_loop_figures(CLOSED_LOOP) == {"cases": 3, "failures": 3}
    clean = CLOSED_LOOP.replace("1 of 3", "0 of 3").replace("2 of 2", "0 of 2").replace("failures = 3", "failures = 0")
    assert logic.closed_loop_figures(clean) == {"cases": 3, "failures": 0}


@pytest.mark.parametrize("name", ["cases", "failures"])
def test_missing_closed_loop_figure_fails(name):
    text = "\n".join(line for line in CLOSED_LOOP.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(logic.BenchError, match=name):
        logic.closed_loop_figures(text)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 3.0", "failures ="])
def test_garbled_closed_loop_figure_fails(line):
    with pytest.raises(logic.BenchError):
        logic.closed_loop_figures(CLOSED_LOOP.replace("failures = 3", line))


def test_repeated_closed_loop_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.closed_loop_figures(CLOSED_LOOP + "cases = 3\n")


def test_figures_must_agree_with_the_case_lines():
    # a count of failures that the case lines do not add up to, either way
    for wrong in ("failures = 2", "failures = 4"):
        with pytest.raises(logic.BenchError, match="failures"):
            logic.closed_loop_figures(CLOSED_LOOP.replace("failures = 3", wrong))
    # a case line cut short, and one missing
    with pytest.raises(logic.BenchError):
        logic.closed_loop_figures(CLOSED_LOOP.replace("case late_data_present: 2 of 2 checks missed", "case late_data_pres"))
    missing = "\n".join(line for line in CLOSED_LOOP.splitlines() if not line.startswith("case late_data_present"))
    with pytest.raises(logic.BenchError, match="cases"):
        logic.closed_loop_figures(missing)


def test_no_cases_fails():
    with pytest.raises(logic.BenchError):
        logic.closed_loop_figures("cases = 0\nfailures = 0\n")
