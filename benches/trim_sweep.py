"""Input current against trim code at 0.85 V in normal mode. The hold-mode current at codes 0, 16 and 31
is trim_search's line; its error against normal mode at the chosen code is trim_search's model_error_pa."""


import numpy as np

from ourazb import bench, charge, sweep

VIN = 0.85
SETTLE = 11          # phases from 5.5 periods, then the loop and CH settle; steady from about period 10
# The clock-stopped current is read at the same level and source from the first three stopped periods in
# steady state, two periods after the stop or later. Stopped periods take about 125 time points, against
# about 4,000 clocked.
STOPPED = 10
STOPPED_AFTER = 2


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
    # The last resample window ends a quarter period into the next period, so the clock runs one more.
    period += 1
    schedule.add("code", period, 16)
    schedule.stopped_from = period
    schedule.periods = period + STOPPED + 1
    return schedule, windows, period


def main():
    inputs = bench.Inputs.from_environment()
    schedule, windows, stopped = plan()
    saved = ["qm", "xdut.inp", "in", "out"]
    inputs.simulate("trim_sweep", "ourazb trim sweep at 0.85 V", bench.buffer_deck(schedule, inputs.vlogic, saved, bench.CHARGE_OPTIONS),
                    seconds=2700)
    time, nodes = bench.traces(inputs.folder, saved)
    meter = nodes["qm"]

    first, leak = charge.first_steady(bench.period_currents(time, meter, stopped + STOPPED_AFTER, STOPPED - STOPPED_AFTER))
    print(f"iin_stopped_first = {stopped + STOPPED_AFTER + first}")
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


if __name__ == "__main__":
    bench.run_main(main, "trim_sweep")
