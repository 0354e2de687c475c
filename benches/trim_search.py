"""Trim search of one sample in one transient: hold-mode current at codes 0, 16 and 31, the SAR against the
sensor model, then the chosen code in normal mode at three input levels from both source impedances."""

import os

import numpy as np

from ourazb import bench, charge, hold, sensor

LEVELS = (hold.VIN_TRIM, 0.2, 1.5)
SAVED = ["qm", "xdut.inp", "in", "out"]


def plan():
    """The whole run. The transient stops after the line, and the chosen code replaces the placeholder."""
    schedule = bench.Schedule()
    schedule.add("vin", 0, hold.VIN_TRIM)
    schedule.add("source", 0, 0)
    schedule.add("hold", 0, 0)
    tests, period = hold.add_line(schedule)
    pause = period + 0.5

    # NORMAL MODE
    # The code lands inside ph1 of the first normal period. The trim level comes first, where the line
    # left IN. Each other level is reached through 1 kOhm, and 10 MOhm then takes over at the same level.
    period += 1
    schedule.add("code", period - 0.1, hold.LINE_CODES[-1])
    windows = {}
    for level in LEVELS:
        schedule.add("vin", period + 0.05, level)
        schedule.add("source", period + 0.05, 0)
        windows[(0, level)] = period + 1
        schedule.add("source", period + 2.05, 1)
        windows[(1, level)] = period + 4
        period += 5

    # CLOCK STOPPED
    # The last window ends a quarter period into the next period, so the clock runs one period more.
    period += 1
    schedule.stopped_from = period
    stopped = {}
    for level in LEVELS:
        schedule.add("vin", period + 0.05, level)
        schedule.add("source", period + 0.05, 0)
        stopped[level] = period + 1
        period += 2
    schedule.periods = period + 1
    return schedule, tests, pause, windows, stopped


def sample_sensor(line, offset):
    """The sensor model with this sample's hold capacitance, pedestal and comparator offset."""
    capacitance = float(np.mean([value[1] for value in line.values()]))
    pedestal = float(np.mean([value[2] for value in line.values()]))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    charge_noise = sensor.charge_noise_v(capacitance, kelvin)
    print(f"hold_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"charge_noise_mv = {charge_noise * 1e3:.4f}")
    return sensor.Sensor(capacitance, offset_v=offset, noise_v=float(np.hypot(hold.NOISE_V, charge_noise)), pedestal_v=pedestal)


def main():
    inputs = bench.Inputs.from_environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    offset = hold.comparator_offset(inputs)
    schedule, tests, pause, windows, stopped = plan()
    names = bench.vectors(SAVED)

    with inputs.session("search", "ourazb trim search", bench.buffer_netlist(schedule, inputs.vlogic, bench.CHARGE_OPTIONS)) as run:
        run.command(f"save {names}", f"stop when time > {pause * bench.PERIOD:.9g}", bench.transient(schedule),
                    f"wrdata line.txt {names}")
        time, nodes = bench.traces(inputs.folder, SAVED, "line.txt")
        line = hold.line_figures(time, nodes, tests)
        for code, (current, capacitance, _) in line.items():
            print(f"hold_code{code}_pa = {current:.5f}")
            print(f"hold_capacitance_code{code}_pf = {capacitance * 1e12:.4f}")
        probe = sample_sensor(line, offset)
        model = sensor.line_through(list(line), [value[0] for value in line.values()])
        code = sensor.search(model, probe, rng=np.random.default_rng(seed))
        print(f"code = {code}")
        print(f"resolution_pa = {sensor.resolution_pa(probe, seed=seed + 1):.3f}")

        placeholder = max(period for period, _ in schedule.code)
        schedule.code = [(period, code if period == placeholder else value) for period, value in schedule.code]
        run.command("delete all", *schedule.alter_code(inputs.vlogic), "resume", f"wrdata normal.txt {names}")

    time, nodes = bench.traces(inputs.folder, SAVED, "normal.txt")
    meter = nodes["qm"]
    leak = {level: bench.current_pa(time, meter, first, 1) for level, first in stopped.items()}
    measured = {key: charge.clock_related_pa(bench.current_pa(time, meter, first, 1), leak[key[1]])
                for key, first in windows.items()}
    for (source, level), value in sorted(measured.items()):
        name = f"iin_{['1k', '10meg'][source]}_{level:g}v_pa".replace(".", "p")
        print(f"{name} = {value:.5f}")
    print(f"iin_abs_max_pa = {abs(charge.worst(measured.values())):.5f}")
    print(f"model_error_pa = {abs(model(code) - measured[(0, hold.VIN_TRIM)]):.5f}")


if __name__ == "__main__":
    bench.run_main(main, "trim_search")
