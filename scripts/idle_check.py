"""Idle decomposition against the long run"""

import re
import sys


def figure(text, name):
    found = re.findall(rf"\b{name}=([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise ValueError(f"expected one {name} figure, found {len(found)}")
    return float(found[0])


def record(short_text, long_text, tolerance=0.1):
    short = figure(short_text, "iin_ua")
    long = figure(long_text, "iin_ua")
    difference = (short - long) / long
    verdict = "agrees" if abs(difference) <= tolerance else "DISAGREES"
    lines = [
        "# Idle decomposition check",
        "",
        "Written by `make idle-check` (scripts/idle_check.py) from the `idle` bench and the",
        "40 us `idle_long` run of long/whetcap_long.toml, both schematic, at tt.",
        "",
        "| run | iin_ua |",
        "|---|---|",
        f"| idle, decomposition over about 2 us | {short:.3g} |",
        f"| idle_long, 40 us | {long:.3g} |",
        "",
        f"The decomposition {verdict} with the long run within {tolerance:.0%} "
        f"({difference:+.1%}).",
    ]
    return "\n".join(lines) + "\n", abs(difference) <= tolerance


def main(argv):
    if len(argv) != 3:
        print("usage: idle_check.py SHORT_OUTPUT LONG_OUTPUT", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        short_text = handle.read()
    with open(argv[2]) as handle:
        long_text = handle.read()
    text, agrees = record(short_text, long_text)
    sys.stdout.write(text)
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
