import numpy as np
import pytest

from welsor import warm

DECK = """lane bench
.include header.spice
v1 a 0 1
.save v(a) v(b)
+ v(c)
.tran 2p 1n 0 5p
.control
set num_threads=1
run
.endc
.end
"""


def ramp_vectors(end=125.0):
    return {
        "temp-sweep": np.array([10.0, 67.5, end]),
        "v(a)": np.array([1.0, 1.0, 1.0]),
        "v(xq.t)": np.array([0.0, 0.1, 0.25]),
        "v(q.xq.qnpn13g2#collci)": np.array([2.0, 2.1, 2.2]),
        "v(q.xp.qnpn13g2#substrate)": np.array([0.0, 0.0, 0.0]),
        "v(n.xm.nsg13_lv_nmos#di)": np.array([0.5, 0.5, 0.5]),
        "i(v1)": np.array([1e-3, 1e-3, 1e-3]),
    }


def test_ramp_deck_keeps_the_netlist_drops_saves_and_ramps():
    text = warm.ramp_deck(DECK, 10.0, 125.0, 5.0, "one_ramp.raw")
    assert ".save" not in text and "+ v(c)" not in text
    assert "v1 a 0 1" in text and ".tran 2p 1n 0 5p" in text
    assert "dc temp 10 125 5" in text and "write one_ramp.raw all" in text
    assert text.count(".control") == 1 and "\nrun\n" not in text
    assert "dc temp 10 126 4.83333" in warm.ramp_deck(DECK, 10.0, 126.0, 5.0, "r.raw")
    with pytest.raises(warm.WarmStartError):
        warm.ramp_deck(DECK, 125.0, 10.0, 5.0, "r.raw")
    with pytest.raises(warm.WarmStartError):
        warm.ramp_deck("title\nv1 a 0 1\n.end\n", 10.0, 125.0, 5.0, "r.raw")


def test_start_point_takes_the_last_point_of_circuit_nodes():
    nodesets, hbts = warm.start_point(ramp_vectors(), 125.0)
    assert nodesets == [".nodeset v(a)=1", ".nodeset v(xq.t)=0.25"]
    assert hbts == ["q.xp.qnpn13g2", "q.xq.qnpn13g2"]


def test_start_point_refuses_a_ramp_that_ends_elsewhere_or_holds_nan():
    with pytest.raises(warm.WarmStartError):
        warm.start_point(ramp_vectors(end=120.0), 125.0)
    broken = ramp_vectors()
    broken["v(a)"] = np.array([1.0, 1.0, np.nan])
    with pytest.raises(warm.WarmStartError):
        warm.start_point(broken, 125.0)
    with pytest.raises(warm.WarmStartError):
        warm.start_point({"v(a)": np.array([1.0])}, 125.0)
    no_hbt = {key: value for key, value in ramp_vectors().items() if not key.startswith("v(q.")}
    with pytest.raises(warm.WarmStartError):
        warm.start_point(no_hbt, 125.0)


def test_warm_deck_sets_nodes_before_control_and_hbts_off_first():
    text = warm.warm_deck(DECK, [".nodeset v(a)=1"], ["q.xq.qnpn13g2"])
    lines = text.splitlines()
    control = lines.index(".control")
    assert lines[control - 1] == ".nodeset v(a)=1"
    assert lines[control + 1] == "alter @q.xq.qnpn13g2[off]=1"
    assert lines[control + 2] == "set num_threads=1"
    assert ".save v(a) v(b)" in text


def test_from_raw_fails_on_a_missing_raw(tmp_path):
    with pytest.raises(warm.WarmStartError):
        warm.from_raw(DECK, tmp_path / "none.raw", 125.0)
