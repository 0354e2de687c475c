"""Full-scale input step inside ph1: time until the per-period output error is back within 50 uV."""


import numpy as np

from ourazb import bench, recovery

LOW, HIGH = 0.2, 1.5
SETTLE = 12
AFTER = 30
BAND = 50e-6


def main():
    inputs = bench.Inputs.from_environment()
    schedule = bench.Schedule()
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    schedule.add("vin", 0, LOW)
    schedule.add("vin", SETTLE, HIGH)   # a quarter period in: inside ph1
    schedule.periods = SETTLE + AFTER
    saved = ["in", "out"]
    inputs.simulate("step", "ourazb full-scale step inside ph1", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.VOLTAGE_OPTIONS))
    time, nodes = bench.traces(inputs.folder, saved)

    error = nodes["out"] - nodes["in"]
    starts = (np.arange(SETTLE, SETTLE + AFTER) + 0.25) * bench.PERIOD
    means = recovery.period_means(time, error, starts, bench.PERIOD)
    recovered, final, peak = recovery.recovery(means, bench.PERIOD, BAND)
    print(f"error_before_mv = {1e3 * np.interp(starts[0] - 1e-6, time, error):.4f}")
    print(f"error_after_mv = {1e3 * final:.4f}")
    print(f"recovery_us = {recovered * 1e6:.2f}")
    print(f"peak_error_mv = {1e3 * peak:.4f}")


if __name__ == "__main__":
    bench.run_main(main, "buffer_step")
