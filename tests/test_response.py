import numpy as np
import pytest
from scipy import signal as sg

from ourazb import response
from ourazb.charge import MeasurementError

FREQUENCIES = np.logspace(4, 8, 200)


def step_through(system, start=1e-6, stop=30e-6, points=60000, edge=1e-9):
    time = np.linspace(0, stop, points)
    source = 2e-3 * np.clip((time - start) / edge, 0, 1)
    _, out, _ = sg.lsim(system, source, time)
    return time, source, out


def test_first_order_bandwidth():
    pole = 2 * np.pi * 2e6
    time, source, out = step_through(sg.lti([pole], [1, pole]))
    gain = response.transfer(time, source, out, 0.5e-6, 30e-6, FREQUENCIES)
    assert response.bandwidth(FREQUENCIES, gain) == pytest.approx(2e6, rel=0.02)


def test_loop_phase_margin_from_closed_loop():
    # L = w1 w2 / (s (s + w2)): crossover near w1 for w2 >> w1, margin = atan(w2 / wc)
    w1, w2 = 2 * np.pi * 2e6, 2 * np.pi * 3e6
    loop = sg.lti([w1 * w2], [1, w2, 0])
    closed = sg.lti([w1 * w2], [1, w2, w1 * w2])
    time, source, out = step_through(closed)
    gain = response.transfer(time, source, out, 0.5e-6, 30e-6, FREQUENCIES)
    margin, crossover = response.phase_margin(FREQUENCIES, gain)
    _, magnitude, phase = sg.bode(loop, 2 * np.pi * FREQUENCIES)
    index = np.argmin(np.abs(magnitude))
    assert crossover == pytest.approx(FREQUENCIES[index], rel=0.05)
    assert margin == pytest.approx(180 + phase[index], abs=1.5)
    assert 40 < margin < 60


def test_first_crossing_counts_over_late_noise():
    w1, w2 = 2 * np.pi * 2e6, 2 * np.pi * 3e6
    closed = sg.lti([w1 * w2], [1, w2, w1 * w2])
    time, source, out = step_through(closed)
    gain = response.transfer(time, source, out, 0.5e-6, 30e-6, FREQUENCIES)
    clean, crossover = response.phase_margin(FREQUENCIES, gain)
    noisy = gain.copy()
    noisy[(FREQUENCIES > 2e7) & (FREQUENCIES < 3e7)] = 0.6   # |L| = 1.5, crossing down again near 30 MHz
    margin, found = response.phase_margin(FREQUENCIES, noisy)
    assert found == pytest.approx(crossover) and margin == pytest.approx(clean)


def test_swapped_input_and_output_fail_the_bandwidth():
    pole = 2 * np.pi * 2e6
    time, source, out = step_through(sg.lti([pole], [1, pole]))
    gain = response.transfer(time, out, source, 0.5e-6, 30e-6, FREQUENCIES)
    with pytest.raises(MeasurementError):
        response.bandwidth(FREQUENCIES, gain)


def test_empty_window_fails():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(MeasurementError):
        response.spectrum(time, time, 0, 1e-6, FREQUENCIES)
