"""Drift sensor and SAR search, as the trim logic and the comparator see them."""

import math
from dataclasses import dataclass

import numpy as np

PERIOD = 62.5e-6
WINDOW_PERIODS = 512  # one decision of the trim logic, sample and hold
SAMPLE_PERIODS = 8    # HOLD rises at this count
HOLD_PERIODS = WINDOW_PERIODS - SAMPLE_PERIODS - 1  # retimed HOLD rise to retimed STROBE at the last count
# The comparator's preamplifier stores OUT minus IN, with its own offset, until the retime cell's release
# at the eighth tick after HOLD (a chain of eight flops), so the pedestal of HOLD's edge and whatever OUT
# minus IN did before the release are stored away. The decision sees the drift from release to strobe.
RELEASE_PERIODS = 8
SEEN_PERIODS = HOLD_PERIODS - RELEASE_PERIODS
RESET_CODE = 16
BOLTZMANN = 1.380649e-23


def charge_noise_v(hold_f, kelvin, node_f, periods=SEEN_PERIODS):
    """Random charge that S1, S3 and S2 move onto CH from release to strobe, kT*C_A each period, as a
    voltage on CH."""
    return math.sqrt(periods * BOLTZMANN * kelvin * node_f) / hold_f


@dataclass
class Sensor:
    hold_f: float              # CH plus the parasitics of INP
    offset_v: float = 0.0      # comparator offset, referred to its input
    noise_v: float = 0.0       # comparator noise, rms per decision
    pedestal_v: float = 0.0    # a change of OUT minus IN after the release that the current does not make
    periods: int = SEEN_PERIODS

    def drift_v(self, current_pa):
        """OUT minus IN at the strobe. Current into IN discharges CH, so OUT falls."""
        return -current_pa * 1e-12 * self.periods * PERIOD / self.hold_f + self.pedestal_v

    def decide(self, current_pa, swap, rng=None):
        """The comparator's q: OUT above IN in window 1, IN above OUT in window 2."""
        seen = self.drift_v(current_pa)
        noise = rng.normal(0.0, self.noise_v) if rng is not None and self.noise_v > 0 else 0.0
        return bool(((-seen if swap else seen) + self.offset_v + noise) > 0.0)


def search(current_of_code, sensor, rng=None):
    """The SAR's five bits: clear a bit only when OUT sat below IN in both windows."""
    code = RESET_CODE
    for bit in range(4, -1, -1):
        first = sensor.decide(current_of_code(code), swap=False, rng=rng)
        second = sensor.decide(current_of_code(code), swap=True, rng=rng)
        if not first and second:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def line_through(codes, currents):
    """Input current against code, piecewise linear through the measured codes."""
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    order = np.argsort(codes)
    return lambda code: float(np.interp(code, codes[order], currents[order]))


def resolution_pa(sensor, trials=200, seed=1, steps=np.concatenate([np.arange(0.01, 1.0, 0.01), np.arange(1.0, 10.01, 0.1)])):
    """Smallest |current| whose sign both windows decide correctly in every trial, both signs."""
    rng = np.random.default_rng(seed)
    for current in steps:
        right = True
        for sign in (1.0, -1.0):
            for _ in range(trials):
                first = sensor.decide(sign * current, swap=False, rng=rng)
                second = sensor.decide(sign * current, swap=True, rng=rng)
                if (first, second) != ((False, True) if sign > 0 else (True, False)):
                    right = False
                    break
            if not right:
                break
        if right:
            return float(current)
    return float("inf")
