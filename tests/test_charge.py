import math
from pathlib import Path

import numpy as np
import pytest

from ourazb import charge, spice

CASES = Path(__file__).parent / "cases"
PERIOD = 62.5e-6


def ripple_trace(current, periods=12, points=4000, ripple=2e-15):
    """A meter trace with a steady current and a large periodic ripple."""
    time = np.linspace(0.0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD) % 1.0
    q = current * time + ripple * (phase > 0.5) + 0.3 * ripple * np.sin(2 * math.pi * phase)
    return time, q


# KNOWN SIGNALS

def test_known_current_is_recovered():
    time, q = ripple_trace(0.37e-12)
    assert charge.current_pa(time, q, 2 * PERIOD + 10e-6, PERIOD, 8) == pytest.approx(0.37, abs=1e-4)


def test_factor_of_two_and_sign_are_seen():
    time, q = ripple_trace(-0.74e-12)
    value = charge.current_pa(time, q, 2 * PERIOD + 10e-6, PERIOD, 8)
    assert value == pytest.approx(-0.74, abs=1e-4)
    assert abs(value - (-0.37)) > 0.3 and abs(value - 0.74) > 1.0


def test_partial_period_would_show_ripple():
    time, q = ripple_trace(0.0)
    whole = charge.current_pa(time, q, 2 * PERIOD + 10e-6, PERIOD, 4)
    assert whole == pytest.approx(0.0, abs=1e-6)
    shifted = np.diff(np.interp([10e-6, 10e-6 + 0.5 * PERIOD], time, q))[0] / PERIOD * 1e12
    assert abs(shifted) > 1.0


def test_clock_related_subtracts_stopped():
    assert charge.clock_related_pa(0.52, 0.02) == pytest.approx(0.50)
    assert charge.clock_related_pa(0.02, 0.52) == pytest.approx(-0.50)


def test_worst_in_both_orders():
    assert charge.worst([0.3, -0.8, 0.5]) == -0.8
    assert charge.worst([0.5, -0.8, 0.3]) == -0.8
    assert charge.worst([-0.2, 0.9]) == 0.9
    assert charge.worst([0.9, -0.2]) == 0.9


# BAD INPUT

def test_missing_trace_fails(tmp_path):
    with pytest.raises(charge.MeasurementError):
        charge.load_trace(tmp_path / "absent.txt")


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "meter.txt"
    path.write_text("0 0\n1e-6 1e-15\n2e-6 nonsense\n3e-6 2e-15\n")
    with pytest.raises(charge.MeasurementError):
        charge.load_trace(path)


def test_window_outside_trace_fails():
    time, q = ripple_trace(0.1e-12, periods=3)
    with pytest.raises(charge.MeasurementError):
        charge.current_pa(time, q, 10e-6, PERIOD, 5)


def test_worst_of_nothing_fails():
    with pytest.raises(charge.MeasurementError):
        charge.worst([])
    with pytest.raises(charge.MeasurementError):
        charge.worst([0.1, float("nan")])


# NGSPICE KNOWN ANSWERS

def network_current(tmp_path, inject, clocked, options=spice.STARTING):
    body = (CASES / "capacitor_network.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".param inject=0 clocked=1", f".param inject={inject} clocked={clocked}")
    folder = tmp_path / f"run_{inject}_{clocked}"
    spice.run(f"{title}\n{spice.typical_header(options)}{rest}", folder)
    time, q = charge.load_trace(folder / "meter.txt")
    q = q[:, 0] * 1e-12  # 1 pF meter, 1 V per pC
    return charge.current_pa(time, q, 10e-6 + 2 * PERIOD + 20e-6, PERIOD, 6)


@pytest.fixture(scope="module", params=[spice.STARTING, spice.BENCH], ids=["starting", "bench"])
def options(request):
    return request.param


@pytest.fixture(scope="module")
def stopped(tmp_path_factory, options):
    return network_current(tmp_path_factory.mktemp("stopped"), 0, 0, options)


def test_clocked_capacitors_draw_nothing(tmp_path, stopped, options):
    clocked = network_current(tmp_path, 0, 1, options)
    assert charge.clock_related_pa(clocked, stopped) == pytest.approx(0.0, abs=0.002)


def test_injected_current_is_recovered(tmp_path, stopped, options):
    clocked = network_current(tmp_path, "10f", 1, options)
    assert charge.clock_related_pa(clocked, stopped) == pytest.approx(0.01, abs=0.002)


def test_doubled_injection_reads_double(tmp_path, stopped, options):
    clocked = network_current(tmp_path, "20f", 1, options)
    assert charge.clock_related_pa(clocked, stopped) == pytest.approx(0.02, abs=0.002)
