"""Whole buffer powering up with the clock running from t = 0: bias settling, and the largest terminal-pair
voltage of the boosted switches, their drivers and the DAC through power-up and clocked operation at trim
codes 0 and 31."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from ourazb import bench, settling, terminals

BOOSTED = (("switch_core", "xdut.xcore"), ("sample_hold", "xdut.xsample"))   # cell, instance
SETTLE_BAND = 0.02

# vref is 14 core resistors carrying the core current, so it is 14 times the core's gate step, which is
# nearly PTAT. The bias cell alone gives 1.10 V at tt and 27 C and 2.7 mV/K. Corner resistors move it by
# 5 %, the supply by 2 % and the MOS corner by 1 %, so the window is 10 % either side.
VREF_AT_27C = 1.10
VREF_PER_KELVIN = 2.7e-3
VREF_WINDOW = 0.10


@dataclass
class PowerUp:
    ramp: float
    codes: tuple         # (period, code): the code from that period on, set a quarter period in
    periods: int         # clock periods simulated
    step: float          # time step cap


# Each run powers up at one end of the trim range and moves to the other end once the phases have run for
# several periods, so both codes are seen at power-up and in clocked operation.
# With a 0.5 us step cap the 1 ms power-up stopped with "timestep too small" at node in as vdd rose past IN
# (ff_hot), and with 0.25 us it did at tt. It passes with 0.1 us.
RUNS = (PowerUp(1e-6, ((0, 0), (10, 31)), 14, 0.25e-6),
        PowerUp(1e-3, ((0, 31), (23, 0)), 27, 0.1e-6))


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


def change_time(period):
    return (period + 0.25) * bench.PERIOD


def code_source(bit, run, vlogic):
    """PWL of one trim bit: it rises with the logic supply, then follows the run's code changes."""
    first = run.codes[0][1]
    points = [(0.0, 0.0), (run.ramp, vlogic * ((first >> bit) & 1))]
    for period, code in run.codes[1:]:
        time = change_time(period)
        points += [(time, points[-1][1]), (time + bench.EDGE, vlogic * ((code >> bit) & 1))]
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in points)


def simulate(inputs, run, vin, nodes, index):
    trims = "\n".join(f"vtrim{bit} trimsource{bit} 0 pwl({code_source(bit, run, inputs.vlogic)})\n"
                      f"rtrim{bit} trimsource{bit} trim{bit} 1k" for bit in range(5))
    body = f""".option {bench.VOLTAGE_OPTIONS}
vsupply vdd 0 pwl(0 0 {run.ramp:.6g} {{vdd}})
vlogicsupply vlogic 0 pwl(0 0 {run.ramp:.6g} {{vlogic}})
vsource source 0 {vin}
rsource source in 1k
vclock clocksource 0 pulse(0 {{vlogic}} 0 5n 5n {bench.PERIOD / 2 - 5e-9:.6g} {bench.PERIOD:.6g})
rclock clocksource clk 1k
{trims}
rhold 0 hold 1k
rstrobe 0 strobe 1k
rswap 0 swap 1k
cdecision decision 0 50f
cload out 0 20p
xdut vdd vlogic 0 in out clk trim4 trim3 trim2 trim1 trim0 hold strobe swap decision ourazb
.control
save v(xdut.vref) v(xdut.ready) v(xdut.ph1) {" ".join(f"v({node})" for node in nodes)}
tran {run.step:.3g} {run.periods * bench.PERIOD:.9g} uic
wrdata bias{index}.txt v(xdut.vref) v(xdut.ready) v(xdut.ph1)
wrdata terminals{index}.txt {" ".join(f"v({node})" for node in nodes)}
.endc
"""
    inputs.simulate(f"startup{index}", f"ourazb power-up, {run.ramp:g} s ramp", body)


def measure_terminals(inputs, run, node_pairs, nodes, index):
    time, traces = terminals.load_timed(inputs.folder / f"terminals{index}.txt", nodes)
    bounds = [0.0] + [change_time(period) for period, _ in run.codes[1:]] + [run.periods * bench.PERIOD]
    highest = 0.0
    for (period, code), start, end in zip(run.codes, bounds, bounds[1:]):
        volts, pair, when = terminals.largest_between(node_pairs, time, traces, start, end)
        stage = "power-up and clocked" if period == 0 else "clocked"
        print(f"* ramp {run.ramp:g} s, code {code} ({stage}): largest terminal pair {pair[0]} to {pair[1]} "
              f"at {when * 1e6:.1f} us")
        print(f"terminal_ramp{index}_code{code}_v = {volts:.4f}")
        highest = max(highest, volts)
    return highest


def vref_window():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise bench.BenchError("SIGNOFF_TEMP not set")
    design = VREF_AT_27C + VREF_PER_KELVIN * (float(temperature) - 27.0)
    return design * (1 - VREF_WINDOW), design * (1 + VREF_WINDOW)


def measure_bias(inputs, run, index, window):
    time, bias = terminals.load_timed(inputs.folder / f"bias{index}.txt", ["vref", "ready", "ph1"])
    print(f"* ramp {run.ramp:g} s: vref ends at {bias['vref'][-1]:.4f} V, ready at {bias['ready'][-1]:.3f} V")
    stop = run.periods * bench.PERIOD
    found = settling.settle(time, bias["vref"], bias["ready"], inputs.vdd, run.ramp, stop - bench.PERIOD,
                            window, SETTLE_BAND)
    started = time[bias["ph1"] > 0.5 * inputs.vdd]
    if not len(started) or started[0] > change_time(run.codes[1][0]):
        raise bench.BenchError(f"ramp {run.ramp:g} s: the phases had not started before the code change")
    print(f"settle_ramp{index}_us = {found.settle * 1e6:.3f}")
    print(f"ready_ramp{index}_us = {(found.ready - run.ramp) * 1e6:.3f}")
    print(f"vref_band_ramp{index}_us = {(found.vref_in_band - run.ramp) * 1e6:.3f}")
    print(f"phases_ramp{index}_us = {(started[0] - run.ramp) * 1e6:.3f}")
    print(f"vref_ramp{index}_v = {found.vref:.4f}")
    return found.settle


def main():
    inputs = bench.Inputs.from_environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "1.5"))
    window = vref_window()
    print(f"* vref window {window[0]:.3f} to {window[1]:.3f} V")
    node_pairs = pairs(inputs)
    nodes = sorted({node for pair in node_pairs for node in pair if node != "0"})
    settles, highs, failures = [], [], []
    # The two ramps are independent runs, so they run side by side; the sign-off's last benches leave cores idle.
    with ThreadPoolExecutor(len(RUNS)) as pool:
        for done in [pool.submit(simulate, inputs, run, vin, nodes, index) for index, run in enumerate(RUNS)]:
            done.result()
    # A run that fails its bias checks still reports its terminal voltages, and the other run still counts.
    for index, run in enumerate(RUNS):
        highs.append(measure_terminals(inputs, run, node_pairs, nodes, index))
        try:
            settles.append(measure_bias(inputs, run, index, window))
        except (bench.BenchError, settling.MeasurementError) as error:
            failures.append(f"ramp {run.ramp:g} s: {error}")
    if failures:
        raise bench.BenchError("; ".join(failures))
    print(f"settle_us = {max(settles) * 1e6:.3f}")
    print(f"max_terminal_v = {max(highs):.4f}")


if __name__ == "__main__":
    bench.run_main(main, "startup")
