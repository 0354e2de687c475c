"""Hold-mode runs of the drift sensor: the hold tests, the line through codes 0, 16 and 31, and the comparator offset."""

import numpy as np

from . import bench, charge

VIN_TRIM = 0.85
LINE_CODES = (16, 0, 31)   # in the order they run: power-up leaves the buffer at code 16
SHORT, LONG = 1, 2        # held periods of the two holds at each code
COMPARATOR_STEP = 10e-6
COMPARATOR_COARSE = 100e-6
COMPARATOR_SPAN = 0.5e-3  # the stored offset leaves tens of uV; a wider threshold is a fault
STAIR_CYCLE = 400e-6      # one staircase decision
STAIR_RESET = 100e-6      # reset before each release; the preamplifier then has 270 us, about its time constant
CAPACITANCE_RANGE = (1e-12, 15e-12)  # CH is 2 pF; outside this INP is not what was drawn


REQUEST = 0.05   # HOLD is asked for this far into a period, after a paused run's mark; it is retimed to mid ph2


def add_hold_test(schedule, period):
    """A short and a long hold from `period`, each followed by a resample. Returns the periods (short
    resample, long start, long resample) and the next free period."""
    schedule.add("hold", period + REQUEST, 1)
    schedule.add("hold", period + REQUEST + SHORT, 0)
    start = period + 1 + SHORT
    schedule.add("hold", start + REQUEST, 1)
    schedule.add("hold", start + REQUEST + LONG, 0)
    return (period + SHORT, start, start + LONG), start + LONG + 1


def _drift(time, nodes, test):
    """INP's slope in the long hold, from two points a period apart at the same phase of the clock."""
    _, start, end = test
    edges = (np.array([start + 1, end]) + 0.25) * bench.PERIOD
    inp = np.interp(edges, time, nodes["xdut.inp"])
    drift = (inp[1] - inp[0]) / (edges[1] - edges[0])
    if drift == 0:
        raise charge.MeasurementError("INP did not move in hold")
    return drift


def hold_figures(time, nodes, test):
    """Hold-mode current in pA and OUT minus IN at the start of the hold (the pedestal), from the traces qm,
    xdut.inp, in and out. The current is the extra charge that the resample after the long hold draws over
    the one after the short hold: the switch charges and the pedestal are the same in both and cancel."""
    short, start, end = test
    recharge = [bench.window_charges(time, nodes["qm"], resample, 1)[0] for resample in (short, end)]
    current = (recharge[1] - recharge[0]) / ((LONG - SHORT) * bench.PERIOD)
    drift = _drift(time, nodes, test)
    first = (start + 1.25) * bench.PERIOD
    pedestal = np.interp(first, time, nodes["out"] - nodes["in"]) - drift * (first - (start + 0.72) * bench.PERIOD)
    return current * 1e12, pedestal


def line_capacitance(time, nodes, tests, codes=(0, 31), agree=0.05):
    """INP's capacitance in hold: the charge that the long hold's resample puts back for one held period
    over INP's slope in that hold, at the two ends of the line, where the current is a few pA. The two
    must agree within `agree` of their mean."""
    values = []
    for code in codes:
        current, _ = hold_figures(time, nodes, tests[code])
        values.append(-current * 1e-12 / _drift(time, nodes, tests[code]))
    low, high = CAPACITANCE_RANGE
    mean = float(np.mean(values))
    shown = " and ".join(f"{value * 1e12:.3f}" for value in values)
    if not all(low <= value <= high for value in values):
        raise charge.MeasurementError(f"INP's hold capacitance reads {shown} pF, outside {low * 1e12:g} to {high * 1e12:g} pF")
    if abs(values[0] - values[1]) > agree * mean:
        raise charge.MeasurementError(f"INP's hold capacitance reads {shown} pF at codes {codes[0]} and {codes[1]}")
    return mean


def line_figures(time, nodes, tests):
    """Hold-mode current and pedestal at each line code."""
    return {code: hold_figures(time, nodes, test) for code, test in tests.items()}


def staircase(inputs, first, second, name):
    """The comparator's decisions at each input difference, the first list at swap 0, the second at swap 1.
    Each decision is a window in small: the preamplifier stores a zero difference, leaves reset, and the
    latch decides after the difference is applied. Each list is led by a decision at the low end of the
    span, which is dropped, so that the first decision after the start or after a swap is never read."""
    lead = [-COMPARATOR_SPAN]
    steps = np.concatenate([lead, first, lead, second])
    points, swaps, releases, strobes = [], [], [], []
    for index, difference in enumerate(steps):
        start = index * STAIR_CYCLE
        release, applied, strobe = start + STAIR_RESET, start + STAIR_RESET + 10e-6, start + STAIR_CYCLE - 20e-6
        points += [(start + 1e-9, 0.0), (applied, 0.0), (applied + 1e-9, difference), (start + STAIR_CYCLE, difference)]
        swap = inputs.vdd * (index > len(first))
        swaps += [(start + 1e-9, swap), (start + STAIR_CYCLE, swap)]
        releases += [(release, 0.0), (release + 1e-9, inputs.vdd), (strobe + 10e-6, inputs.vdd), (strobe + 10e-6 + 1e-9, 0.0)]
        strobes += [(strobe, 0.0), (strobe + 1e-9, inputs.vdd), (strobe + 0.8e-6, inputs.vdd), (strobe + 0.8e-6 + 1e-9, 0.0)]
    pwl = lambda pairs: " ".join(f"{time:.9g} {value:.6g}" for time, value in pairs)
    body = f"""
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias vref ready bias_reference
vcommon common 0 {VIN_TRIM}
vdifference plus common pwl({pwl(points)})
rplus plus inp 1k
rminus common inn 1k
vswap swapsource 0 pwl({pwl(swaps)})
rswap swapsource swap 1k
vrelease releasesource 0 pwl(0 0 {pwl(releases)})
rrelease releasesource release 1k
vstrobe strobesource 0 pwl(0 0 {pwl(strobes)})
rstrobe strobesource strobe 200
xcompare vdd 0 inp inn strobe swap release pbias q comparator
cq q 0 20f
.control
save v(q) v(ready)
tran 0.5u {len(steps) * STAIR_CYCLE:.9g}
wrdata {name}.txt v(q) v(ready)
.endc
"""
    inputs.simulate(name, "comparator offset staircase", body)
    time, data = charge.load_trace(inputs.folder / f"{name}.txt", columns=4)
    if np.interp(STAIR_RESET, time, data[:, 2]) < inputs.vdd / 2:
        raise bench.BenchError("the bias reference was not ready at the first release")
    decided = np.interp(np.arange(len(steps)) * STAIR_CYCLE + STAIR_CYCLE - 20e-6 + 0.7e-6, time, data[:, 0]) > inputs.vdd / 2
    return decided[1: len(first) + 1], decided[len(first) + 2:]


def thresholds(decide):
    """Lowest difference on the fine grid at which swap 0 decides 1, and at which swap 1 decides 0. A coarse
    staircase over the whole span finds the step, and a fine one between its neighbours places it."""
    grid = np.arange(-COMPARATOR_SPAN, COMPARATOR_SPAN + COMPARATOR_COARSE / 2, COMPARATOR_COARSE)
    first, second = decide(grid, grid)
    # swap 0: q = 1 above -offset; swap 1: q = 1 below +offset
    if not first[-1] or first[0] or second[-1] or not second[0]:
        raise bench.BenchError("the comparator staircase did not cross its threshold")
    between = COMPARATOR_STEP * np.arange(1, round(COMPARATOR_COARSE / COMPARATOR_STEP) + 1)
    rise, fall = grid[np.argmax(first) - 1] + between, grid[np.argmax(~second) - 1] + between
    first, second = decide(rise, fall)
    if not first.any() or second.all():
        raise bench.BenchError("the fine staircase did not cross the threshold of the coarse one")
    return float(rise[np.argmax(first)]), float(fall[np.argmax(~second)])


def comparator_offset(inputs):
    """Input offset of the comparator at the trim level, from staircases of input differences at both swaps."""
    runs = iter(("comparator_coarse", "comparator_fine"))
    low, high = thresholds(lambda first, second: staircase(inputs, first, second, next(runs)))
    return (high - low) / 2
