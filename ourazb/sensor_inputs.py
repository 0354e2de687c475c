"""Sensor model inputs from transistor runs: the comparator's noise per decision and the capacitance of nodes A and B."""

import math
import re
from pathlib import Path

import numpy as np

from . import bench, charge, sensor

TRIM_LEVEL = 0.85
SOURCE_OHMS = 1e3
WINDOW = sensor.SEEN_PERIODS * sensor.PERIOD   # release to strobe

# Noise bands. Below 1/WINDOW the value stored at the release cancels the input's noise, so the released
# band starts more than two decades lower. The released preamplifier rolls off below 1 kHz and the stores in
# reset below 100 kHz, so each band ends at least three decades past its roll-off.
RELEASED_BAND = (0.1, 10e6)
RESET_BAND = (0.1, 100e6)
POINTS_PER_DECADE = 50
EXACT_CYCLES = 10                        # the window's weight is exact up to EXACT_CYCLES / WINDOW

GAIN_RANGE = (300.0, 5000.0)             # released preamplifier, input to its outputs
RESET_GAIN_RANGE = (3.0, 40.0)           # preamplifier in reset, input to its stores
NOISE_RANGE = (1e-6, 1e-3)

BIAS_RANGE = (0.4, 1.6)                  # vdd minus pbias, the reference running

CAPACITANCE_RANGE = (0.03e-12, 1.0e-12)  # node A or B with S1, S2, S3 and the dummies open
PAIR_RANGE = (0.4, 1.6)                  # offset amplifier's tail above A, pair in saturation
PROBE_DECADES = (10e3, 1e6)              # read at 100 kHz, and the three points agree within FLATNESS
FLATNESS = 0.02


class SensorInputError(bench.BenchError):
    pass


# CELL TEXT

def subcircuit(text, name):
    """Lines of one .subckt from a netlist text, with its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise SensorInputError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def probe_copy(text, name, nodes, copy_name):
    """The subcircuit `name` under `copy_name`, with internal `nodes` added as ports. Every device line is
    the cell's own."""
    lines = subcircuit(text, name).splitlines()
    body = "\n".join(lines[1:])
    for node in nodes:
        if not re.search(rf"(?m)\s{re.escape(node)}(\s|$)", body):
            raise SensorInputError(f"{name} has no node {node}")
    words = lines[0].split()
    if words[1].lower() != name.lower():
        raise SensorInputError(f"unexpected subcircuit line {lines[0]}")
    ports = [word for word in words[2:] if "=" not in word]
    return "\n".join([" ".join([".subckt", copy_name, *ports, *nodes]), *lines[1:-1], f".ends {copy_name}"])


def wire_load(node, path=bench.ROOT / "cells" / "ourazb.spice"):
    """The top level's wire load line on `node`."""
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 5 and words[0].lower().startswith("xwire") and words[1] == node and words[3] == "cparasitic":
            return " ".join(words)
    raise SensorInputError(f"{path} has no wire load on {node}")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value_of(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.strip().lower())
    if not match:
        raise SensorInputError(f"not a value: {word}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def temperature_k(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise SensorInputError(f"{header} sets no .temp")
    return value_of(found[-1]) + 273.15


# FIGURES FROM THE LOG

def figures(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise SensorInputError(f"no figure {name} in the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SensorInputError(f"figure {name} reads {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise SensorInputError(f"figure {name} is not finite")
    return values


def spectrum(path):
    """Frequency and density columns of a wrdata file of one noise spectrum."""
    frequency, data = charge.load_trace(path, columns=2)
    density = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density < 0):
        raise SensorInputError(f"{path}: not a noise spectrum")
    return frequency, density


# NOISE INTEGRALS

def window_weight(frequency, window=WINDOW):
    """|1 - exp(-j 2 pi f T)|^2, the weight of a difference of two samples T apart."""
    return 4.0 * np.sin(np.pi * frequency * window) ** 2


def trapezoid(values, frequency):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def window_noise_v(frequency, density, gain, window=WINDOW, cycles=EXACT_CYCLES):
    """Input-referred rms of the output's change from release to strobe: the output noise density (V/rtHz)
    divided by the gain, weighted by the difference of two samples a window apart. Up to cycles/window the
    weight is taken exactly on a fine linear grid, above it at its mean of 2."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    power = (density / gain) ** 2
    edge = min(cycles / window, frequency[-1])
    fine = np.linspace(frequency[0], edge, 200 * cycles + 1)
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    low = trapezoid(fine_power * window_weight(fine, window), fine)
    above = frequency >= edge
    grid = np.concatenate([[edge], frequency[above]])
    grid_power = np.concatenate([[fine_power[-1]], power[above]])
    return math.sqrt(low + 2.0 * trapezoid(grid_power, grid))


def band_noise_v(frequency, density, gain=1.0):
    """rms over the whole spectrum, divided by the gain."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    return math.sqrt(trapezoid((density / gain) ** 2, frequency))


# COMPARATOR NOISE

PROBE_NODES = ("store_l", "store_r", "left_gate", "right_gate")

COMPARATOR_BENCH = """
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias vref ready bias_reference

* INPUTS
* OUT on the plus input, IN on the minus input, both at the trim level
vplus plussource 0 dc {level} ac 1
rplus plussource inp {ohms:g}
vminus minussource 0 dc {level}
rminus minussource inn {ohms:g}

* CONTROLS
vswap swapsource 0 0
rswap swapsource swap 1k
vrelease releasesource 0 {release}
rrelease releasesource release 1k
vstrobe strobesource 0 0
rstrobe strobesource strobe 200

xcompare vdd 0 inp inn strobe swap release pbias q {nodes} comparator_probe
cq q 0 20f
{hold}
"""

# Released, the stores have no DC path. 1e15 H from each store to its output keeps the operating point that
# the reset leaves, and above 0.01 Hz the store holds.
HOLD = """lhold_l right_gate store_l 1e15
lhold_r left_gate store_r 1e15"""


def comparator_deck(inputs, state, output, band, name, points=POINTS_PER_DECADE):
    """Deck body of one .noise run of the comparator, 'released' (preamplifier released, latch in reset) or
    'reset' (both in reset)."""
    if state not in ("released", "reset"):
        raise SensorInputError(f"unknown comparator state {state}")
    released = state == "released"
    body = COMPARATOR_BENCH.format(level=TRIM_LEVEL, ohms=SOURCE_OHMS, release=inputs.vdd if released else 0,
                                   nodes=" ".join(PROBE_NODES), hold=HOLD if released else "")
    copy = probe_copy(inputs.netlist.read_text(), "comparator", PROBE_NODES, "comparator_probe")
    low, high = band
    return f"""{copy}
{body}
.control
op
let ready_v = v(ready)
let pbias_v = v(pbias)
echo "ready_v = $&ready_v"
echo "pbias_v = $&pbias_v"
noise v({output[0]}, {output[1]}) vplus dec {points} {low:g} {high:g}
setplot noise1
wrdata {name}_output.txt onoise_spectrum
wrdata {name}_input.txt inoise_spectrum
.endc
"""


def check_solver(header):
    """KLU breaks .noise, so a header that sets it is refused."""
    for line in Path(header).read_text().splitlines():
        if line.strip().lower().startswith(".option") and re.search(r"(?i)\bklu\b", line):
            raise SensorInputError(f"{header} sets KLU, which breaks .noise")


def run_comparator(inputs, state, output, band, name):
    """One .noise run; returns the output spectrum and the gain at 1/WINDOW. Below about 0.3 Hz the hold's
    inductors lift the released gain, so the lowest frequency is not used for it."""
    check_solver(inputs.header)
    folder = Path(inputs.folder)
    for file in (f"{name}_output.txt", f"{name}_input.txt"):
        (folder / file).unlink(missing_ok=True)
    log = inputs.simulate(name, f"comparator noise, {state}", comparator_deck(inputs, state, output, band, name))
    levels = figures(log, ["ready_v", "pbias_v"])
    if levels["ready_v"] < inputs.vdd / 2:
        raise SensorInputError(f"{name}: the bias reference is not ready ({levels['ready_v']:.3f} V)")
    if not BIAS_RANGE[0] <= inputs.vdd - levels["pbias_v"] <= BIAS_RANGE[1]:
        raise SensorInputError(f"{name}: pbias sits {inputs.vdd - levels['pbias_v']:.3f} V below vdd")
    frequency, output_density = spectrum(folder / f"{name}_output.txt")
    input_frequency, input_density = spectrum(folder / f"{name}_input.txt")
    if len(frequency) != len(input_frequency) or input_density[0] <= 0:
        raise SensorInputError(f"{name}: the noise run gave no input-referred spectrum")
    gain = float(np.interp(1 / WINDOW, frequency, output_density / input_density))
    return frequency, output_density, gain


def latch_noise_v(inputs, node="xl"):
    """Bound of the latch's input-referred noise per decision, sqrt(4 kT/C) with C the wire load of its
    integration node alone. With the strobe asserted the operating point is a latched state, so .noise
    can't give it. The pair's integrated current noise is (4 gamma / A) kT/C at an integration gain A, with
    gamma below 1 and A above 1 (the nodes rise past a PMOS threshold before the latch regenerates), and
    the junctions and gates left out of C only lower it."""
    for line in subcircuit(inputs.netlist.read_text(), "comparator").splitlines():
        words = line.split(";")[0].split()
        if len(words) == 5 and words[1] == node and words[3] == "cparasitic" and words[4].lower().startswith("c="):
            return math.sqrt(4 * sensor.BOLTZMANN * temperature_k(inputs.header) / value_of(words[4][2:]))
    raise SensorInputError(f"the comparator has no wire load on {node}")


def comparator_noise(inputs, report=print):
    """Input-referred rms noise per decision of the comparator at the trim level, an estimate from .noise.
    The root sum of squares of three terms: the released preamplifier's output noise, weighted for the
    change from release to strobe and divided by its gain; the stores' noise in reset, sampled at the
    release and divided by the reset gain; and the latch's bound, divided by the preamplifier's gain."""
    frequency, density, gain = run_comparator(inputs, "released", ("right_gate", "left_gate"), RELEASED_BAND,
                                              "noise_released")
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise SensorInputError(f"the released preamplifier's gain is {gain:.4g}, outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}")
    window = window_noise_v(frequency, density, gain)

    frequency, density, reset_gain = run_comparator(inputs, "reset", ("store_l", "store_r"), RESET_BAND, "noise_reset")
    if not RESET_GAIN_RANGE[0] <= reset_gain <= RESET_GAIN_RANGE[1]:
        raise SensorInputError(f"the reset gain to the stores is {reset_gain:.4g}, outside {RESET_GAIN_RANGE[0]:g} to {RESET_GAIN_RANGE[1]:g}")
    # The whole reset band is taken. Below the released bandwidth its noise is the pair's own, which the
    # window term already holds at the release, so the sum is high by at most that part.
    sampled = band_noise_v(frequency, density, reset_gain)

    latch = latch_noise_v(inputs) / gain

    total = math.sqrt(window ** 2 + sampled ** 2 + latch ** 2)
    if not NOISE_RANGE[0] <= total <= NOISE_RANGE[1]:
        raise SensorInputError(f"the comparator noise reads {total * 1e3:.4g} mV, outside {NOISE_RANGE[0] * 1e3:g} to {NOISE_RANGE[1] * 1e3:g} mV")
    report("comparator noise: an estimate from .noise, because ngspice's devices are silent in transient")
    report(f"comparator_gain = {gain:.1f}")
    report(f"comparator_reset_gain = {reset_gain:.2f}")
    report(f"comparator_window_noise_uv = {window * 1e6:.3f}")
    report(f"comparator_sampled_noise_uv = {sampled * 1e6:.3f}")
    report(f"comparator_latch_noise_uv = {latch * 1e6:.3f}")
    report(f"comparator_noise_mv = {total * 1e3:.5f}")
    return total


# NODE CAPACITANCE

PROBED = ("a", "b")

# With every phase low the boosted gates, the DAC plates and the integrator's inputs have no DC path, and the
# operating point failed. 1 TOhm from every node to ground gives them one, and adds only a conductance.
# From the .nodeset below the first Newton pass needs more than ngspice's 100 iterations at ff_hot; past
# that ngspice falls back to a 10 us transient whose end it keeps as the operating point, with the ready
# delay still charging (0.46 V, sample 4), so itl1 gives the Newton pass room to reach the DC solution.
CORE_BENCH = """
.option rshunt=1e12 itl1=1000

* SUPPLY AND BIAS
* The self-biased reference also has a state with no current, and in the whole core's operating point
* gmin and source stepping found it at ff_hot in one mismatch sample, so its nodes start from the
* reference's own operating point.
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias vref ready bias_reference
.nodeset {nodeset}

* PHASES AS JUST AFTER PH1 FALLS
{controls}

* HOLD AND OUT AT THE TRIM LEVEL
vinp inpsource 0 {level}
rinp inpsource inp 1k
vout outsource 0 {level}
rout outsource out 1k

* PROBES
vprobe_a asource 0 dc {level} ac 1
rprobe_a asource a {ohms:g}
vprobe_b bsource 0 dc {level} ac 0
rprobe_b bsource b {ohms:g}

xcore vdd 0 inp out a b ph1 ph1b ph2 ph2b ph3 ph3b code4 code3 code2 code1 code0
+ codeb4 codeb3 codeb2 codeb1 codeb0 switch_core
* Once ph3 has stored them the sinks' gates have no DC path, and with them floating the operating point
* failed at tt. The preset pin low diode-connects each sink as ph3 does, so the operating point holds
* their stored level; the preset switches touch neither A nor B.
vpreset presetsource 0 0
rpreset presetsource preset 1k
xoffset vdd 0 a b azp azn preset ph3 nbias pbias offset_amplifier
xintegrator vdd 0 azp azn nullp vref ph1 nbias pbias integrator
cnullp nullp 0 1p

* WIRE LOADS
{wires}
"""


def core_controls(vdd, code=sensor.RESET_CODE):
    """Phases ph1, ph2 and ph3 low with their complements high, and the DAC code, each through 1 kOhm."""
    levels = {"ph1": 0.0, "ph2": 0.0, "ph3": 0.0, "ph1b": vdd, "ph2b": vdd, "ph3b": vdd}
    for bit in range(5):
        levels[f"code{bit}"] = vdd * ((code >> bit) & 1)
        levels[f"codeb{bit}"] = vdd - levels[f"code{bit}"]
    return "\n".join(f"v{name} {name}source 0 {level:g}\nr{name} {name}source {name} 1k" for name, level in levels.items())


def capacitance_control(nodes=PROBED, ready=True):
    """Control block that drives each node in turn through its probe (vprobe_NODE from NODEsource through
    rprobe_NODE of SOURCE_OHMS) with the others held, and prints C = Im(I/V)/omega at each decade point."""
    low, high = PROBE_DECADES
    lines = [".control", "op"]
    if ready:
        lines += ["let ready_v = v(ready)", 'echo "ready_v = $&ready_v"', "let pair_v = v(xoffset.tail) - v(a)",
                  'echo "pair_v = $&pair_v"']
    for node in nodes:
        for other in nodes:
            lines.append(f"alter vprobe_{other} ac = {1 if other == node else 0}")
        lines.append(f"ac dec 1 {low:g} {high:g}")
        lines.append(f"let admittance = (v({node}source) - v({node})) / ({SOURCE_OHMS:g} * v({node}))")
        lines.append(f"let farads = imag(admittance) / (2 * pi * real(frequency))")
        for index in range(3):
            lines.append(f"let c_{node}_{index} = farads[{index}]")
            lines.append(f'echo "c_{node}_{index} = $&c_{node}_{index}"')
    return "\n".join(lines + [".endc"])


def read_capacitances(log, nodes=PROBED, limits=CAPACITANCE_RANGE):
    """Capacitance of each node at the middle decade point from the log of a capacitance_control run. It
    must not move by more than FLATNESS over the two decades, so that no resistance or loop shows in it."""
    values = {}
    for node in nodes:
        readings = figures(log, [f"c_{node}_{index}" for index in range(3)])
        low, middle, high = readings.values()
        if not all(abs(reading - middle) <= FLATNESS * abs(middle) for reading in (low, high)):
            raise SensorInputError(f"node {node} reads {low * 1e15:.2f}, {middle * 1e15:.2f} and {high * 1e15:.2f} fF "
                                   "over two decades: not a capacitance")
        if not limits[0] <= middle <= limits[1]:
            raise SensorInputError(f"node {node} reads {middle * 1e15:.2f} fF, outside {limits[0] * 1e15:g} to {limits[1] * 1e15:g} fF")
        values[node] = middle
    return values


# The ready delay node, charged by 30 nA, also came out at 0.47 V with ready low in that operating point.
BIAS_NODES = ("nbias", "pbias", "vref", "ready", "xbias.delay", "xbias.readyb")


def _label(node):
    return node.replace(".", "_") + "_v"


BIAS_BENCH = """
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias vref ready bias_reference
.control
op
""" + "".join(f'let {_label(node)} = v({node})\necho "{_label(node)} = $&{_label(node)}"\n' for node in BIAS_NODES) + """.endc
"""


def bias_point(inputs):
    """The reference's own operating point, node by node; it must be running."""
    log = inputs.simulate("bias_point", "bias reference operating point", BIAS_BENCH)
    levels = figures(log, [_label(node) for node in BIAS_NODES])
    if levels["ready_v"] < inputs.vdd / 2 or not BIAS_RANGE[0] <= inputs.vdd - levels["pbias_v"] <= BIAS_RANGE[1]:
        raise SensorInputError(f"the bias reference is not running alone: pbias {levels['pbias_v']:.3f} V, ready {levels['ready_v']:.3f} V")
    return {node: levels[_label(node)] for node in BIAS_NODES}


def core_deck(inputs, bias):
    wires = "\n".join(wire_load(node).replace(" vss ", " 0 ") for node in ("a", "b", "azp", "azn", "nullp", "vref"))
    nodeset = " ".join(f"v({node})={value:.6g}" for node, value in bias.items())
    return CORE_BENCH.format(controls=core_controls(inputs.vdd), level=TRIM_LEVEL, ohms=SOURCE_OHMS, wires=wires,
                             nodeset=nodeset)


def node_capacitance(inputs, report=print):
    """Capacitance of nodes A and B in farads in the state in which S1 opens: ph1, ph2 and ph3 low, the
    other node held, with the offset amplifier's gates, its load and the top level's wire loads. From a .ac
    admittance at the trim level."""
    deck = core_deck(inputs, bias_point(inputs)) + capacitance_control()
    log = inputs.simulate("node_capacitance", "node A and B capacitance", deck)
    levels = figures(log, ["ready_v", "pair_v"])
    if levels["ready_v"] < inputs.vdd / 2:
        raise SensorInputError("the bias reference is not ready")
    if not PAIR_RANGE[0] <= levels["pair_v"] <= PAIR_RANGE[1]:
        raise SensorInputError(f"the offset amplifier's tail sits {levels['pair_v']:.3f} V above A: its pair is not biased")
    values = read_capacitances(log)
    for node, value in values.items():
        report(f"node_{node}_pf = {value * 1e12:.5f}")
    return values
