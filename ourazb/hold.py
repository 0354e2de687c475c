"""Transistor runs shared by the trim search and the sensor model: the hold-mode line and the comparator offset."""

import numpy as np

from . import bench, charge, sweep

VIN_TRIM = 0.85
SETTLE = 9
LINE_CODES = (0, 16, 31)
HELD = 2                  # held periods; the drift is read over the second
COMPARATOR_STEP = 50e-6
COMPARATOR_SPAN = 3e-3
NOISE_V = 0.12e-3         # comparator noise budget; ngspice's devices are silent in transient


PROBE = 10e-3             # IN step before the resample, so the resample charge measures the capacitance


def add_hold_test(schedule, period, code, vin):
    """One normal period at `code`, HELD periods in hold, then a resample against IN moved by PROBE.
    Returns the periods (normal, first held, resample) and the next free period."""
    schedule.add("code", period - 0.1, code)  # inside ph1, before the window opens
    schedule.add("hold", period + 1, 1)
    end = period + 1 + HELD
    schedule.add("vin", end - 0.1, vin + PROBE)  # still in hold: the retimed HOLD falls late in ph2
    schedule.add("hold", end, 0)
    schedule.add("vin", end + 1, vin)
    return (period, period + 1, end), end + 2


def hold_figures(time, nodes, test):
    """Hold-mode current in pA, the capacitance that the resample recharges, and OUT minus IN at the
    start of hold (the pedestal), from the traces qm, xdut.inp, in and out."""
    normal, start, end = test
    normal_charge = bench.window_charges(time, nodes["qm"], normal, 1)[0]
    edges = (np.array([start + 1, end]) + 0.25) * bench.PERIOD
    inp = np.interp(edges, time, nodes["xdut.inp"])
    drift = (inp[1] - inp[0]) / (edges[1] - edges[0])
    sample = (end + 0.6) * bench.PERIOD  # before the retimed HOLD falls
    gap = np.interp(sample, time, nodes["in"]) - np.interp(sample, time, nodes["xdut.inp"])
    if abs(gap) < PROBE / 2:
        raise charge.MeasurementError(f"IN moved only {gap * 1e3:.3f} mV from the held INP before the resample")
    capacitance = (bench.window_charges(time, nodes["qm"], end, 1)[0] - normal_charge) / gap
    first = (start + 1.25) * bench.PERIOD
    pedestal = np.interp(first, time, nodes["out"] - nodes["in"]) - drift * (first - (start + 0.72) * bench.PERIOD)
    return sweep.hold_current_pa(drift, capacitance), capacitance, pedestal


def hold_run(inputs):
    """Hold-mode current, recharged capacitance and pedestal at each line code."""
    schedule = bench.Schedule()
    schedule.add("vin", 0, VIN_TRIM)
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    period, tests = SETTLE, {}
    for code in LINE_CODES:
        tests[code], period = add_hold_test(schedule, period, code, VIN_TRIM)
    schedule.periods = period
    saved = ["qm", "xdut.inp", "in", "out"]
    inputs.simulate("hold_line", "ourazb hold-mode line", bench.buffer_deck(schedule, inputs.vlogic, saved))
    time, nodes = bench.traces(inputs.folder, saved)
    return {code: hold_figures(time, nodes, test) for code, test in tests.items()}


def comparator_offset(inputs):
    """Input offset of the comparator at the trim level, from a staircase of input differences at both swaps."""
    steps = np.arange(-COMPARATOR_SPAN, COMPARATOR_SPAN + COMPARATOR_STEP / 2, COMPARATOR_STEP)
    cycle = 4e-6  # the comparator's input filters settle in about 0.4 us
    points, swaps, strobes = [], [], []
    for index, difference in enumerate(np.concatenate([steps, steps])):
        start = index * cycle
        points += [(start + 1e-9, difference), (start + cycle, difference)]
        swap = inputs.vdd * (index >= len(steps))
        swaps += [(start + 1e-9, swap), (start + cycle, swap)]
        strobes += [(start + 3e-6, 0.0), (start + 3e-6 + 1e-9, inputs.vdd), (start + 3.8e-6, inputs.vdd), (start + 3.8e-6 + 1e-9, 0.0)]
    pwl = lambda pairs: " ".join(f"{time:.9g} {value:.6g}" for time, value in pairs)
    body = f"""
vsupply vdd 0 {{vdd}}
vcommon common 0 {VIN_TRIM}
vdifference plus common pwl({pwl(points)})
rplus plus inp 1k
rminus common inn 1k
vswap swapsource 0 pwl({pwl(swaps)})
rswap swapsource swap 1k
vstrobe strobesource 0 pwl(0 0 {pwl(strobes)})
rstrobe strobesource strobe 200
xcompare vdd 0 inp inn strobe swap q comparator
cq q 0 20f
.control
save v(q)
tran 2n {2 * len(steps) * cycle:.9g}
wrdata decisions.txt v(q)
.endc
"""
    inputs.simulate("comparator", "comparator offset staircase", body)
    time, data = charge.load_trace(inputs.folder / "decisions.txt")
    decided = np.interp(np.arange(2 * len(steps)) * cycle + 3.7e-6, time, data[:, 0]) > inputs.vdd / 2
    first, second = decided[: len(steps)], decided[len(steps):]
    # swap 0: q = 1 above -offset; swap 1: q = 1 below +offset
    if not first[-1] or first[0] or second[-1] or not second[0]:
        raise bench.BenchError("the comparator staircase did not cross its threshold")
    return float((steps[np.argmax(second == 0)] - steps[np.argmax(first)]) / 2)
