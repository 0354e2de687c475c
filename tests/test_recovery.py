import numpy as np
import pytest

from ourazb import recovery
from ourazb.charge import MeasurementError

T = 62.5e-6


def decay(first_mv, ratio=0.75, periods=30, final_mv=0.01):
    return (final_mv + first_mv * ratio ** np.arange(periods)) * 1e-3


def test_period_means_of_a_known_signal():
    time = np.linspace(0, 4 * T, 4001)
    error = np.where(time < 2 * T, 1e-3, -2e-3) + 5e-4 * np.sin(2 * np.pi * time / T)
    means = recovery.period_means(time, error, np.arange(4) * T, T)
    assert means == pytest.approx([1e-3, 1e-3, -2e-3, -2e-3], abs=2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_a_known_decay(sign):
    # 10 mV falling by 0.75 a period is within 50 uV of the end after period 19
    recovered, final, peak = recovery.recovery(sign * decay(10.0), T, 50e-6)
    assert recovered == pytest.approx(19 * T)
    assert final == pytest.approx(sign * 0.0123e-3, abs=1e-7)
    assert peak == pytest.approx(sign * (0.01 + 7.5) * 1e-3)


def test_peak_picks_the_largest_in_both_orders():
    means = np.array([5.0, -2.0, 0.5, 0.0, 0.0, 0.0]) * 1e-3
    assert recovery.recovery(means, T, 50e-6)[2] == pytest.approx(-2e-3)
    means = np.array([5.0, 0.5, -2.0, 0.0, 0.0, 0.0]) * 1e-3
    assert recovery.recovery(means, T, 50e-6)[2] == pytest.approx(-2e-3)


def test_still_moving_fails():
    with pytest.raises(MeasurementError):
        recovery.recovery(decay(10.0, periods=12), T, 50e-6)


def test_empty_period_fails():
    with pytest.raises(MeasurementError):
        recovery.period_means(np.array([0.0, 1e-6]), np.zeros(2), [T], T)
