"""Trim search of one sample in one paused transient: the hold-mode line at codes 16, 0 and 31, the SAR
against the sensor model, then the chosen code in normal mode at three input levels, 0.2 V through 10 MOhm
and the others through 1 kOhm, each clocked window followed by its own clock-stopped one. With
--high-impedance the record also holds the chosen code and reads every level from both sources; that
record is a make target, not a CI run."""

import os
import sys

import numpy as np

from ourazb import bench, charge, hold, sensor, sensor_inputs

LEVELS = (hold.VIN_TRIM, 0.2, 1.5)
SAVED = ["qm", "xdut.inp", "in", "out", "xdut.nullp", "xdut.vref"]

# Source of each CI window. Through 1 kOhm, consecutive periods at 0.2 V differed by up to 0.0135 pA with
# no trend in tt sample 2 (in two runs) while OUT minus IN stayed within 0.01 uV, so that level is read
# through 10 MOhm, which smooths the source current. The record reads every level from both.
SOURCE = {hold.VIN_TRIM: 0, 0.2: 1, 1.5: 0}

# The run powers up at code 16 and 0.85 V, and the phases start five and a half periods in. Every window
# slides one period at a time from its first possible period until three periods are in steady state, at
# most SLIDE times, so each sample waits as long as its own loop needs.
POWER_UP = 10
CODE_WAIT = 2          # periods between a code change and its holds where no window is read
LINE_START = 11        # the first hold: with the sinks preset the current is steady from about period 10
SLIDE = 18
STOPPED_AFTER = 2      # the first clock-stopped window starts this many periods after the clock stops
PERIODS = 420          # the transient's length, never reached; alter takes at most about 490 PWL points


class Search:
    """The paused whole-buffer run and the windows read from it."""

    def __init__(self, paused, schedule):
        self.paused, self.schedule = paused, schedule
        self.time = self.nodes = None
        self.period = None   # the period in which the run stands, a little past its quarter point

    def to(self, period):
        self.time, self.nodes = self.paused.run_to(period)
        self.period = period
        return self.time, self.nodes

    def currents(self, first, count):
        return bench.period_currents(self.time, self.nodes["qm"], first, count)

    def null_mv(self, periods):
        """The null correction (nullp minus vref) in the hold of each period, where the integrator rests."""
        times = (np.asarray(periods) + 0.75) * bench.PERIOD
        return np.interp(times, self.time, self.nodes["xdut.nullp"] - self.nodes["xdut.vref"]) * 1e3

    def window(self, name, changed, first, slide=SLIDE):
        """The first window of three periods from `first` on that is in steady state, sliding a period at a
        time. Prints its current, where it started, OUT minus IN at its end and the loop gain that the null
        correction shows after the change at period `changed`. Returns (first period, current)."""
        for start in range(first, first + slide + 1):
            self.to(start + charge.WINDOW_PERIODS)
            try:
                value = charge.steady_pa(self.currents(start, charge.WINDOW_PERIODS), where=f" in window {name}")
            except charge.MeasurementError as error:
                if start == first + slide:
                    raise charge.MeasurementError(f"{error}, {slide} periods after its first possible one") from None
                continue
            end = (start + charge.WINDOW_PERIODS + 0.25) * bench.PERIOD
            print(f"{name}_first = {start}")
            print(f"{name}_waited = {start - changed}")
            print(f"{name}_error_mv = {float(np.interp(end, self.time, self.nodes['out'] - self.nodes['in'])) * 1e3:.4f}")
            if self.schedule.running(start):
                gain = loop_gain(self.null_mv(range(int(changed), start + charge.WINDOW_PERIODS)))
                if gain is not None:
                    print(f"{name}_loop_gain = {gain:.3f}")
            return start, value

    def stop_clock(self):
        """Hold the clock low from the next period on; returns that period."""
        stop = self.period + 1
        self.schedule.stops.append((stop, PERIODS))
        return stop

    def restart_clock(self):
        """Start the clock again from the next period; returns that period."""
        first, _ = self.schedule.stops[-1]
        self.schedule.stops[-1] = (first, self.period + 1)
        return self.period + 1


def loop_gain(null_mv):
    """1 minus the mean ratio of consecutive steps of the null correction, over the steps after a change
    that stand clear of the settled wobble (a fiftieth of the first step). None when there are fewer than
    two."""
    steps = np.diff(null_mv)
    if len(steps) < 2 or steps[0] == 0:
        return None
    clear = np.abs(steps) > 0.02 * abs(steps[0])
    last = np.argmin(clear) if not clear.all() else len(steps)
    if last < 2:
        return None
    ratios = steps[1:last] / steps[:last - 1]
    return float(1 - np.mean(ratios))


def sample_sensor(line, capacitance, offset, comparator_noise, node_f):
    """The sensor model with this sample's hold capacitance, comparator offset and noise and node A. The
    pedestal of HOLD's edge is printed but left out: the preamplifier stores it with OUT minus IN at the
    release."""
    pedestal = float(np.mean([value[1] for value in line.values()]))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    charge_noise = sensor.charge_noise_v(capacitance, kelvin, node_f=node_f)
    print(f"hold_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"charge_noise_mv = {charge_noise * 1e3:.4f}")
    return sensor.Sensor(capacitance, offset_v=offset, noise_v=float(np.hypot(comparator_noise, charge_noise)))


def window_name(source, level):
    return f"{['1k', '10meg'][source]}_{level:g}v".replace(".", "p")


def order(high_impedance=False):
    """The (source, level) of every normal-mode window in the order it runs; the trim level first."""
    return [(source, level) for level in LEVELS for source in ((0, 1) if high_impedance else (SOURCE[level],))]


def start_schedule():
    """Power-up at code 16 and the trim level."""
    schedule = bench.Schedule(periods=PERIODS, marks=True)
    schedule.add("vin", 0, hold.VIN_TRIM)
    schedule.add("source", 0, 0)
    schedule.add("hold", 0, 0)
    schedule.add("code", 0, sensor.RESET_CODE)
    return schedule


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--high-impedance"]):
        raise bench.BenchError(f"unknown arguments {arguments}; the only one is --high-impedance")
    record = bool(arguments)
    inputs = bench.Inputs.from_environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    offset = hold.comparator_offset(inputs)
    comparator_noise = sensor_inputs.comparator_noise(inputs)
    node_f = sensor_inputs.node_capacitance(inputs)["a"]
    schedule = start_schedule()

    netlist = bench.buffer_netlist(schedule, inputs.vlogic, bench.CHARGE_OPTIONS)
    with inputs.session("search", "ourazb trim search", netlist, seconds=9000 if record else 6000) as session:
        run = Search(bench.Paused(session, schedule, inputs.vlogic, SAVED), schedule)

        # HOLD-MODE LINE
        # The record reads each code in normal mode until three periods are in steady state and then holds
        # it twice. CI holds the first code LINE_START periods after power-up and each later one CODE_WAIT
        # periods after its change, which is what the record's windows took at tt and ff_hot.
        tests, normal = {}, {}
        code, changed = sensor.RESET_CODE, POWER_UP - 1
        run.to(POWER_UP - 1)
        for line_code in hold.LINE_CODES:
            start = max(run.period, LINE_START)
            if line_code != code:
                code, changed = line_code, run.period
                schedule.add("code", run.period + 0.05, code)
                start = run.period + CODE_WAIT
            if record:
                _, normal[code] = run.window(f"normal_code{code}", changed, run.period + 1)
                start = run.period
            tests[code], period = hold.add_hold_test(schedule, start)
            run.to(period)
        capacitance = hold.line_capacitance(run.time, run.nodes, tests)
        line = hold.line_figures(run.time, run.nodes, tests)
        for line_code, (current, _) in line.items():
            print(f"hold_code{line_code}_pa = {current:.5f}")
        probe = sample_sensor(line, capacitance, offset, comparator_noise, node_f)
        model = sensor.line_through(list(line), [value[0] for value in line.values()])
        code = sensor.search(model, probe, rng=np.random.default_rng(seed))
        print(f"code = {code}")
        print(f"resolution_pa = {sensor.resolution_pa(probe, seed=seed + 1):.3f}")

        # NORMAL MODE
        # Each window is followed by its own clock-stopped one at the same level and source. In the record
        # the chosen code is held twice in between at the trim level, once its window has shown it
        # settled. A new level or source starts with the clock, through 1 kOhm, and a 10 MOhm window takes
        # over half a period later, once IN has followed.
        changed = run.period
        schedule.add("code", run.period + 0.05, code)
        clocked, stopped, level, source = {}, {}, hold.VIN_TRIM, 0
        for index, (window_source, window_level) in enumerate(order(record)):
            name = window_name(window_source, window_level)
            first = run.period + 1
            if index:
                changed = run.restart_clock()
                first = changed + 1
                if window_level != level:
                    schedule.add("vin", changed + 0.05, window_level)
                    schedule.add("source", changed + 0.05, 0)
                if window_source:
                    schedule.add("source", changed + 0.55, 1)
                level, source = window_level, window_source
            _, clocked[(source, level)] = run.window(f"iin_{name}", changed, first)
            if not index and record:
                chosen_test, period = hold.add_hold_test(schedule, run.period)
                run.to(period)
                held, _ = hold.hold_figures(run.time, run.nodes, chosen_test)
                print(f"hold_chosen_pa = {held:.5f}")
            stop = run.stop_clock()
            _, stopped[(source, level)] = run.window(f"iin_stopped_{name}", stop, stop + STOPPED_AFTER)

    measured = {}
    for key, value in clocked.items():
        measured[key] = charge.clock_related_pa(value, stopped[key])
        print(f"iin_{window_name(*key)}_pa = {measured[key]:.5f}")
    trim = measured[(0, hold.VIN_TRIM)]
    leak = stopped[(0, hold.VIN_TRIM)]
    for line_code, value in normal.items():
        print(f"normal_code{line_code}_pa = {charge.clock_related_pa(value, leak):.5f}")
    if record:
        print(f"line_error_pa = {model(code) - held:.5f}")
        print(f"hold_to_normal_pa = {trim - held:.5f}")
    print(f"iin_abs_max_pa = {abs(charge.worst(measured.values())):.5f}")
    print(f"model_error_pa = {abs(model(code) - trim):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "trim_search")
