"""Closed-loop bandwidth and phase margin into 20 pF, from small input steps inside the running buffer:
one in ph1 and one in ph2, so both switch states load OUT as they do in use. The lower of the two counts."""

import os

import numpy as np

from ourazb import bench, response

SETTLE = 9
STEP = 10e-3
WINDOWS = {"ph1": (0.05, 0.45), "ph2": (0.55, 0.68)}   # fractions of the period, clear of every switch edge
FREQUENCIES = np.logspace(5.4, 7.5, 120)


def main():
    inputs = bench.Inputs.from_environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "0.85"))
    schedule = bench.Schedule()
    schedule.add("code", 0, 16)
    schedule.add("hold", 0, 0)
    schedule.add("vin", 0, vin)
    # Levels change a quarter period after the given time, so these land at the window starts.
    schedule.add("vin", SETTLE + WINDOWS["ph1"][0] - 0.25, vin + STEP)
    schedule.add("vin", SETTLE + WINDOWS["ph2"][0] - 0.25, vin)
    schedule.periods = SETTLE + 1
    saved = ["in", "xdut.inp", "out"]
    deck = bench.buffer_deck(schedule, inputs.vlogic, saved, bench.VOLTAGE_OPTIONS, tstep=50e-9)
    inputs.simulate("steps", f"ourazb small steps at {vin:g} V", deck)
    time, nodes = bench.traces(inputs.folder, saved)

    widths, margins = [], []
    for name, (start, stop) in WINDOWS.items():
        begin, end = (SETTLE + start) * bench.PERIOD - 0.2e-6, (SETTLE + stop) * bench.PERIOD
        overall = response.transfer(time, nodes["in"], nodes["out"], begin, end, FREQUENCIES)
        amplifier = response.transfer(time, nodes["xdut.inp"], nodes["out"], begin, end, FREQUENCIES)
        width = response.bandwidth(FREQUENCIES, overall)
        margin, crossover = response.phase_margin(FREQUENCIES, amplifier)
        print(f"bw_{name}_mhz = {width / 1e6:.4f}")
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.4f}")
        widths.append(width)
        margins.append(margin)
    print(f"bw_mhz = {min(widths) / 1e6:.4f}")
    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    bench.run_main(main, "ac_buffer")
