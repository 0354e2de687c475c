"""Whole buffer powering up with the clock running from t = 0: bias settling and the largest terminal-pair
voltage of the boosted switches, their drivers and the DAC."""

import os

import numpy as np

from ourazb import bench, charge, terminals

RAMPS = (1e-6, 1e-3)
AFTER_RAMP = 10          # periods simulated after the ramp ends
BOOSTED = (("switch_core", "xdut.xcore"), ("sample_hold", "xdut.xsample"))   # cell, instance
SETTLE_BAND = 0.02


def pairs(inputs):
    netlist = inputs.netlist.read_text()
    found = []
    for cell, instance in BOOSTED:
        ports = terminals.subcircuits(netlist)[cell][0]
        top = {port: node for port, node in zip(ports, instance_nodes(instance))}
        found += terminals.device_pairs(netlist, cell, instance, top)
    return sorted(set(found))


def instance_nodes(instance):
    """The bench nets on the ports of one of the top level's instances. The bench names the top's own
    ports as the top does, with vss on 0."""
    name = instance.split(".")[-1]
    text = (bench.ROOT / "cells/ourazb.spice").read_text().replace("\n+", " ")
    ports = terminals.subcircuits(text)["ourazb"][0]
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == name:
            return ["0" if node == "vss" else node if node in ports else f"xdut.{node}" for node in words[1:-1]]
    raise bench.BenchError(f"no instance {name} in the top level")


def run(inputs, ramp, vin, node_pairs, index):
    stop = ramp + AFTER_RAMP * bench.PERIOD + 300e-6
    nodes = sorted({node for pair in node_pairs for node in pair if node != "0"})
    body = f""".option {bench.VOLTAGE_OPTIONS}
vsupply vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})
vlogicsupply vlogic 0 pwl(0 0 {ramp:.6g} {{vlogic}})
vsource source 0 {vin}
rsource source in 1k
vclock clocksource 0 pulse(0 {{vlogic}} 0 5n 5n {bench.PERIOD / 2 - 5e-9:.6g} {bench.PERIOD:.6g})
rclock clocksource clk 1k
rtrim4 vlogic trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rhold 0 hold 1k
rstrobe 0 strobe 1k
rswap 0 swap 1k
cdecision decision 0 50f
cload out 0 20p
xdut vdd vlogic 0 in out clk trim4 trim3 trim2 trim1 trim0 hold strobe swap decision ourazb
.control
save v(xdut.vref) v(xdut.ready) {" ".join(f"v({node})" for node in nodes)}
tran 0.5u {stop:.6g} uic
wrdata bias{index}.txt v(xdut.vref) v(xdut.ready)
wrdata terminals{index}.txt {" ".join(f"v({node})" for node in nodes)}
.endc
"""
    inputs.simulate(f"startup{index}", f"ourazb power-up, {ramp:g} s ramp", body)
    highest, pair = terminals.largest(node_pairs, terminals.load_columns(inputs.folder / f"terminals{index}.txt", nodes))
    time, data = charge.load_trace(inputs.folder / f"bias{index}.txt", columns=4)
    vref = data[:, 0]
    final = vref[-1]
    outside = np.nonzero(np.abs(vref - final) > SETTLE_BAND * abs(final))[0]
    settle = max(time[outside[-1]] - ramp, 0.0) if len(outside) else 0.0
    ready = time[np.argmax(data[:, 2] > 0.5 * data[-1, 2])] if data[-1, 2] > 1.0 else float("nan")
    return settle, highest, ready, pair


def main():
    inputs = bench.Inputs.from_environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "1.5"))
    node_pairs = pairs(inputs)
    settles, highs = [], []
    for index, ramp in enumerate(RAMPS):
        settle, highest, ready, pair = run(inputs, ramp, vin, node_pairs, index)
        print(f"* ramp {ramp:g} s: largest terminal pair {pair[0]} to {pair[1]}")
        print(f"settle_ramp{index}_us = {settle * 1e6:.3f}")
        print(f"ready_ramp{index}_us = {ready * 1e6:.3f}")
        print(f"terminal_ramp{index}_v = {highest:.4f}")
        settles.append(settle)
        highs.append(highest)
    print(f"settle_us = {max(settles) * 1e6:.3f}")
    print(f"max_terminal_v = {max(highs):.4f}")


if __name__ == "__main__":
    bench.run_main(main, "startup")
