"""DECISION on transistors against the trim logic's rule: with INP held, IN is moved above and then below
OUT, and each is strobed at both SWAP levels."""


import numpy as np

from ourazb import bench, sensor

VIN = 0.85
STEP = 2e-3
SETTLE = 9


def plan():
    schedule = bench.Schedule()
    schedule.add("code", 0, 16)
    schedule.add("vin", 0, VIN)
    schedule.add("hold", 0, 0)
    schedule.add("hold", SETTLE, 1)
    period, reads = SETTLE + 1, []
    for offset in (STEP, -STEP):
        schedule.add("vin", period, VIN + offset)
        for swap in (0, 1):
            schedule.add("swap", period, swap)
            schedule.add("strobe", period + 1, 1)
            schedule.add("strobe", period + 2, 0)
            reads.append((offset, swap, period + 2))
            period += 2
    schedule.periods = period + 1
    return schedule, reads


def main():
    inputs = bench.Inputs.from_environment()
    schedule, reads = plan()
    saved = ["decision", "in", "out"]
    inputs.simulate("polarity", "ourazb decision polarity", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.VOLTAGE_OPTIONS))
    time, nodes = bench.traces(inputs.folder, saved)
    errors = 0
    for offset, swap, read in reads:
        at = (read + 0.25) * bench.PERIOD - 1e-6
        decided = bool(np.interp(at, time, nodes["decision"]) > inputs.vlogic / 2)
        # IN above the held OUT is what a positive input current makes of a window. The logic clears the
        # bit for the pair (0, 1) that this must give, and the sensor model decides the same way.
        expected = sensor.Sensor(hold_f=1.0).decide(1e12 * offset, bool(swap))
        print(f"decision_{'above' if offset > 0 else 'below'}_swap{swap} = {int(decided)}")
        errors += decided != expected
    print(f"polarity_errors = {errors}")


if __name__ == "__main__":
    bench.run_main(main, "decision_polarity")
