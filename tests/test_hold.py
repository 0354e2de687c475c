import numpy as np
import pytest

from ourazb import bench, hold
from ourazb.charge import MeasurementError

T = bench.PERIOD


def traces(current_pa, capacitance=2.5e-12, switch_charge=-40e-15, pedestal=0.3e-3):
    """Meter, INP, IN and OUT of one hold test at period 10, with the resample charges a hold makes."""
    schedule = bench.Schedule()
    test, _ = hold.add_hold_test(schedule, 10)
    short, start, end = test
    time = np.linspace(0, (end + 2) * T, 200001)
    current = current_pa * 1e-12
    meter = np.zeros_like(time)
    for resample, held in ((short, hold.SHORT), (end, hold.LONG)):
        at = (resample + 0.72) * T
        meter += (time > at) * (switch_charge + current * held * T)
    inp = 0.85 + pedestal - current / capacitance * np.clip(time - (start + 0.72) * T, 0, None)
    inp = np.where((time > (start + 0.72) * T) & (time < (end + 0.72) * T), inp, 0.85)
    vin = np.full_like(time, 0.85)
    return time, {"qm": meter * 1e12, "xdut.inp": inp, "in": vin, "out": inp}, test


@pytest.mark.parametrize("current_pa", [0.4, -1.3])
def test_current_and_pedestal(current_pa):
    time, nodes, test = traces(current_pa)
    found, pedestal = hold.hold_figures(time, nodes, test)
    assert found == pytest.approx(current_pa, rel=1e-3)
    assert pedestal == pytest.approx(0.3e-3, abs=1e-6)


def test_switch_charge_cancels():
    small = hold.hold_figures(*traces(0.2, switch_charge=-10e-15)[:2], traces(0.2)[2])[0]
    large = hold.hold_figures(*traces(0.2, switch_charge=-90e-15)[:2], traces(0.2)[2])[0]
    assert small == pytest.approx(0.2, rel=1e-3) and large == pytest.approx(0.2, rel=1e-3)


def line(capacitances, currents=(-3.0, 2.5)):
    """Traces of hold tests at codes 0 and 31, at periods 10 and 20, each with its own capacitance and
    current, and the tests by code."""
    tests, parts = {}, []
    for (code, period), capacitance, current in zip(((0, 10), (31, 20)), capacitances, currents):
        schedule = bench.Schedule()
        tests[code], _ = hold.add_hold_test(schedule, period)
        parts.append((tests[code], capacitance, current * 1e-12))
    time = np.linspace(0, 27 * T, 400001)
    meter, inp = np.zeros_like(time), np.full_like(time, 0.85)
    for (short, start, end), capacitance, current in parts:
        for resample, held in ((short, hold.SHORT), (end, hold.LONG)):
            meter += (time > (resample + 0.72) * T) * (-40e-15 + current * held * T)
        inside = (time > (start + 0.72) * T) & (time < (end + 0.72) * T)
        inp = np.where(inside, 0.85 - current / capacitance * (time - (start + 0.72) * T), inp)
    return time, {"qm": meter * 1e12, "xdut.inp": inp, "in": np.full_like(time, 0.85), "out": inp}, tests


@pytest.mark.parametrize("capacitance", [2.5e-12, 5.0e-12])
def test_capacitance_from_the_ends_of_the_line(capacitance):
    assert hold.line_capacitance(*line((capacitance, capacitance))) == pytest.approx(capacitance, rel=1e-3)


def test_ends_that_disagree_fail_in_both_orders():
    for pair in ((3e-12, 4e-12), (4e-12, 3e-12)):
        with pytest.raises(MeasurementError, match="codes 0 and 31"):
            hold.line_capacitance(*line(pair))


@pytest.mark.parametrize("capacitance", [0.2e-12, 40e-12])
def test_implausible_capacitance_fails(capacitance):
    with pytest.raises(MeasurementError, match="outside"):
        hold.line_capacitance(*line((capacitance, capacitance)))


def test_still_inp_fails():
    time, nodes, test = traces(0.0)
    with pytest.raises(MeasurementError):
        hold.hold_figures(time, nodes, test)


def comparator(offset, log=None):
    """Decisions of an ideal comparator with an input offset: swap 0 decides 1 above -offset, swap 1
    decides 1 below +offset."""
    def decide(first, second):
        if log is not None:
            log.append(len(first) + len(second))
        return np.asarray(first) > -offset, np.asarray(second) < offset
    return decide


@pytest.mark.parametrize("offset, low, high", [(0.037e-3, -0.03e-3, 0.04e-3), (-0.113e-3, 0.12e-3, -0.11e-3)])
def test_thresholds_of_a_known_offset(offset, low, high):
    found = hold.thresholds(comparator(offset))
    assert found == pytest.approx((low, high), abs=1e-9)
    assert (found[1] - found[0]) / 2 == pytest.approx(offset, abs=hold.COMPARATOR_STEP / 2)


def test_thresholds_take_few_decisions():
    log = []
    hold.thresholds(comparator(0.2e-3, log))
    assert log == [22, 20]


def test_offset_beyond_the_span_fails():
    with pytest.raises(hold.bench.BenchError):
        hold.thresholds(comparator(4e-3))


def test_fine_staircase_without_a_crossing_fails():
    calls = []

    def flaky(first, second):
        calls.append(1)
        if len(calls) == 1:
            return comparator(0.0)(first, second)
        return np.zeros(len(first), bool), np.ones(len(second), bool)
    with pytest.raises(hold.bench.BenchError):
        hold.thresholds(flaky)


class StaircaseInputs:
    """Stands in for signoff's inputs: the deck is not run, and q follows an ideal comparator with an
    offset from each strobe to the end of its cycle, and is the opposite before it."""

    def __init__(self, folder, offset, ready=3.3, write=True):
        self.folder, self.vdd, self.offset, self.ready, self.write = folder, 3.3, offset, ready, write
        self.bodies = []

    def simulate(self, name, title, body):
        self.bodies.append(body)
        if not self.write:
            return
        first, second = self.lists
        steps = np.concatenate([[-hold.COMPARATOR_SPAN], first, [-hold.COMPARATOR_SPAN], second])
        rows = []
        for index, difference in enumerate(steps):
            start = index * hold.STAIR_CYCLE
            strobe = start + hold.STAIR_CYCLE - 20e-6
            swapped = index > len(first)
            decided = difference < self.offset if swapped else difference > -self.offset
            for time, level in ((start + 1e-9, not decided), (strobe - 1e-9, not decided),
                                (strobe + 0.1e-6, decided), (start + hold.STAIR_CYCLE - 1e-9, decided)):
                rows.append(f"{time:.9e} {self.vdd * level:.4f} {time:.9e} {self.ready:.4f}")
        (self.folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("offset", [30e-6, -70e-6])
def test_staircase_reads_each_decision_after_its_strobe(tmp_path, offset):
    inputs = StaircaseInputs(tmp_path, offset)
    first, second = np.array([-100e-6, -50e-6, 0.0, 50e-6, 100e-6]), np.array([-100e-6, 0.0, 100e-6])
    inputs.lists = first, second
    above, below = hold.staircase(inputs, first, second, "stair")
    assert list(above) == list(first > -offset) and list(below) == list(second < offset)
    assert "xcompare vdd 0 inp inn strobe swap release pbias q comparator" in inputs.bodies[0]


def test_staircase_with_the_bias_down_fails(tmp_path):
    inputs = StaircaseInputs(tmp_path, 0.0, ready=0.0)
    inputs.lists = np.zeros(2), np.zeros(2)
    with pytest.raises(hold.bench.BenchError):
        hold.staircase(inputs, np.zeros(2), np.zeros(2), "stair")


def test_staircase_without_a_trace_fails(tmp_path):
    inputs = StaircaseInputs(tmp_path, 0.0, write=False)
    with pytest.raises(MeasurementError):
        hold.staircase(inputs, np.zeros(2), np.zeros(2), "stair")
