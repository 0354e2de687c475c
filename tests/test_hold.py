import numpy as np
import pytest

from ourazb import bench, hold
from ourazb.charge import MeasurementError

T = bench.PERIOD


def traces(current_pa, capacitance=2.5e-12, switch_charge=-40e-15, pedestal=0.3e-3):
    """Meter, INP, IN and OUT of one hold test at period 10, with the resample charges a hold makes."""
    schedule = bench.Schedule()
    test, _ = hold.add_hold_test(schedule, 10, 16)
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
def test_current_capacitance_and_pedestal(current_pa):
    time, nodes, test = traces(current_pa)
    found, capacitance, pedestal = hold.hold_figures(time, nodes, test)
    assert found == pytest.approx(current_pa, rel=1e-3)
    assert capacitance == pytest.approx(2.5e-12, rel=1e-3)
    assert pedestal == pytest.approx(0.3e-3, abs=1e-6)


def test_switch_charge_cancels():
    small = hold.hold_figures(*traces(0.2, switch_charge=-10e-15)[:2], traces(0.2)[2])[0]
    large = hold.hold_figures(*traces(0.2, switch_charge=-90e-15)[:2], traces(0.2)[2])[0]
    assert small == pytest.approx(0.2, rel=1e-3) and large == pytest.approx(0.2, rel=1e-3)


def test_still_inp_fails():
    time, nodes, test = traces(0.0)
    with pytest.raises(MeasurementError):
        hold.hold_figures(time, nodes, test)
