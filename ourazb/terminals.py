"""Largest voltage across any terminal pair of the devices of given subcircuits, from saved node voltages."""

import itertools
import re
from pathlib import Path

import numpy as np

from .charge import MeasurementError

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


def largest(pairs, traces):
    """(volts, pair) of the largest |v(a) - v(b)| over time; traces maps a node name to its samples."""
    worst, where = -1.0, None
    for a, b in pairs:
        missing = [node for node in (a, b) if node not in ("0", "gnd") and node not in traces]
        if missing:
            raise MeasurementError(f"no trace of node {missing[0]}")
        value = float(np.max(np.abs(traces.get(a, 0.0) - traces.get(b, 0.0))))
        if not np.isfinite(value):
            raise MeasurementError(f"samples of {a} or {b} are not finite")
        if value > worst:
            worst, where = value, (a, b)
    if where is None:
        raise MeasurementError("no device terminals to compare")
    return worst, where


def _load(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such trace")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(names)} nodes")
    return data


def load_columns(path, names):
    """The wrdata file of `names` (each written with its own time column) as {name: samples}."""
    data = _load(path, names)
    return {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def load_timed(path, names):
    """Like load_columns, with the time column: (time, {name: samples})."""
    data = _load(path, names)
    time = data[:, 0]
    if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time column is short, not finite or runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def largest_between(pairs, time, traces, start, stop):
    """(volts, pair, time of the peak) of the largest |v(a) - v(b)| from `start` to `stop`."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no samples from {start:.6g} to {stop:.6g} s")
    window = {name: samples[inside] for name, samples in traces.items()}
    volts, pair = largest(pairs, window)
    a, b = (window.get(node, 0.0) for node in pair)
    return volts, pair, float(time[inside][np.argmax(np.abs(a - b))])
