"""Top netlist with an ammeter on every block's supply pin"""

import argparse
import re
import sys

RAILS = ("VIN", "VCTL", "VTOP")


def read_subckt(lines, name):
    """Header words and body lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    header, body, inside = None, [], False
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            header, inside = words, True
        elif inside and words and words[0].lower() == ".ends":
            return header, body
        elif inside:
            body.append(line.rstrip("\n"))
    raise ValueError(f"no subcircuit {name}")


def metered(lines, name, new_name, rails=RAILS):
    """The subcircuit renamed, each instance's rail pins fed through its own 0 V source.

    Returns the netlist text and the list of (source, instance, rail) in the order placed.
    """
    header, body = read_subckt(lines, name)
    out = [" ".join([".subckt", new_name] + header[2:])]
    meters = []
    for line in body:
        words = line.split()
        if not words or words[0][:1].upper() != "X" or line.lstrip().startswith("*"):
            out.append(line)
            continue
        instance = words[0]
        nodes = words[1:]
        model_at = next((k for k, w in enumerate(nodes) if "=" in w), len(nodes)) - 1
        for k in range(model_at):
            if nodes[k] in rails:
                rail = nodes[k]
                local = f"{rail}_{instance}"
                source = f"VM_{instance}_{rail}"
                nodes[k] = local
                out.append(f"{source} {rail} {local} 0")
                meters.append((source, instance, rail))
        out.append(" ".join([instance] + nodes))
    out.append(f".ends {new_name}")
    if not meters:
        raise ValueError(f"no instance of {name} connects to {', '.join(rails)}")
    return "\n".join(out) + "\n", meters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meter_netlist")
    parser.add_argument("netlist")
    parser.add_argument("--name", default="whetcap")
    parser.add_argument("--new-name", default="whetcap_metered")
    parser.add_argument("--prefix", default="xdut")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        text, meters = metered(handle.readlines(), args.name, args.new_name)
    print(f"* written by scripts/meter_netlist.py from {args.netlist}: {args.name} with an")
    print("* ammeter on every block's VIN, VCTL and VTOP pin")
    print(text, end="")
    for source, _, _ in meters:
        print(f".save i(v.{args.prefix}.{source.lower()})")
    print(f"meter_netlist: {len(meters)} ammeters", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
