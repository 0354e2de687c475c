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


def test_steady_current_is_settled():
    time, q = ripple_trace(0.37e-12)
    assert charge.settled_pa(time, q, 3 * PERIOD + 10e-6, PERIOD) == pytest.approx(0.37, abs=1e-4)
    time, q = ripple_trace(-0.74e-12)
    assert charge.settled_pa(time, q, 3 * PERIOD + 10e-6, PERIOD) == pytest.approx(-0.74, abs=1e-4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_current_is_refused(sign):
    # 1 pA decaying by a quarter a period: consecutive periods differ by far more than 0.005 pA
    time, q = ripple_trace(0.0)
    q = q + sign * 1e-12 * PERIOD * (1 - 0.75 ** (time / PERIOD)) / (1 - 0.75)
    with pytest.raises(charge.MeasurementError, match="not in steady state"):
        charge.settled_pa(time, q, 3 * PERIOD + 10e-6, PERIOD)


def decaying(current, remaining, ratio, periods=12):
    """A meter trace whose current approaches `current`, `remaining` pA away at t = 0 and shrinking by
    `ratio` a period."""
    time, q = ripple_trace(current, periods=periods)
    rate = math.log(ratio) / PERIOD
    return time, q + remaining * 1e-12 * (np.exp(rate * time) - 1) / rate


def test_three_percent_decay_is_refused_although_periods_agree():
    # 0.17 pA from its end after 3 periods, so consecutive periods move by about 0.005 pA
    time, q = decaying(0.3e-12, 0.17 / 0.97 ** 3.5, 0.97)
    currents = charge.charge_per_period(time, q, 3 * PERIOD, PERIOD, 3) / PERIOD * 1e12
    assert np.ptp(currents) < 0.011 and abs(np.diff(currents)).max() < 0.0055
    assert charge.remaining_decay_pa(currents) == pytest.approx(0.16, abs=0.01)
    with pytest.raises(charge.MeasurementError, match="remaining decay"):
        charge.settled_pa(time, q, 3 * PERIOD, PERIOD)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fast_decay_nearly_done_is_settled(sign):
    # halving a period, 0.004 pA left at the window: agreement and remaining decay both hold
    time, q = decaying(0.2e-12, sign * 0.004 * 2 ** 3, 0.5)
    excess = 0.004 * (1 + 0.5 + 0.25) / 3 * 0.5 / math.log(2)  # each period's mean of the exponential
    assert charge.settled_pa(time, q, 3 * PERIOD, PERIOD) == pytest.approx(0.2 + sign * excess, abs=2e-5)


def test_linear_drift_is_refused():
    time, q = ripple_trace(0.2e-12)
    q = q + 0.001e-12 * time ** 2 / (2 * PERIOD)  # 0.001 pA more each period, with no end
    with pytest.raises(charge.MeasurementError, match="remaining decay"):
        charge.settled_pa(time, q, 3 * PERIOD, PERIOD)


def test_remaining_decay_known_answers():
    assert charge.remaining_decay_pa([1.0, 0.5, 0.25]) == pytest.approx(0.25)
    assert charge.remaining_decay_pa([-1.0, -0.5, -0.25]) == pytest.approx(0.25)
    # ringing that halves: -0.25 then +0.125 then -0.0625 ... sums to 0.0417 past the last
    assert charge.remaining_decay_pa([0.0, 0.5, 0.25]) == pytest.approx(0.25 * 0.5 / 1.5)
    assert charge.remaining_decay_pa([0.3, 0.3, 0.3]) == 0.0
    assert charge.remaining_decay_pa([0.3, 0.3, 0.31]) == math.inf
    assert charge.remaining_decay_pa([0.3, 0.31, 0.33]) == math.inf


def test_first_steady_window_is_found_in_order():
    # a trend that does not shrink is refused, a small alternation is not
    currents = [1.0, 0.5, 0.25, 0.2501, 0.2502, 0.2501, 0.25]
    assert charge.first_steady(currents) == (3, pytest.approx(0.25013, abs=1e-5))
    with pytest.raises(charge.MeasurementError, match="not in steady state"):
        charge.first_steady(currents[:4])
    with pytest.raises(charge.MeasurementError, match="too few"):
        charge.first_steady([0.1, 0.1])
    with pytest.raises(charge.MeasurementError, match="finite"):
        charge.steady_pa([0.1, float("nan"), 0.1])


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


def switched_current(tmp_path, step, source):
    body = (CASES / "switched_capacitor.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".param step=0.3m source=1k", f".param step={step} source={source}")
    folder = tmp_path / f"switched_{step}_{source}"
    spice.run(f"{title}\n{spice.typical_header(spice.BENCH)}{rest}", folder)
    time, q = charge.load_trace(folder / "meter.txt")
    return charge.settled_pa(time, q[:, 0] * 1e-12, 12.25 * PERIOD, PERIOD)


def switched_answer_pa(step, source, hold=2e-12, switched=1e-12, taking=29.252e-6):
    """f*C*V of the switched capacitor in periodic steady state. The capacitor shares its charge with the
    hold capacitor when it connects, both recharge through the source while it stays connected, and the
    hold capacitor alone recharges for the rest of the period. Returns the current for unit IN."""
    low = 1.0 - step
    join = np.exp(-taking / (source * (hold + switched)))
    alone = np.exp(-(PERIOD - taking) / (source * hold))
    share = hold / (hold + switched)
    # before = 1 + (end - 1)*alone, end = 1 + (share*before + (1 - share)*low - 1)*join
    end = (1 + (share * (1 - alone) + (1 - share) * low - 1) * join) / (1 - share * alone * join)
    return switched * (end - low) / PERIOD * 1e12


@pytest.mark.parametrize("source", [1e3, 10e6], ids=["1k", "10meg"])
def test_switched_capacitor_gives_f_c_v(tmp_path, source):
    # The difference of the two signs cancels the switches' own charge.
    step = 0.3e-3
    up = switched_current(tmp_path, step, source)
    down = switched_current(tmp_path, -step, source)
    expected = switched_answer_pa(step, source) - switched_answer_pa(-step, source)
    assert up - down == pytest.approx(expected, rel=0.005)


def test_switched_answer_limits():
    # a stiff source gives f*C*V exactly; 10 MOhm gives less
    assert switched_answer_pa(0.3e-3, 1e-3) == pytest.approx(4.8, rel=1e-9)
    assert 0.8 * 4.8 < switched_answer_pa(0.3e-3, 10e6) < 4.8


# BINARY RAW FILES

def raw_file(path, names, rows, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names) + 1}",
              f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, "<f8").tobytes())
    return path


def test_raw_file_is_read_in_order(tmp_path):
    rows = [[0.0, 1.0, -1.0], [1e-6, 2.0, -2.0], [2e-6, 3.0, -4.0]]
    time, data = charge.load_raw(raw_file(tmp_path / "a.raw", ["qm", "xdut.inp"], rows), ["qm", "xdut.inp"])
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(data[:, 0]) == [1.0, 2.0, 3.0] and list(data[:, 1]) == [-1.0, -2.0, -4.0]


def test_raw_file_with_other_vectors_fails(tmp_path):
    rows = [[0.0, 1.0, -1.0], [1e-6, 2.0, -2.0], [2e-6, 3.0, -4.0]]
    path = raw_file(tmp_path / "a.raw", ["qm", "xdut.inp"], rows)
    with pytest.raises(charge.MeasurementError, match="holds"):
        charge.load_raw(path, ["xdut.inp", "qm"])


def test_truncated_or_missing_raw_file_fails(tmp_path):
    rows = [[0.0, 1.0], [1e-6, 2.0], [2e-6, 3.0]]
    path = raw_file(tmp_path / "a.raw", ["qm"], rows)
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(charge.MeasurementError, match="numbers"):
        charge.load_raw(path, ["qm"])
    with pytest.raises(charge.MeasurementError, match="no such"):
        charge.load_raw(tmp_path / "absent.raw", ["qm"])
    with pytest.raises(charge.MeasurementError, match="real"):
        charge.load_raw(raw_file(tmp_path / "c.raw", ["qm"], rows, flags="complex"), ["qm"])
