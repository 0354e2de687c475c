"""Largest voltage across any terminal pair of the devices of given subcircuits, from saved node voltages."""

import itertools
import re

import numpy as np

from .charge import MeasurementError, load_trace

# Terminal count of each device the boosted paths use: MOS d g s b, capacitors and wire loads plus minus.
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2}


def _cards(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of the .subckt blocks in a netlist text."""
    found, current = {}, None
    for line in _cards(text):
        words = re.sub(r"[;$].*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            found[current][1].append((head, nodes[:-1], nodes[-1]))
    return found


def device_pairs(text, top, path, ports=None):
    """Node pairs (full names under `path`) of every kit device under subcircuit `top`, expanded through the hierarchy.
    `ports` maps the top's ports to the bench's nets; unmapped ports are named under `path`."""
    blocks = subcircuits(text)
    if top not in blocks:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    pairs = set()

    def walk(name, prefix, mapping):
        for instance, nodes, model in blocks[name][1]:
            named = [mapping.get(node, node if node in ("0", "gnd") else f"{prefix}.{node}") for node in nodes]
            if model in TERMINALS:
                terminals = named[: TERMINALS[model]]
                pairs.update(tuple(sorted(pair)) for pair in itertools.combinations(set(terminals), 2))
            elif model in blocks:
                walk(model, f"{prefix}.{instance}", dict(zip(blocks[model][0], named)))

    walk(top, path, {port: (ports or {}).get(port, f"{path}.{port}") for port in blocks[top][0]})
    return sorted(pairs)


def _peak(pairs, traces):
    """(volts, pair, sample index) of the largest |v(a) - v(b)|."""
    worst, where, index = -1.0, None, 0
    for a, b in pairs:
        missing = [node for node in (a, b) if node not in ("0", "gnd") and node not in traces]
        if missing:
            raise MeasurementError(f"no trace of node {missing[0]}")
        difference = np.abs(traces.get(a, 0.0) - traces.get(b, 0.0))
        value = float(np.max(difference))
        if not np.isfinite(value):
            raise MeasurementError(f"samples of {a} or {b} are not finite")
        if value > worst:
            worst, where, index = value, (a, b), int(np.argmax(difference))
    if where is None:
        raise MeasurementError("no device terminals to compare")
    return worst, where, index


def largest(pairs, traces):
    """(volts, pair) of the largest |v(a) - v(b)| over time; traces maps a node name to its samples."""
    return _peak(pairs, traces)[:2]


def load_timed(path, names):
    """The wrdata file of `names`, each written with its own time column, as (time, {name: samples})."""
    time, data = load_trace(path, columns=2 * len(names))
    return time, {name: data[:, 2 * index] for index, name in enumerate(names)}


def largest_between(pairs, time, traces, start, stop):
    """(volts, pair, time of the peak) of the largest |v(a) - v(b)| from `start` to `stop`."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no samples from {start:.6g} to {stop:.6g} s")
    volts, pair, index = _peak(pairs, {name: samples[inside] for name, samples in traces.items()})
    return volts, pair, float(time[inside][index])
