import numpy as np
import pytest

from ourazb import terminals
from ourazb.charge import MeasurementError

NETLIST = """
.subckt driver vdd vss clk gate out
xreset gate clkb out vss sg13_hv_nmos w=1u l=0.5u
xboost clk gate cap_cmim w=5u l=5u
xinv clkb clk vdd vss inverter
.ends
.subckt inverter y a vdd vss
xn y a vss vss sg13_hv_nmos w=1u l=0.5u
.ends
.subckt core vdd vss a b clk
xdrive vdd vss clk g b driver
xswitch a g b vss sg13_hv_nmos w=2u l=0.5u
.ends
"""


def test_pairs_follow_the_hierarchy():
    pairs = terminals.device_pairs(NETLIST, "core", "xdut")
    assert ("xdut.a", "xdut.g") in pairs
    assert ("xdut.clk", "xdut.g") in pairs                       # boost capacitor
    assert ("xdut.xdrive.clkb", "xdut.xdrive.xinv.y") not in pairs  # port mapped, not a new node
    assert ("xdut.g", "xdut.vss") in pairs                       # reset switch bulk
    mapped = terminals.device_pairs(NETLIST, "core", "xdut", {"vss": "0", "a": "in"})
    assert ("0", "xdut.g") in mapped and ("in", "xdut.g") in mapped


def test_largest_pair_in_both_orders():
    pairs = [("p", "q"), ("r", "s")]
    traces = {"p": np.array([0.0, 3.0]), "q": np.array([0.0, 0.5]), "r": np.array([1.0, 0.0]), "s": np.array([-2.7, 0.0])}
    assert terminals.largest(pairs, traces) == (pytest.approx(3.7), ("r", "s"))
    assert terminals.largest(pairs[::-1], traces) == (pytest.approx(3.7), ("r", "s"))


def test_negative_difference_counts():
    traces = {"p": np.array([0.0, -3.65]), "q": np.array([0.0, 0.0])}
    assert terminals.largest([("p", "q")], traces)[0] == pytest.approx(3.65)


def test_missing_node_fails():
    with pytest.raises(MeasurementError):
        terminals.largest([("p", "absent")], {"p": np.zeros(3)})


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        terminals.device_pairs(NETLIST, "nothing", "xdut")


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9\n2e-9 1.5 2e-9 2\n")
    with pytest.raises(MeasurementError):
        terminals.load_timed(path, ["a", "b"])


def test_largest_between_keeps_to_its_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    traces = {"p": np.array([0.0, 3.9, 1.0, 2.0, 0.5]), "q": np.array([0.0, 0.0, 0.0, -1.5, 0.0])}
    assert terminals.largest_between([("p", "q")], time, traces, 0.0, 4.0) == (pytest.approx(3.9), ("p", "q"), 1.0)
    assert terminals.largest_between([("p", "q")], time, traces, 1.5, 4.0) == (pytest.approx(3.5), ("p", "q"), 3.0)


def test_largest_between_empty_window_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        terminals.largest_between([("p", "q")], time, {"p": time, "q": time}, 2.0, 3.0)


def test_not_finite_fails():
    traces = {"p": np.array([0.0, np.nan]), "q": np.zeros(2)}
    with pytest.raises(MeasurementError):
        terminals.largest([("p", "q")], traces)


def test_timed_columns(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n2e-9 1.2 2e-9 3.0\n")
    time, traces = terminals.load_timed(path, ["a", "b"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(traces["b"]) == [2.0, 2.5, 3.0]
    path.write_text("1e-9 1.0 1e-9 2.0\n0 1.5 0 2.5\n2e-9 1.2 2e-9 3.0\n")
    with pytest.raises(MeasurementError):
        terminals.load_timed(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        terminals.load_timed(tmp_path / "absent.txt", ["a", "b"])
