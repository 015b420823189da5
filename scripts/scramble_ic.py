"""Scrambled start states of the logic's storage nodes"""

import argparse
import random
import sys

# storage nodes of each cell that holds state, in complementary pairs, named as in
# the cells extracted from the kit's layout (build/ctrl_cells.spice): the slave and
# master latches of the flip-flop (the kit schematic's net2/net5 and net4/net6) and
# the clock gate's latch (net1/int_GATE)
STORAGE = {
    "sg13g2_dfrbpq_1": [("n_1840_334", "n_1583_191"), ("n_324_432", "n_298_337")],
    "sg13g2_lgcp_1": [("n_134_80", "n_66_116")],
}


def instances(lines):
    """(instance, cell) of every stateful kit cell in a ctrl netlist."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "X" and words[-1] in STORAGE:
            found.append((words[0].lower(), words[-1]))
    return found


def ic_lines(found, level, seed, prefix):
    """One .ic line a cell, each pair set to a random but complementary state."""
    generator = random.Random(seed)
    lines = []
    for instance, cell in found:
        values = []
        for high, low in STORAGE[cell]:
            bit = generator.randint(0, 1)
            values.append(f"v({prefix}.{instance}.{high.lower()})={level * bit:g}")
            values.append(f"v({prefix}.{instance}.{low.lower()})={level * (1 - bit):g}")
        lines.append(".ic " + " ".join(values))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scramble_ic")
    parser.add_argument("netlist")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--level", type=float, default=0.95)
    parser.add_argument("--prefix", default="xdut.xctrl")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        found = instances(handle)
    if not found:
        print(f"scramble_ic: no stateful cell in {args.netlist}", file=sys.stderr)
        return 1
    print(f"* written by scripts/scramble_ic.py from {args.netlist}, seed {args.seed}")
    print("\n".join(ic_lines(found, args.level, args.seed, args.prefix)))
    print(f"scramble_ic: {len(found)} cells scrambled", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
