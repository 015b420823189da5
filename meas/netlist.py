"""SPICE netlist flattening for device-level checks"""

import os
import re


class NetlistError(ValueError):
    pass


LV_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def _logical_lines(text, source):
    lines = []
    for number, raw_line in enumerate(text.splitlines(), 1):
        line = raw_line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0] + " " + stripped[1:], lines[-1][1])
            continue
        lines.append((stripped, f"{source}:{number}"))
    return lines


def _tokens(line):
    # join "name = value" into one token
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []  # (name, nodes, model)


def parse(paths, skip_control=True):
    """Subcircuits and top-level instances of one or more netlist files.

    .include and .inc lines are followed; a path that does not exist is an error.
    Returns (subckts, top) where top is a Subckt holding the top-level instances.
    """
    subckts = {}
    top = Subckt("", [])
    seen = set()

    def read(path):
        real = os.path.realpath(path)
        if real in seen:
            return
        seen.add(real)
        if not os.path.isfile(path):
            raise NetlistError(f"{path}: no such netlist")
        with open(path, encoding="latin-1") as handle:
            text = handle.read()
        current = top
        in_control = False
        for line, where in _logical_lines(text, path):
            lower = line.lower()
            if lower.startswith(".control"):
                in_control = True
                continue
            if lower.startswith(".endc"):
                in_control = False
                continue
            if in_control and skip_control:
                continue
            words = _tokens(line)
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise NetlistError(f"{where}: .include without a path")
                target = words[1].strip("'\"")
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                read(target)
                continue
            if keyword == ".subckt":
                if current is not top:
                    raise NetlistError(f"{where}: nested .subckt")
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = Subckt(words[1].lower(), ports)
                subckts[current.name] = current
                continue
            if keyword == ".ends":
                if current is top:
                    raise NetlistError(f"{where}: .ends without .subckt")
                current = top
                continue
            if keyword.startswith("x"):
                positional = [w for w in words[1:] if "=" not in w]
                if len(positional) < 2:
                    raise NetlistError(f"{where}: instance without nodes or model: {line}")
                current.instances.append((words[0].lower(), [n.lower() for n in positional[:-1]],
                                          positional[-1].lower()))
        if current is not top:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")

    for path in paths:
        read(path)
    return subckts, top


def flatten(subckts, top, leaf_models=LV_DEVICES):
    """Every instance of a leaf model, as (path, model, nodes) with ngspice node names."""
    found = []

    def walk(cell, prefix, mapping, depth):
        if depth > 30:
            raise NetlistError("hierarchy deeper than 30 levels")
        for name, nodes, model in cell.instances:
            path = prefix + name
            actual = [mapping.get(n, n if prefix == "" or n == "0" else prefix + n) for n in nodes]
            if model in leaf_models:
                found.append((path, model, actual))
                continue
            child = subckts.get(model)
            if child is None:
                continue
            if len(child.ports) != len(actual):
                raise NetlistError(f"{path}: {len(actual)} nodes for {model}, which has {len(child.ports)} ports")
            walk(child, path + ".", dict(zip(child.ports, actual)), depth + 1)

    walk(top, "", {}, 0)
    return found
