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


def load_raw(path, names):
    """Time and the named vectors of an ngspice binary raw file of real data, in the order named."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line and not line.startswith("\t")}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").lower() != "real":
        raise MeasurementError(f"{path}: only real data is read, not {fields.get('Flags')}")
    listed = [line.split()[1].lower() for line in header[header.index("Variables:") + 1:] if line.strip()] if "Variables:" in header else []
    wanted = ["time", *(name.lower() for name in names)]
    bare = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in listed]
    if bare != wanted:
        raise MeasurementError(f"{path}: holds {listed}, not {wanted}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 3:
        raise MeasurementError(f"{path}: {len(body) / 8:g} numbers for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, values[:, 1:]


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


WINDOW_PERIODS = 3


def remaining_decay_pa(currents):
    """How far a geometric decay through the last three period currents has still to go, from the ratio of
    their two differences. A trend that does not shrink has no end in sight."""
    first, second = np.diff(np.asarray(currents, float)[-3:])
    if second == 0:
        return 0.0
    if first == 0:
        return math.inf
    ratio = second / first
    return math.inf if ratio >= 1 else abs(second * ratio / (1 - ratio))


def steady_pa(currents, agree_pa=0.005, decay_pa=0.01, where=""):
    """Mean of three consecutive period currents in pA, refused unless they agree within `agree_pa` and
    the remaining decay is below `decay_pa`."""
    currents = np.asarray(currents, float)
    if currents.shape != (WINDOW_PERIODS,) or not np.all(np.isfinite(currents)):
        raise MeasurementError(f"a window needs {WINDOW_PERIODS} finite period currents, got {currents}")
    spread, remaining = float(np.ptp(currents)), remaining_decay_pa(currents)
    if not (spread <= agree_pa and remaining <= decay_pa):
        shown = ", ".join(f"{value:.4f}" for value in currents)
        raise MeasurementError(f"not in steady state{where}: {shown} pA in consecutive periods "
                               f"(spread {spread:.4f} pA, remaining decay {remaining:.4f} pA)")
    return float(currents.mean())


def first_steady(currents, agree_pa=0.005, decay_pa=0.01):
    """Index and mean of the first window of three consecutive period currents that is in steady state.
    Refused, with the last window's figures, when none is."""
    currents = np.asarray(currents, float)
    if len(currents) < WINDOW_PERIODS:
        raise MeasurementError(f"{len(currents)} period currents are too few for a window")
    for index in range(len(currents) - WINDOW_PERIODS + 1):
        try:
            return index, steady_pa(currents[index:index + WINDOW_PERIODS], agree_pa, decay_pa)
        except MeasurementError as error:
            last = error
    raise last


def settled_pa(time, charge, start, period, agree_pa=0.005, decay_pa=0.01):
    """Current in pA of the three whole periods from `start`, refused when they are not in steady state."""
    currents = charge_per_period(time, charge, start, period, WINDOW_PERIODS) / period * 1e12
    return steady_pa(currents, agree_pa, decay_pa, where=f" at {start:.6g} s")


def clock_related_pa(clocked_pa, stopped_pa):
    return clocked_pa - stopped_pa


def worst(values):
    """The value of largest magnitude (its sign kept)."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no finite values to pick the worst of: {values}")
    return max(values, key=abs)
