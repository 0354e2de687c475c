"""Clock-related input current as net charge per clock period."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def load_trace(path, columns=2):
    """Time and value columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such trace")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite columns")
        rows.append(values)
    if len(rows) < 3:
        raise MeasurementError(f"{path}: too few rows for a trace")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, data[:, 1:columns]


def charge_per_period(time, charge, start, period, count):
    """Net charge of each of `count` whole periods from `start`, read off a charge-meter trace."""
    if count < 1 or period <= 0:
        raise MeasurementError("need at least one whole period")
    edges = start + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {edges[0]:.6g} to {edges[-1]:.6g} s lies outside the trace {time[0]:.6g} to {time[-1]:.6g} s")
    return np.diff(np.interp(edges, time, charge))


def current_pa(time, charge, start, period, count):
    """Mean current in pA over whole periods."""
    return float(np.mean(charge_per_period(time, charge, start, period, count)) / period * 1e12)


def settled_pa(time, charge, start, period, agree_pa=0.005):
    """Mean current in pA of two consecutive whole periods from `start`, refused when they differ by more
    than `agree_pa`: a window still settling gives no figure."""
    first, second = charge_per_period(time, charge, start, period, 2) / period * 1e12
    if not abs(second - first) <= agree_pa:
        raise MeasurementError(f"not in steady state at {start:.6g} s: {first:.4f} and {second:.4f} pA in consecutive periods")
    return float((first + second) / 2)


def clock_related_pa(clocked_pa, stopped_pa):
    return clocked_pa - stopped_pa


def worst(values):
    """The value of largest magnitude (its sign kept)."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no finite values to pick the worst of: {values}")
    return max(values, key=abs)
