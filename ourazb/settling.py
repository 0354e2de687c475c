"""Bias settling after a supply ramp: ready rising and vref inside its band, with a dead bias failing."""

import math
from dataclasses import dataclass

import numpy as np

from .charge import MeasurementError


@dataclass
class Settling:
    vref: float          # mean over the final window
    ready: float         # last rise of ready through half the supply, s from t = 0
    vref_in_band: float  # vref last outside its band, s from t = 0 (the ramp's end if never after it)
    settle: float        # from the ramp's end to the later of the two, never negative


def settle(time, vref, ready, supply, ramp_end, final_from, window, band):
    """Settling of one power-up. `window` is (low, high) of the design's vref; `band` the relative band
    around vref's final mean, taken from `final_from` to the end. A run whose ready is not high at the end,
    or whose vref ends outside the window, fails."""
    time, vref, ready = (np.asarray(trace, dtype=float) for trace in (time, vref, ready))
    if not (time.ndim == vref.ndim == ready.ndim == 1) or not len(time) == len(vref) == len(ready):
        raise MeasurementError("time, vref and ready must be traces of one length")
    if len(time) < 3 or not all(np.all(np.isfinite(trace)) for trace in (time, vref, ready)):
        raise MeasurementError("vref or ready trace is short or not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if not (math.isfinite(supply) and supply > 0 and 0 < band < 1 and 0 < window[0] < window[1]):
        raise MeasurementError(f"bad limits: supply {supply}, band {band}, window {window}")
    if not time[0] <= ramp_end < final_from < time[-1]:
        raise MeasurementError(f"ramp end {ramp_end:.6g} s and final window from {final_from:.6g} s do not fit the "
                               f"trace {time[0]:.6g} to {time[-1]:.6g} s")

    high = ready > 0.5 * supply
    if not high[-1]:
        raise MeasurementError(f"ready is low at the end ({ready[-1]:.3f} V): the bias never came up")
    low = np.nonzero(~high)[0]
    rise = time[low[-1] + 1] if len(low) else time[0]

    # time-weighted, because the steps crowd at the clock edges
    final = time >= final_from
    span = time[final]
    level = float(np.trapezoid(vref[final], span) / (span[-1] - span[0]))
    if not window[0] <= level <= window[1]:
        raise MeasurementError(f"vref ends at {level:.4f} V, outside its window {window[0]:.3f} to {window[1]:.3f} V")
    outside = np.nonzero(np.abs(vref - level) > band * level)[0]
    entered = max(time[outside[-1]], ramp_end) if len(outside) else ramp_end
    if np.any(outside >= np.argmax(final)):
        raise MeasurementError(f"vref leaves its {band:.0%} band inside the final window (at {time[outside[-1]]:.6g} s)")
    return Settling(level, rise, entered, max(rise, entered) - ramp_end)
