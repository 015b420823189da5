#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys


def read_cell_library(path):
    """Return {cell: (pins, text)} for every .subckt in a kit SPICE file."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                pins = words[2:]
                lines = [line]
            elif name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    cells[name] = (pins, "".join(lines))
                    name = None
    return cells


def count_devices(text):
    return sum(1 for line in text.splitlines() if line[:1].upper() in ("X", "M"))


def port_bit_names(module):
    """Map each port bit to its SPICE name (T[3] becomes T3)."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = module["netnames"].get(port, {}).get("offset", 0)
        for index, bit in enumerate(bits):
            names[(port, index)] = port if len(bits) == 1 else f"{port}{index + offset}"
    return names


def sanitise(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def build_netlist(module, cells, expected_ports, power, ground):
    failures = []

    # Name port bits first
    net_names = {}
    port_names = port_bit_names(module)
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            name = port_names[(port, index)]
            if not isinstance(bit, int):
                failures.append(f"port bit {name} is tied to constant {bit}")
            elif bit in net_names:
                failures.append(f"ports {net_names[bit]} and {name} share one net")
            else:
                net_names[bit] = name

    # Check the port order
    ordered = []
    for port, info in module["ports"].items():
        for index in range(len(info["bits"])):
            ordered.append(port_names[(port, index)])
    if sorted(ordered) != sorted(expected_ports):
        failures.append(f"ports {' '.join(ordered)} differ from {' '.join(expected_ports)}")

    # Name internal nets from visible Yosys names where there is one
    taken = set(net_names.values()) | {power, ground}
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if info.get("hide_name", 0):
            continue
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in net_names:
                continue
            base = sanitise(netname)
            name = base if len(info["bits"]) == 1 else f"{base}_{index + info.get('offset', 0)}"
            if name in taken:
                continue
            net_names[bit] = name
            taken.add(name)

    def net(bit):
        if not isinstance(bit, int):
            failures.append(f"constant {bit} on a cell pin")
            return "CONSTANT"
        if bit not in net_names:
            net_names[bit] = f"n{bit}"
        return net_names[bit]

    # Write one instance per cell in the kit's pin order
    instances = []
    used = {}
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cells:
            failures.append(f"cell {kind} ({instance}) is not in the cell library")
            continue
        pins, _ = cells[kind]
        used[kind] = used.get(kind, 0) + 1
        label = f"U{number}" if cell.get("hide_name", 0) else sanitise(instance)
        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                nodes.append(net(bits[0]))
            else:
                nodes.append(f"unconnected_{label}_{pin}")
        instances.append(f"X{label} {' '.join(nodes)} {kind}")

    return instances, used, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="kit standard-cell SPICE file")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies last")
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args()

    # Read the netlist and the cell library
    with open(arguments.netlist) as handle:
        design = json.load(handle)
    if arguments.top not in design.get("modules", {}):
        sys.exit(f"yosys_to_spice: module {arguments.top} is not in {arguments.netlist}")
    module = design["modules"][arguments.top]
    cells = read_cell_library(arguments.library)
    if not cells:
        sys.exit(f"yosys_to_spice: no .subckt found in {arguments.library}")

    # Map the instances and check the ports
    ports = arguments.ports.split()
    signal_ports = [port for port in ports if port not in (arguments.power, arguments.ground)]
    instances, used, failures = build_netlist(module, cells, signal_ports,
                                              arguments.power, arguments.ground)
    if failures:
        for failure in failures:
            print(f"yosys_to_spice: {failure}", file=sys.stderr)
        sys.exit(1)

    # Write the subcircuit and the kit cells it uses
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.top}: synthesised standard cells\n")
        handle.write(f".subckt {arguments.top} {' '.join(ports)}\n")
        for line in instances:
            handle.write(line + "\n")
        handle.write(f".ends {arguments.top}\n\n")
        handle.write("* Standard cells, copied at build time from the library given\n")
        for kind in sorted(used):
            handle.write(cells[kind][1])
            handle.write("\n")

    # Report the size
    devices = sum(count_devices(cells[kind][1]) * number for kind, number in used.items())
    summary = ", ".join(f"{kind} x{number}" for kind, number in sorted(used.items()))
    print(f"{arguments.top}: {sum(used.values())} cells, {devices} transistors ({summary})")


if __name__ == "__main__":
    main()
