"""Drift-sensor resolution: the hold-mode run and the comparator's staircase feed the decision model."""

import math
import os

from ourazb import bench, hold, sensor

BOLTZMANN = 1.380649e-23
NODE_A_F = 0.25e-12   # node A in hold (offset amplifier gate, S1, S3 and dummy 1 junctions), design estimate


def main():
    inputs = bench.Inputs.from_environment()
    line = hold.hold_run(inputs)
    capacitance = sum(value[1] for value in line.values()) / len(line)
    pedestal = sum(value[2] for value in line.values()) / len(line)
    offset = hold.comparator_offset(inputs)

    # S1, S3 and S2 move kT*CA of random charge onto CH every period of a window.
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    charge_noise = math.sqrt(sensor.WINDOW_PERIODS * BOLTZMANN * kelvin * NODE_A_F) / capacitance
    noise = math.hypot(hold.NOISE_V, charge_noise)
    probe = sensor.Sensor(capacitance, offset_v=offset, noise_v=noise, pedestal_v=pedestal)
    print(f"hold_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pedestal_mv = {pedestal * 1e3:.4f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"charge_noise_mv = {charge_noise * 1e3:.4f}")
    print(f"resolution_pa = {sensor.resolution_pa(probe, seed=int(os.environ.get('SIGNOFF_SEED') or 1)):.3f}")


if __name__ == "__main__":
    bench.run_main(main, "sensor_model")
