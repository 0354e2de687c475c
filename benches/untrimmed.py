"""Code-16 input current at 0.85 V from 1 kOhm, from two agreeing periods after the loop has settled."""

import numpy as np

from ourazb import bench, charge, recovery

VIN = 0.85
SETTLE = 26      # bias ready, the gated periods, then about 18 loop periods
WINDOW = 2
STOPPED = 2


def plan():
    schedule = bench.Schedule()
    schedule.add("vin", 0, VIN)
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    clocked = SETTLE
    schedule.stopped_from = clocked + WINDOW + 1
    stopped = schedule.stopped_from + STOPPED
    schedule.periods = stopped + WINDOW + 1
    return schedule, clocked, stopped


def main():
    inputs = bench.Inputs.from_environment()
    schedule, clocked, stopped = plan()
    saved = ["qm", "in", "out"]
    inputs.simulate("untrimmed", "ourazb code-16 input current", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.CHARGE_OPTIONS))
    time, nodes = bench.traces(inputs.folder, saved)
    starts = (clocked + 0.25 + np.arange(WINDOW)) * bench.PERIOD
    error = recovery.period_means(time, nodes["out"] - nodes["in"], starts, bench.PERIOD)
    print(f"error_mv = {1e3 * float(error.mean()):.4f}")
    clocked_pa = bench.settled_pa(time, nodes["qm"], clocked)
    leak_pa = bench.settled_pa(time, nodes["qm"], stopped)
    print(f"iin_stopped_pa = {leak_pa:.5f}")
    print(f"iin_code16_pa = {charge.clock_related_pa(clocked_pa, leak_pa):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "untrimmed")
