"""Drawn values read from the netlists"""

import re

from .run import ROOT

MIM_DENSITY = 1.5e-3
RPPD_SHEET = 260.0
PREAMP_COPIES = {"xpa1": "xm1", "xpa2": "xm2", "xpat": "xmt"}


class DesignError(ValueError):
    pass


def _number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise DesignError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match[2]]
    return float(match[1]) * scale


def _logical_lines(text):
    lines = []
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _instance(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word.lower() for word in words[1:] if "=" not in word]
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    return words[0].lower(), positional[:-1], positional[-1], parameters


def subcircuits(text):
    """Every subcircuit of a file as {name: (ports, instances)}, instances as (name, nodes, model, parameters)."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current][1].append(_instance(line))
    return found


def instances(text, cell):
    """Instances of one subcircuit as (name, nodes, model, parameters), nodes in lower case."""
    found = subcircuits(text)
    if cell.lower() not in found:
        raise DesignError(f"no .subckt {cell}")
    return found[cell.lower()][1]


def read(path):
    try:
        return (ROOT / path).read_text()
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None


def mim_between(text, cell, first, second):
    """Drawn cap_cmim capacitance between two ports of a subcircuit, through its hierarchy, in farads."""
    cells = subcircuits(text)
    wanted = sorted([first.lower(), second.lower()])

    def walk(name, nets, prefix, depth):
        if depth > 10:
            raise DesignError(f"{cell} nests deeper than ten levels")
        total = 0.0
        for instance, nodes, model, parameters in cells[name][1]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model == "cap_cmim" and sorted(mapped) == wanted:
                total += _number(parameters["w"]) * _number(parameters["l"]) * MIM_DENSITY
            elif model in cells:
                total += walk(model, dict(zip(cells[model][0], mapped)), f"{prefix}{instance}.", depth + 1)
        return total

    if cell.lower() not in cells:
        raise DesignError(f"no .subckt {cell}")
    total = walk(cell.lower(), {}, "", 0)
    if total == 0:
        raise DesignError(f"{cell} has no cap_cmim between {first} and {second}")
    return total


def divider(text):
    """Ratio FB/VOUT and total resistance of the rppd divider, from its chain of segments."""
    squares = {}
    neighbours = {}
    for name, nodes, model, parameters in instances(text, "divider"):
        if model != "rppd":
            continue
        squares[name] = _number(parameters["l"]) / _number(parameters["w"])
        for node in nodes[:2]:
            neighbours.setdefault(node, []).append((name, [n for n in nodes[:2] if n != node][0]))

    used = set()

    def chain(start, stop):
        total, node = 0.0, start
        while node != stop:
            step = [(name, other) for name, other in neighbours.get(node, []) if name not in used]
            if len(step) != 1:
                raise DesignError(f"the divider leg from {start} to {stop} is not a plain chain at {node}")
            name, node = step[0]
            used.add(name)
            total += squares[name]
            if node in ("vout", "fb", "vss") and node != stop:
                raise DesignError(f"the divider leg from {start} reaches {node} before {stop}")
        return total

    top = chain("vout", "fb")
    bottom = chain("fb", "vss")
    if len(used) != len(squares):
        raise DesignError("the divider has rppd segments off its two legs")
    return bottom / (top + bottom), RPPD_SHEET * (top + bottom)


def values():
    """Drawn output capacitance, flying capacitance, hold capacitance and divider."""
    cell = read("spice/sc_cell.spice")
    top = read("spice/whetcap.spice")
    comparator = read("spice/comparator.spice")
    ratio, resistance = divider(read("spice/divider.spice"))
    result = {
        "c_cell_drawn": mim_between(cell, "sc_cell", "top", "bot"),
        "c_out_drawn": mim_between(top, "whetcap", "vout", "vss"),
        "c_hold_drawn": mim_between(comparator, "comparator", "gp", "vss"),
        "ratio": ratio,
        "r_divider": resistance,
        "c_reservoir_drawn": mim_between(read("spice/limiter.spice"), "limiter", "vtop", "vss"),
    }
    return result


def preamp_matches(netlist_text, deck_text):
    """Check that the model_comp deck's preamplifier still copies the comparator's pair and tail."""
    cell = {name: (model, parameters) for name, _, model, parameters in instances(netlist_text, "comparator")}
    deck = {}
    for line in _logical_lines(deck_text):
        if line.split()[0].lower() in PREAMP_COPIES:
            name, _, model, parameters = _instance(line)
            deck[name] = (model, parameters)
    for copy, original in PREAMP_COPIES.items():
        if copy not in deck or original not in cell:
            raise DesignError(f"{copy} in the deck or {original} in the comparator is missing")
        (model, parameters), (expected_model, expected) = deck[copy], cell[original]
        if model != expected_model or any(_number(parameters.get(key, "1")) != _number(expected.get(key, "1"))
                                          for key in ("w", "l", "ng")):
            raise DesignError(f"the preamplifier's {copy} no longer matches the comparator's {original}")
