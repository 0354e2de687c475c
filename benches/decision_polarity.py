"""DECISION on transistors against the trim logic's rule: with INP held and the comparator's offset stored,
IN is moved above or below OUT and strobed at one SWAP level. The row runs each of the four cases as a job of
its own (SIGNOFF_STEP_MV and SIGNOFF_SWAP), so that the last job of a CI run is a quarter as long; with
neither set, one run takes all four in turn."""

import os

import numpy as np

from ourazb import bench, sensor

VIN = 0.85
STEP = 2e-3
SETTLE = 9
RELEASE = 9       # HOLD is retimed about 0.7 periods late, and the preamplifier leaves reset 8 ticks later
CASES = ((STEP, 0), (STEP, 1), (-STEP, 0), (-STEP, 1))


def cases():
    """The (offset, swap) cases of this run: the one that signoff's conditions name, or all four."""
    step, swap = os.environ.get("SIGNOFF_STEP_MV"), os.environ.get("SIGNOFF_SWAP")
    if step is None and swap is None:
        return CASES
    if step is None or swap is None:
        raise bench.BenchError("SIGNOFF_STEP_MV and SIGNOFF_SWAP are set together or not at all")
    offset, level = float(step) * 1e-3, int(float(swap))
    if abs(abs(offset) - STEP) > 1e-9 or level not in (0, 1):
        raise bench.BenchError(f"no decision case for step {step} mV and swap {swap}")
    return ((offset, level),)


def plan(decisions=CASES):
    """Each decision is a window in small: SWAP is set while HOLD is low, HOLD rises, and once the
    preamplifier has left reset IN moves and STROBE follows. HOLD then falls and IN returns, so INP
    samples it again before the next decision."""
    schedule = bench.Schedule()
    schedule.add("code", 0, 16)
    schedule.add("vin", 0, VIN)
    schedule.add("hold", 0, 0)
    period, reads = SETTLE, []
    for offset, swap in decisions:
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
    schedule, reads = plan(cases())
    saved = ["decision", "in", "out", "xdut.ready"]
    inputs.simulate("polarity", "ourazb decision polarity", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.VOLTAGE_OPTIONS))
    time, nodes = bench.traces(inputs.folder, saved)
    errors = 0
    for offset, swap, read in reads:
        at = (read + 0.25) * bench.PERIOD - 1e-6
        if np.interp(at, time, nodes["xdut.ready"]) < inputs.vdd / 2:
            raise bench.BenchError(f"ready is low at the decision {at * 1e6:.1f} us: the buffer is not running")
        decided = bool(np.interp(at, time, nodes["decision"]) > inputs.vlogic / 2)
        # IN above the held OUT is what a positive input current makes of a window. The logic clears the
        # bit for the pair (0, 1) that this must give, and the sensor model decides the same way.
        expected = sensor.Sensor(hold_f=1.0).decide(1e12 * offset, bool(swap))
        print(f"decision_{'above' if offset > 0 else 'below'}_swap{swap} = {int(decided)}")
        errors += decided != expected
    print(f"polarity_errors = {errors}")


if __name__ == "__main__":
    bench.run_main(main, "decision_polarity")
