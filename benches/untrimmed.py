"""Code-16 input current at 0.85 V from 1 kOhm, from the first three periods in steady state after the loop
has settled, less the clock-stopped current read the same way at the same level and source."""

import numpy as np

from ourazb import bench, charge, recovery

VIN = 0.85
SETTLE = 10      # phases from 5.5 periods, then about four loop periods
SPAN = 6         # periods searched for a window in steady state, clocked and stopped alike
STOPPED = 2


def plan():
    schedule = bench.Schedule()
    schedule.add("vin", 0, VIN)
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    clocked = SETTLE
    schedule.stopped_from = clocked + SPAN + 1
    stopped = schedule.stopped_from + STOPPED
    schedule.periods = stopped + SPAN + 1
    return schedule, clocked, stopped


def main():
    inputs = bench.Inputs.from_environment()
    schedule, clocked, stopped = plan()
    saved = ["qm", "in", "out"]
    inputs.simulate("untrimmed", "ourazb code-16 input current", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.CHARGE_OPTIONS))
    time, nodes = bench.traces(inputs.folder, saved)
    first, clocked_pa = charge.first_steady(bench.period_currents(time, nodes["qm"], clocked, SPAN))
    starts = (clocked + first + 0.25 + np.arange(charge.WINDOW_PERIODS)) * bench.PERIOD
    error = recovery.period_means(time, nodes["out"] - nodes["in"], starts, bench.PERIOD)
    print(f"error_mv = {1e3 * float(error.mean()):.4f}")
    _, leak_pa = charge.first_steady(bench.period_currents(time, nodes["qm"], stopped, SPAN))
    print(f"iin_stopped_pa = {leak_pa:.5f}")
    print(f"iin_code16_pa = {charge.clock_related_pa(clocked_pa, leak_pa):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "untrimmed")
