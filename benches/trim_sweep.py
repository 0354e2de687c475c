"""Input current against trim code at 0.85 V in normal mode, and the hold-to-normal difference at 0, 16, 31."""


import numpy as np

from ourazb import bench, charge, hold, sweep

VIN = 0.85
SETTLE = 14          # bias ready, four gated periods, then the loop and CH settle
HOLD_CODES = (0, 16, 31)
STOPPED = 2


def plan():
    schedule = bench.Schedule()
    schedule.add("vin", 0, VIN)
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    period, windows = SETTLE, {}
    # Each code is set inside ph1, while the dummy drivers rest, so the next whole period already has it.
    for code in range(sweep.CODES):
        schedule.add("code", period - 0.1, code)
        windows[code] = period
        period += 1
    held = {}
    for code in HOLD_CODES:
        held[code], period = hold.add_hold_test(schedule, period, code)
    # The last resample window ends a quarter period into the next period, so the clock runs one more.
    period += 1
    schedule.add("code", period, 16)
    schedule.stopped_from = period
    schedule.periods = period + STOPPED + 1
    return schedule, windows, held, period


def main():
    inputs = bench.Inputs.from_environment()
    schedule, windows, held, stopped = plan()
    saved = ["qm", "xdut.inp", "in", "out"]
    inputs.simulate("trim_sweep", "ourazb trim sweep at 0.85 V", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.CHARGE_OPTIONS),
                    seconds=4800)
    time, nodes = bench.traces(inputs.folder, saved)
    meter = nodes["qm"]

    leak = bench.current_pa(time, meter, stopped + 1, STOPPED - 1)
    current = np.array([charge.clock_related_pa(bench.current_pa(time, meter, windows[code], 1), leak)
                        for code in range(sweep.CODES)])
    steps = sweep.steps(current)
    for code, value in enumerate(current):
        print(f"iin_code{code}_pa = {value:.5f}")
    print(f"iin_stopped_pa = {leak:.5f}")
    print(f"step_min_pa = {steps.min():.5f}")
    print(f"step_max_pa = {steps.max():.5f}")
    print(f"iin_untrimmed_pa = {current[16]:.5f}")
    print(f"range_margin_pa = {sweep.range_margin(current):.5f}")

    # HOLD AGAINST NORMAL
    for code, test in held.items():
        hold_pa, _ = hold.hold_figures(time, nodes, test)
        print(f"hold_normal_diff_code{code}_pa = {hold_pa - current[code]:.5f}")


if __name__ == "__main__":
    bench.run_main(main, "trim_sweep")
