import numpy as np
import pytest

from ourazb.charge import MeasurementError
from ourazb.settling import settle

WINDOW = (0.90, 1.45)
RAMP = 1e-6


def power_up(delay=50e-6, tau=20e-6, ready_at=200e-6, level=1.1, stop=900e-6, points=9001):
    """vref rising exponentially from `delay` after the ramp, ready stepping to 3.3 V at `ready_at`."""
    time = np.linspace(0.0, stop, points)
    start = RAMP + delay
    vref = np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)
    ready = np.where(time >= ready_at, 3.3, 0.0)
    return time, vref, ready


def measure(time, vref, ready, **limits):
    arguments = dict(supply=3.3, ramp_end=RAMP, final_from=800e-6, window=WINDOW, band=0.02)
    arguments.update(limits)
    return settle(time, vref, ready, **arguments)


# KNOWN ANSWERS

def test_vref_settling_known_answer():
    # ready early, so vref sets the time: 2 % band entered at delay + tau ln 50
    found = measure(*power_up(ready_at=20e-6))
    assert found.vref == pytest.approx(1.1, rel=1e-6)
    assert found.settle == pytest.approx(50e-6 + 20e-6 * np.log(50), abs=0.2e-6)
    assert found.ready == pytest.approx(20e-6, abs=0.1e-6)


def test_ready_sets_the_time_when_later():
    found = measure(*power_up(ready_at=400e-6))
    assert found.settle == pytest.approx(400e-6 - RAMP, abs=0.2e-6)


def test_factor_of_two_in_tau_is_seen():
    fast = measure(*power_up(ready_at=20e-6, tau=10e-6)).settle
    slow = measure(*power_up(ready_at=20e-6, tau=20e-6)).settle
    assert slow - 50e-6 == pytest.approx(2 * (fast - 50e-6), rel=0.02)


def test_ready_glitch_counts_from_the_last_rise():
    time, vref, ready = power_up(ready_at=20e-6)
    ready[(time > 100e-6) & (time < 300e-6)] = 0.0
    assert measure(time, vref, ready).settle == pytest.approx(300e-6 - RAMP, abs=0.2e-6)


def test_final_level_is_time_weighted():
    time = np.concatenate([np.linspace(0.0, 850e-6, 851), np.linspace(850.001e-6, 850.1e-6, 100), [900e-6]])
    vref = np.where(time > 850e-6, 1.3, 1.1)
    vref[time < 10e-6] = 0.0
    ready = np.full_like(time, 3.3)
    assert measure(time, vref, ready, band=0.2).vref == pytest.approx((50 * 1.1 + 50 * 1.3) / 100, abs=0.01)


def test_ready_before_ramp_end_gives_zero():
    time, vref, ready = power_up(delay=-RAMP, tau=1e-9, ready_at=0.5e-3, stop=3e-3, points=30001)
    found = measure(time, vref, ready, ramp_end=1e-3, final_from=2.5e-3)
    assert found.settle == 0.0


def test_kick_late_in_the_run_counts():
    time, vref, ready = power_up(ready_at=20e-6)
    vref = vref + np.where((time > 600e-6) & (time < 610e-6), 0.05, 0.0)
    assert measure(time, vref, ready).settle == pytest.approx(610e-6 - RAMP, abs=0.2e-6)


# DEAD OR WRONG BIAS

def test_dead_bias_fails():
    time = np.linspace(0.0, 900e-6, 901)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="ready"):
        measure(time, flat, flat)


def test_ready_without_vref_fails():
    time, _, ready = power_up()
    with pytest.raises(MeasurementError, match="window"):
        measure(time, np.zeros_like(time), ready)


def test_half_vref_fails():
    with pytest.raises(MeasurementError, match="window"):
        measure(*power_up(level=0.55))


def test_ready_falling_again_fails():
    time, vref, ready = power_up()
    ready[time > 850e-6] = 0.0
    with pytest.raises(MeasurementError, match="ready"):
        measure(time, vref, ready)


def test_vref_not_settled_at_the_end_fails():
    time, vref, ready = power_up(tau=600e-6, level=1.3)
    with pytest.raises(MeasurementError, match="band"):
        measure(time, vref, ready)


# BAD INPUT

def test_unequal_lengths_fail():
    time, vref, ready = power_up()
    with pytest.raises(MeasurementError):
        measure(time, vref[:-1], ready)


def test_not_finite_fails():
    time, vref, ready = power_up()
    vref[100] = np.nan
    with pytest.raises(MeasurementError):
        measure(time, vref, ready)


def test_final_window_outside_trace_fails():
    with pytest.raises(MeasurementError):
        measure(*power_up(), final_from=1e-3)


def test_empty_fails():
    with pytest.raises(MeasurementError):
        measure([], [], [])
