"""Frequency response of a linear system from one step of its input, taken inside a transient."""

import numpy as np

from .charge import MeasurementError


def spectrum(time, signal, start, stop, frequencies):
    """Fourier transform of the derivative of signal over [start, stop], by parts, so no derivative of
    sampled data is taken: X(w) = x(stop) e^-jw(stop) - x(start) + jw * integral of x e^-jwt."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 20:
        raise MeasurementError("too few points in the step window")
    t, x = time[window] - start, signal[window] - signal[window][0]
    w = 2 * np.pi * np.asarray(frequencies)[:, None]
    kernel = np.exp(-1j * w * t)
    integral = np.trapezoid(x * kernel, t, axis=1)
    return x[-1] * np.exp(-1j * w[:, 0] * t[-1]) + 1j * w[:, 0] * integral


def transfer(time, source, response, start, stop, frequencies):
    return spectrum(time, response, start, stop, frequencies) / spectrum(time, source, start, stop, frequencies)


def bandwidth(frequencies, gain):
    """First frequency where |gain| is 3 dB below its value at the lowest frequency."""
    magnitude = 20 * np.log10(np.abs(gain))
    below = np.nonzero(magnitude < magnitude[0] - 3.0103)[0]
    if not len(below) or below[0] == 0:
        raise MeasurementError("the -3 dB point lies outside the frequencies")
    index = below[0]
    f = np.log10(frequencies[index - 1: index + 1])
    m = magnitude[index - 1: index + 1] - (magnitude[0] - 3.0103)
    return float(10 ** (f[0] - m[0] * (f[1] - f[0]) / (m[1] - m[0])))


def phase_margin(frequencies, closed):
    """Phase margin of a unity-feedback loop from its closed-loop gain: L = H / (1 - H). The first unity
    crossing counts; far above it H is small and the step's numerical noise can make |L| cross again."""
    loop = closed / (1 - closed)
    magnitude = np.abs(loop)
    cross = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(cross):
        raise MeasurementError("the loop gain does not cross unity inside the frequencies")
    index = cross[0]
    f = np.log10(frequencies[index: index + 2])
    m = np.log10(magnitude[index: index + 2])
    where = f[0] - m[0] * (f[1] - f[0]) / (m[1] - m[0])
    phase = np.degrees(np.interp(where, np.log10(frequencies), np.unwrap(np.angle(loop))))
    phase = (phase + 180) % 360 - 180                     # into (-180, 180]
    margin = 180 + phase if phase <= 0 else phase - 180   # past -180 the margin is negative
    return float(margin), float(10 ** where)
