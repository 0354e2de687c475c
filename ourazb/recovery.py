"""Recovery of the output error after an input step, from its mean over each clock period."""

import numpy as np

from .charge import MeasurementError


def period_means(time, error, starts, period):
    """Mean of the error over each period from each start."""
    means = []
    for start in starts:
        window = (time >= start) & (time < start + period)
        if window.sum() < 2:
            raise MeasurementError(f"no trace points in the period from {start:.6g} s")
        means.append(np.trapezoid(error[window], time[window]) / (time[window][-1] - time[window][0]))
    return np.array(means)


def recovery(means, period, band):
    """Time after the step until every later period mean stays within `band` of the last, and the largest
    mean from the second period on (the first holds the slewing itself). Fails when the error is still
    moving in the last two periods."""
    if len(means) < 4:
        raise MeasurementError("too few periods after the step")
    final = means[-1]
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if len(outside) and outside[-1] >= len(means) - 2:
        raise MeasurementError("the error is still moving at the end of the run")
    recovered = (outside[-1] + 1) * period if len(outside) else 0.0
    later = means[1:]
    return recovered, final, float(later[np.argmax(np.abs(later))])
