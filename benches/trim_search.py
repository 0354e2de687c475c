"""Trim search of one sample: hold-mode current at codes 0, 16 and 31 on transistors, the SAR against the
sensor model, then the chosen code in normal mode at three input levels from both source impedances."""

import os

import numpy as np

from ourazb import bench, charge, hold, sensor

LEVELS = (0.2, 0.85, 1.5)


def normal_run(inputs, code):
    schedule = bench.Schedule()
    schedule.add("code", 0, code)
    schedule.add("hold", 0, 0)
    schedule.add("vin", 0, LEVELS[0])
    schedule.add("source", 0, 0)
    period, windows = hold.SETTLE, {}
    # Changes land early in ph1 of a period that is not measured. Each level is reached through 1 kOhm;
    # 10 MOhm then takes over at the same level, and the 4.6 pF on IN settles to the source's drop of
    # some microvolts within two periods.
    for level in LEVELS:
        schedule.add("vin", period + 0.05, level)
        schedule.add("source", period + 0.05, 0)
        windows[(0, level)] = period + 1
        schedule.add("source", period + 2.05, 1)
        windows[(1, level)] = period + 4
        period += 5
    schedule.stopped_from = period
    stopped = {}
    for level in LEVELS:
        schedule.add("vin", period + 0.05, level)
        schedule.add("source", period + 0.05, 0)
        stopped[level] = period + 1
        period += 2
    schedule.periods = period + 1
    saved = ["qm"]
    inputs.simulate("normal", f"ourazb normal mode at code {code}", bench.buffer_deck(schedule, inputs.vlogic, saved))
    time, nodes = bench.traces(inputs.folder, saved)
    leak = {level: bench.current_pa(time, nodes["qm"], first, 1) for level, first in stopped.items()}
    return {key: charge.clock_related_pa(bench.current_pa(time, nodes["qm"], first, 1), leak[key[1]])
            for key, first in windows.items()}


def main():
    inputs = bench.Inputs.from_environment()
    line = hold.hold_run(inputs)
    for code, (current, capacitance, pedestal) in line.items():
        print(f"hold_code{code}_pa = {current:.5f}")
        print(f"hold_capacitance_code{code}_pf = {capacitance * 1e12:.4f}")
    capacitance = float(np.mean([value[1] for value in line.values()]))
    pedestal = float(np.mean([value[2] for value in line.values()]))
    offset = hold.comparator_offset(inputs)
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")

    model = sensor.line_through(list(line), [value[0] for value in line.values()])
    probe = sensor.Sensor(capacitance, offset_v=offset, noise_v=hold.NOISE_V, pedestal_v=pedestal)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    code = sensor.search(model, probe, rng=np.random.default_rng(seed))
    print(f"code = {code}")

    measured = normal_run(inputs, code)
    for (source, level), value in measured.items():
        name = f"iin_{['1k', '10meg'][source]}_{level:g}v_pa".replace(".", "p")
        print(f"{name} = {value:.5f}")
    normal = measured[(0, hold.VIN_TRIM)]
    print(f"iin_abs_max_pa = {abs(charge.worst(measured.values())):.5f}")
    print(f"model_error_pa = {abs(model(code) - normal):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "trim_search")
