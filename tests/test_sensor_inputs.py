import math
from pathlib import Path

import numpy as np
import pytest

from ourazb import bench, charge, sensor, sensor_inputs, spice
from ourazb.sensor_inputs import SensorInputError

CASES = Path(__file__).parent / "cases"
CELLS = bench.ROOT / "cells"
KELVIN = 300.15


def pole_spectrum(density, corner, frequency=None):
    frequency = np.logspace(-1, 7, 401) if frequency is None else frequency
    return frequency, density / np.sqrt(1 + (frequency / corner) ** 2)


# WINDOW AND BAND INTEGRALS

@pytest.mark.parametrize("corner", [20.0, 1e3])
@pytest.mark.parametrize("gain", [1.0, 1300.0])
def test_window_noise_of_a_single_pole(corner, gain):
    # integral of 4 sin^2(pi f T) e^2 / (1 + (f/fc)^2) over f >= 0 is pi fc e^2 (1 - exp(-2 pi fc T))
    density = 2e-6 * gain
    frequency, output = pole_spectrum(density, corner)
    window = sensor_inputs.WINDOW
    expected = math.sqrt(math.pi * corner * (1 - math.exp(-2 * math.pi * corner * window))) * density / gain
    assert sensor_inputs.window_noise_v(frequency, output, gain) == pytest.approx(expected, rel=0.01)


def test_window_weight_removes_what_is_slower_than_the_window():
    frequency = np.logspace(-1, 7, 401)
    output = np.where(frequency <= 1.0, 1e-6, 1e-15)
    flat = sensor_inputs.band_noise_v(frequency, output)
    assert sensor_inputs.window_noise_v(frequency, output, 1.0) < 0.2 * flat


def test_band_noise_of_white_noise():
    frequency = np.logspace(0, 6, 301)
    assert sensor_inputs.band_noise_v(frequency, np.full_like(frequency, 3e-6), 2.0) == pytest.approx(
        1.5e-6 * math.sqrt(1e6 - 1), rel=1e-9)


# TEXT AND LOG

def test_figures_read_the_last_line_of_each():
    log = "ready_v = 1.0\nnoise\nready_v = 3.3\nc_a_0 = 9.1E-14\n"
    assert sensor_inputs.figures(log, ["ready_v", "c_a_0"]) == {"ready_v": 3.3, "c_a_0": 9.1e-14}


@pytest.mark.parametrize("log", ["c_a_0 = \n", "c_a_0 = nan\n", "c_a_0 = 1.0x\n", "c_b_0 = 1e-13\n", ""])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(SensorInputError):
        sensor_inputs.figures(log, ["c_a_0"])


def test_spectrum_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(charge.MeasurementError):
        sensor_inputs.spectrum(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text("1 1e-6\n10 1e-7\n100 oops\n")
    with pytest.raises(charge.MeasurementError):
        sensor_inputs.spectrum(tmp_path / "garbled.txt")
    (tmp_path / "negative.txt").write_text("1 1e-6\n10 -1e-7\n100 1e-8\n")
    with pytest.raises(SensorInputError):
        sensor_inputs.spectrum(tmp_path / "negative.txt")


def test_probe_copy_keeps_every_device_and_adds_the_ports():
    text = (CELLS / "comparator.spice").read_text()
    copy = sensor_inputs.probe_copy(text, "comparator", ("store_l", "right_gate"), "comparator_probe")
    lines = copy.splitlines()
    assert lines[0] == ".subckt comparator_probe vdd vss inp inn strobe swap release pbias q store_l right_gate"
    assert lines[-1] == ".ends comparator_probe"
    original = sensor_inputs.subcircuit(text, "comparator").splitlines()
    assert lines[1:-1] == original[1:-1]


@pytest.mark.parametrize("node, cell", [("nowhere", "comparator"), ("store_l", "comparator_missing")])
def test_probe_copy_of_an_unknown_node_or_cell_fails(node, cell):
    with pytest.raises(SensorInputError):
        sensor_inputs.probe_copy((CELLS / "comparator.spice").read_text(), cell, (node,), "probe")


def test_wire_load_is_the_top_level_line():
    assert sensor_inputs.wire_load("a") == "xwire_a a vss cparasitic c=10f"
    with pytest.raises(SensorInputError):
        sensor_inputs.wire_load("nowhere")


def fake_inputs(tmp_path, header, netlist, vdd=3.3):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    return bench.Inputs(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, vdd, 1.2, "tt")


@pytest.mark.parametrize("load, temperature", [("5f", 27), ("20f", 125)])
def test_latch_bound_is_four_kt_over_its_wire_load(tmp_path, load, temperature):
    netlist = (CELLS / "comparator.spice").read_text().replace("Xwire_xl xl vss cparasitic c=5f",
                                                                f"Xwire_xl xl vss cparasitic c={load}")
    inputs = fake_inputs(tmp_path, f".temp {temperature}\n", netlist)
    farads = sensor_inputs.value_of(load)
    expected = math.sqrt(4 * sensor.BOLTZMANN * (temperature + 273.15) / farads)
    assert sensor_inputs.latch_noise_v(inputs) == pytest.approx(expected, rel=1e-9)


def test_latch_bound_without_temperature_fails(tmp_path):
    with pytest.raises(SensorInputError):
        sensor_inputs.latch_noise_v(fake_inputs(tmp_path, "* no temperature\n", (CELLS / "comparator.spice").read_text()))


# CAPACITANCE OF A KNOWN NETWORK

def network_log(tmp_path, scale=1, series=1):
    deck = (CASES / "node_capacitance.sp").read_text().replace(".param scale=1 series=1", f".param scale={scale} series={series}")
    return spice.run(deck + sensor_inputs.capacitance_control(ready=False) + "\n.end\n", tmp_path, "network", 60)


@pytest.mark.parametrize("scale", [1, 2])
def test_capacitance_of_a_known_network(tmp_path, scale):
    # with the other node held: a sees its own 100 fF and the 50 fF to b, b its 200 fF, 50 fF and 100 fF
    values = sensor_inputs.read_capacitances(network_log(tmp_path, scale))
    assert values["a"] == pytest.approx(150e-15 * scale, rel=1e-3)
    assert values["b"] == pytest.approx(350e-15 * scale, rel=1e-3)


def test_a_resistance_in_the_network_fails(tmp_path):
    with pytest.raises(SensorInputError, match="not a capacitance"):
        sensor_inputs.read_capacitances(network_log(tmp_path, series="1meg"))


def test_implausible_capacitance_fails(tmp_path):
    with pytest.raises(SensorInputError, match="outside"):
        sensor_inputs.read_capacitances(network_log(tmp_path, scale=10))


def test_log_without_a_node_fails(tmp_path):
    log = network_log(tmp_path)
    with pytest.raises(SensorInputError):
        sensor_inputs.read_capacitances(log.replace("c_b_1", "c_b_x"))


# THE PROJECT'S CELLS AT THE TYPICAL CORNER

def schematic_inputs(tmp_path, cells, vdd=3.3):
    header = spice.typical_header("reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear").replace(
        ".param vdd=3.3", f".param vdd={vdd}")
    netlist = "\n".join((CELLS / f"{cell}.spice").read_text() for cell in cells)
    return fake_inputs(tmp_path, header, netlist, vdd)


def test_comparator_noise_of_the_schematic(tmp_path):
    printed = []
    noise = sensor_inputs.comparator_noise(schematic_inputs(tmp_path, ["bias_reference", "comparator"]), printed.append)
    assert 10e-6 < noise < 60e-6
    assert printed[0].startswith("comparator noise: an estimate from .noise")
    assert printed[-1] == f"comparator_noise_mv = {noise * 1e3:.5f}"


def test_comparator_noise_on_a_low_supply_fails(tmp_path):
    with pytest.raises(SensorInputError):
        sensor_inputs.comparator_noise(schematic_inputs(tmp_path, ["bias_reference", "comparator"], vdd=1.2), print)


def test_comparator_noise_with_klu_fails(tmp_path):
    inputs = schematic_inputs(tmp_path, ["bias_reference", "comparator"])
    inputs.header.write_text(inputs.header.read_text() + ".option klu\n")
    with pytest.raises(SensorInputError, match="KLU"):
        sensor_inputs.comparator_noise(inputs, print)


CORE_CELLS = ["bias_reference", "switch_core", "offset_amplifier", "integrator"]


def test_node_capacitance_of_the_schematic(tmp_path):
    values = sensor_inputs.node_capacitance(schematic_inputs(tmp_path, CORE_CELLS), print)
    assert set(values) == {"a", "b"}
    assert all(0.05e-12 < value < 0.25e-12 for value in values.values())


def test_node_capacitance_on_a_low_supply_fails(tmp_path):
    with pytest.raises(SensorInputError):
        sensor_inputs.node_capacitance(schematic_inputs(tmp_path, CORE_CELLS, vdd=1.2), print)


def test_comparator_noise_without_preamplifier_gain_fails(tmp_path):
    inputs = schematic_inputs(tmp_path, ["bias_reference", "comparator"])
    text = inputs.netlist.read_text()
    # Deliberate test fault: both gates of the preamplifier's pair on its right input, so it has no gain.
    faulty = text.replace("Xinput_l outl left tail", "Xinput_l outl right tail")
    assert faulty != text
    inputs.netlist.write_text(faulty)
    with pytest.raises(SensorInputError, match="gain"):
        sensor_inputs.comparator_noise(inputs, print)


def test_the_core_deck_starts_from_the_references_own_point():
    class Inputs:
        vdd = 3.6
    bias = {"nbias": 0.65, "pbias": 2.86, "vref": 1.32, "ready": 3.6, "xbias.delay": 3.6, "xbias.readyb": 0.0}
    deck = sensor_inputs.core_deck(Inputs(), bias)
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(pbias)=2.86" in nodeset and "v(xbias.delay)=3.6" in nodeset and "v(xbias.readyb)=0" in nodeset
