"""Figures of a trim sweep: current against code, signed in the trim direction."""

import numpy as np

from .charge import MeasurementError

CODES = 32


def _currents(currents):
    currents = np.asarray(currents, float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise MeasurementError(f"a sweep needs {CODES} finite currents, got {currents.shape[0] if currents.ndim else 0}")
    return currents


def steps(currents):
    """Current change per code. A higher code draws more current into IN, so a reversed step is negative."""
    return np.diff(_currents(currents))


def range_margin(currents):
    """Distance from zero current to the nearer end of the span from code 0 to code 31, negative outside."""
    currents = _currents(currents)
    return float(min(-currents[0], currents[-1]))
