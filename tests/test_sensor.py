import re
from pathlib import Path

import numpy as np
import pytest

from ourazb import sensor

HOLD = 2.5e-12


def linear(zero, step=0.2):
    return lambda code: step * (code - zero)


@pytest.mark.parametrize("zero, expected", [(3.3, {3, 4}), (27.8, {27, 28}), (10.5, {10, 11}), (16.2, {16, 17})])
def test_search_lands_next_to_zero(zero, expected):
    assert sensor.search(linear(zero), sensor.Sensor(HOLD)) in expected


def test_search_clips_at_the_span_ends():
    assert sensor.search(linear(-3.0), sensor.Sensor(HOLD)) == 0
    assert sensor.search(linear(40.0), sensor.Sensor(HOLD)) == 31


def test_reversed_slope_runs_away():
    assert sensor.search(linear(10.5, step=-0.2), sensor.Sensor(HOLD)) in (0, 31)


def test_offset_beyond_every_drift_keeps_every_bit():
    assert sensor.search(linear(3.3), sensor.Sensor(HOLD, offset_v=0.2)) == 31


def test_drift_sign_and_size():
    # 0.1 pA over the 495 periods from release to strobe on 2.5 pF is 1.24 mV, OUT falling
    assert sensor.Sensor(HOLD).drift_v(0.1) == pytest.approx(-1.2375e-3, rel=1e-3)
    assert sensor.Sensor(HOLD).drift_v(-0.2) == pytest.approx(2.475e-3, rel=1e-3)
    assert sensor.Sensor(HOLD, periods=503).drift_v(0.1) == pytest.approx(-1.2575e-3, rel=1e-3)


def test_decisions_swap():
    probe = sensor.Sensor(HOLD)
    assert (probe.decide(0.5, False), probe.decide(0.5, True)) == (False, True)
    assert (probe.decide(-0.5, False), probe.decide(-0.5, True)) == (True, False)


def test_resolution_grows_with_offset():
    clean = sensor.resolution_pa(sensor.Sensor(HOLD, noise_v=0.12e-3), trials=50)
    offset = sensor.resolution_pa(sensor.Sensor(HOLD, offset_v=1.0e-3, noise_v=0.12e-3), trials=50)
    assert clean < 0.1 < offset
    # offset plus about four sigma of noise, over 12.4 mV per pA
    assert offset == pytest.approx((1.0e-3 + 0.45e-3) / 12.375e-3, abs=0.02)


def test_line_through_in_either_order():
    forward = sensor.line_through([0, 16, 31], [-3.0, 0.2, 3.3])
    backward = sensor.line_through([31, 0, 16], [3.3, -3.0, 0.2])
    assert forward(8) == pytest.approx(-1.4) and backward(8) == pytest.approx(-1.4)


def test_charge_noise_known_value():
    # 495 periods of kT*0.25 pF at 300 K on 2 pF is 0.358 mV rms
    assert sensor.charge_noise_v(2e-12, 300.0, 0.25e-12) == pytest.approx(0.3580e-3, rel=1e-3)
    assert sensor.charge_noise_v(4e-12, 300.0, 0.25e-12) == pytest.approx(0.3580e-3 / 2, rel=1e-3)
    assert sensor.charge_noise_v(2e-12, 300.0, node_f=1e-12) == pytest.approx(2 * 0.3580e-3, rel=1e-3)
    assert sensor.charge_noise_v(2e-12, 300.0, 0.25e-12, periods=503) == pytest.approx(0.3609e-3, rel=1e-3)


def test_window_matches_the_trim_logic():
    # the model's hold time is the logic's window less its sample periods and the strobe count
    text = (Path(__file__).parent.parent / "rtl" / "trim_sar.sv").read_text()
    parameters = dict(re.findall(r"parameter int (\w+) = (\d+)", text))
    assert int(parameters["WINDOW_PERIODS"]) == sensor.WINDOW_PERIODS
    assert int(parameters["SAMPLE_PERIODS"]) == sensor.SAMPLE_PERIODS
    assert sensor.HOLD_PERIODS == 503


def test_release_matches_the_retime_chain():
    # the preamplifier leaves reset at the last flop of the retime cell's release chain
    text = (Path(__file__).parent.parent / "cells" / "retime.spice").read_text()
    chain = re.findall(r"^Xcount(\d+) ", text, flags=re.M)
    assert len(chain) == sensor.RELEASE_PERIODS
    assert re.search(rf"^Xcount{sensor.RELEASE_PERIODS} \S+ holdr release ", text, flags=re.M)
    assert sensor.SEEN_PERIODS == 495


def test_a_pedestal_before_the_release_does_not_move_a_decision():
    # the trim search leaves the pedestal out; one left in would read as a current
    stored = sensor.Sensor(HOLD)
    counted = sensor.Sensor(HOLD, pedestal_v=-0.6e-3)
    assert sensor.resolution_pa(stored, trials=20) < sensor.resolution_pa(counted, trials=20)
    assert (stored.decide(0.02, False), stored.decide(0.02, True)) == (False, True)
    assert (counted.decide(-0.02, False), counted.decide(-0.02, True)) == (False, True)
