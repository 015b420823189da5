"""Largest terminal voltage over every thin-oxide device"""

import numpy as np

from . import netlist


class StressError(ValueError):
    pass


def nodes_of(devices):
    """Every node that a device's drain, gate or source is on, ground left out."""
    names = set()
    for _, _, nodes in devices:
        for node in nodes[:3]:
            if node != "0":
                names.add(node)
    return sorted(names)


def save_lines(devices, per_line=8):
    """.save lines for the nodes that the stress figure reads."""
    names = [f"v({node})" for node in nodes_of(devices)]
    return [".save " + " ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]


def worst(devices, waves, start=None, stop=None):
    """Largest |Vgs|, |Vgd| or |Vds| over time, with the device, the pair and the time.

    waves maps a node name to its voltage array (ground may be left out) and holds 'time'.
    Every device's drain, gate and source must be in waves.
    """
    if not devices:
        raise StressError("no thin-oxide device in the netlist")
    t = np.asarray(waves["time"], dtype=float)
    keep = np.ones_like(t, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if not np.any(keep):
        raise StressError("no time point in the window")
    zero = np.zeros(int(keep.sum()))
    cache = {}

    def voltage(node):
        if node == "0":
            return zero
        if node not in cache:
            if node not in waves:
                raise StressError(f"node {node} is not in the waveforms")
            values = np.asarray(waves[node], dtype=float)[keep]
            if not np.all(np.isfinite(values)):
                raise StressError(f"node {node} holds NaN or infinity")
            cache[node] = values
        return cache[node]

    best = (-1.0, None, None, None)
    for path, model, nodes in devices:
        drain, gate, source = (voltage(n) for n in nodes[:3])
        for label, a, b in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
            difference = np.abs(a - b)
            index = int(np.argmax(difference))
            if difference[index] > best[0]:
                best = (float(difference[index]), path, label, float(t[keep][index]))
    return best


def from_files(netlists, raw_plot, start=None, stop=None):
    subckts, top = netlist.parse(netlists)
    devices = netlist.flatten(subckts, top)
    waves = _RawNodes(raw_plot)
    return worst(devices, waves, start, stop), len(devices)


class _RawNodes:
    """Node voltages of a raw plot, looked up by bare node name."""

    def __init__(self, plot):
        self.plot = plot

    def __contains__(self, node):
        return node == "time" or f"v({node})" in self.plot

    def __getitem__(self, node):
        if node == "time":
            return self.plot.time
        return self.plot[f"v({node})"]
