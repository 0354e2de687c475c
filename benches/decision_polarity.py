"""DECISION on transistors against the trim logic's rule: with INP held and the comparator's offset stored,
IN is moved above and then below OUT, and each is strobed at both SWAP levels."""


import numpy as np

from ourazb import bench, sensor

VIN = 0.85
STEP = 2e-3
SETTLE = 9
RELEASE = 9       # HOLD is retimed about 0.7 periods late, and the preamplifier leaves reset 8 ticks later


def plan():
    """Each decision is a window in small: SWAP is set while HOLD is low, HOLD rises, and once the
    preamplifier has left reset IN moves and STROBE follows. HOLD then falls and IN returns, so INP
    samples it again before the next decision."""
    schedule = bench.Schedule()
    schedule.add("code", 0, 16)
    schedule.add("vin", 0, VIN)
    schedule.add("hold", 0, 0)
    period, reads = SETTLE, []
    for offset in (STEP, -STEP):
        for swap in (0, 1):
            schedule.add("swap", period, swap)
            schedule.add("hold", period + 1, 1)
            moved = period + 1 + RELEASE
            schedule.add("vin", moved, VIN + offset)
            schedule.add("strobe", moved + 1, 1)
            schedule.add("strobe", moved + 2, 0)
            schedule.add("hold", moved + 2, 0)
            schedule.add("vin", moved + 2, VIN)
            reads.append((offset, swap, moved + 2))
            period = moved + 3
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
