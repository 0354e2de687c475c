"""Trim search of one sample in one transient: hold-mode current at codes 0, 16 and 31, the SAR against the
sensor model, then the chosen code in normal mode at three input levels, 0.2 V through 10 MOhm and the
others through 1 kOhm. With --high-impedance the record reads every level from both; that record is a make
target, not a CI run."""

import os
import sys

import numpy as np

from ourazb import bench, charge, hold, sensor

LEVELS = (hold.VIN_TRIM, 0.2, 1.5)
SAVED = ["qm", "xdut.inp", "in", "out"]

# Periods of each normal-mode window, and the clocked periods it waits first. The input current moves by
# about 25 pA per mV of OUT minus IN, and the loop removes 0.56 (ss_cold) to 0.72 (ff_hot) of an error a
# period (az_loop, Cint 3.2 pF). The 0.65 V step to 0.2 V kicks the current by about 1 pA and the 1.3 V step
# on to 1.5 V by 30 to 70 pA, so the 1.5 V window waits longest. IN's capacitance through 10 MOhm keeps about
# 0.55 of its own a period. The bench fails at the first window that has not settled.
WINDOW = 2
# The trim level follows the line at the same IN, after the code change. With 3 periods the first window of
# ff_hot sample 2 read 0.3868 and 0.3809 pA, still falling; two more take a settling difference down by
# (1 - G)^2, 0.19 at ss_cold. In the next CI run ff_hot sample 1 still read 0.2433 and 0.2342 pA after 5.
SETTLE_CODE = 5
SETTLE_HIGH = 8
SETTLE_STEP = {0.2: 9, 1.5: 12}

# Source of each CI window. Through 1 kOhm, consecutive periods at 0.2 V differed by up to 0.0135 pA with
# no trend in tt sample 2 (in two runs) while OUT minus IN stayed within 0.01 uV, so that level is read
# through 10 MOhm, which smooths the source current. The record reads every level from both.
SOURCE = {hold.VIN_TRIM: 0, 0.2: 1, 1.5: 0}

# With the clock stopped a period takes about 125 time points against about 4,000 clocked, so these waits
# cost little. The stopped windows run from the last clocked level downwards: after an upward step of IN
# with the clock stopped, the current at ff_hot still fell by 3 to 25 % a period.
SETTLE_STOPPED = 4


def plan(high_impedance=False):
    """The whole run. The transient stops after the line, and the chosen code replaces the placeholder.
    Returns the schedule, the hold tests, the capacitance test, the pause, the clocked windows in the order
    they run and the clock-stopped windows."""
    schedule = bench.Schedule()
    schedule.add("vin", 0, hold.VIN_TRIM)
    schedule.add("source", 0, 0)
    schedule.add("hold", 0, 0)
    tests, steps, period = hold.add_line(schedule)
    pause = period + 0.5

    # NORMAL MODE
    # The code lands inside ph1 of the first normal period. The trim level comes first, where the line
    # left IN. Each other level is reached through 1 kOhm, and a 10 MOhm window takes over half a period
    # later, once IN has followed.
    schedule.add("code", period + 0.9, hold.LINE_CODES[-1])
    period += 1
    windows = {}
    for level in LEVELS:
        sources = (0, 1) if high_impedance else (SOURCE[level],)
        if level != hold.VIN_TRIM:
            schedule.add("vin", period + 0.05, level)
            schedule.add("source", period + 0.05, 0)
            if sources[0]:
                schedule.add("source", period + 0.55, 1)
        period += SETTLE_CODE if level == hold.VIN_TRIM else SETTLE_STEP[level]
        windows[(sources[0], level)] = period
        period += WINDOW
        if len(sources) > 1:
            schedule.add("source", period + 0.05, 1)
            period += SETTLE_HIGH
            windows[(1, level)] = period
            period += WINDOW

    # CLOCK STOPPED
    # The clock stops low, so the buffer rests in ph2 with ph3: S1 and S2 open, S3 and the dummies closed.
    # The last clocked window ends a quarter period into the next period, so the clock runs one more.
    period += 1
    schedule.stopped_from = period
    stopped = {}
    for level in sorted(LEVELS, reverse=True):
        schedule.add("vin", period + 0.05, level)
        schedule.add("source", period + 0.05, 0)
        stopped[level] = period + SETTLE_STOPPED
        period += SETTLE_STOPPED + WINDOW
    schedule.periods = period + 1
    return schedule, tests, steps, pause, windows, stopped


def sample_sensor(line, capacitance, offset):
    """The sensor model with this sample's hold capacitance and comparator offset. The pedestal of HOLD's
    edge is printed but left out: the preamplifier stores it with OUT minus IN at the release."""
    pedestal = float(np.mean([value[1] for value in line.values()]))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    charge_noise = sensor.charge_noise_v(capacitance, kelvin)
    print(f"hold_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"charge_noise_mv = {charge_noise * 1e3:.4f}")
    return sensor.Sensor(capacitance, offset_v=offset, noise_v=float(np.hypot(hold.NOISE_V, charge_noise)))


def window_name(source, level):
    return f"{['1k', '10meg'][source]}_{level:g}v".replace(".", "p")


def settled_window(name, time, nodes, first):
    """Clocked or clock-stopped current of a window, after printing OUT minus IN at its end."""
    end = (first + WINDOW + 0.25) * bench.PERIOD
    error = float(np.interp(end, time, nodes["out"] - nodes["in"]))
    print(f"{name}_error_mv = {error * 1e3:.4f}")
    return bench.settled_pa(time, nodes["qm"], first)


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--high-impedance"]):
        raise bench.BenchError(f"unknown arguments {arguments}; the only one is --high-impedance")
    inputs = bench.Inputs.from_environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    offset = hold.comparator_offset(inputs)
    schedule, tests, steps, pause, windows, stopped = plan(high_impedance=bool(arguments))
    names = bench.vectors(SAVED)

    with inputs.session("search", "ourazb trim search", bench.buffer_netlist(schedule, inputs.vlogic, bench.CHARGE_OPTIONS),
                        seconds=5700 if arguments else 3900) as run:
        run.command(f"save {names}", f"stop when time > {pause * bench.PERIOD:.9g}", bench.transient(schedule),
                    f"wrdata line.txt {names}")
        time, nodes = bench.traces(inputs.folder, SAVED, "line.txt")
        capacitance = hold.capacitance(time, nodes, steps)
        line = hold.line_figures(time, nodes, tests)
        for code, (current, _) in line.items():
            print(f"hold_code{code}_pa = {current:.5f}")
        probe = sample_sensor(line, capacitance, offset)
        model = sensor.line_through(list(line), [value[0] for value in line.values()])
        code = sensor.search(model, probe, rng=np.random.default_rng(seed))
        print(f"code = {code}")
        print(f"resolution_pa = {sensor.resolution_pa(probe, seed=seed + 1):.3f}")

        # Each window is read as soon as it is simulated, so the first one that has not settled ends the run.
        placeholder = max(period for period, _ in schedule.code)
        schedule.code = [(period, code if period == placeholder else value) for period, value in schedule.code]
        run.command("delete all", *schedule.alter_code(inputs.vlogic))
        measured = {}
        for key, first in windows.items():
            run.command(f"stop when time > {(first + WINDOW + 0.5) * bench.PERIOD:.9g}", "resume", "delete all",
                        f"wrdata normal.txt {names}")
            time, nodes = bench.traces(inputs.folder, SAVED, "normal.txt")
            measured[key] = settled_window(f"iin_{window_name(*key)}", time, nodes, first)
        run.command("resume", f"wrdata normal.txt {names}")

    time, nodes = bench.traces(inputs.folder, SAVED, "normal.txt")
    leak = {level: settled_window(f"iin_stopped_{window_name(0, level)}", time, nodes, first) for level, first in stopped.items()}
    for (source, level), value in measured.items():
        measured[(source, level)] = charge.clock_related_pa(value, leak[level])
        print(f"iin_{window_name(source, level)}_pa = {measured[(source, level)]:.5f}")
    print(f"iin_abs_max_pa = {abs(charge.worst(measured.values())):.5f}")
    print(f"model_error_pa = {abs(model(code) - measured[(0, hold.VIN_TRIM)]):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "trim_search")
