"""Input-current breakdown of the metered converter"""

import argparse
import os
import re
import sys

import numpy as np

from . import raw, wave

METER = re.compile(r"^i\(v\.xdut\.vm_(x[a-z0-9_]+?)_(vin|vctl|vtop)\)$")
GROUPS = [
    ("power stage", re.compile(r"^xu\d+$")),
    ("level shifters", re.compile(r"^xls")),
    ("clock generators", re.compile(r"^xnoc")),
    ("comparator", re.compile(r"^xcmp$")),
    ("logic", re.compile(r"^xctrl$")),
    ("limiter", re.compile(r"^xlim$")),
    ("control supply", re.compile(r"^xvctl$")),
    ("bias", re.compile(r"^xbias$")),
    ("shunt", re.compile(r"^xsh$")),
    ("input decoupling", re.compile(r"^xcin")),
]


def group_of(instance):
    for name, pattern in GROUPS:
        if pattern.match(instance):
            return name
    raise wave.MeasureError(f"instance {instance} belongs to no group")


def meters(plot, start, stop):
    """Mean current into every block from each rail, keyed (group, rail); out of a block is negative."""
    found = {}
    for name in plot.names:
        match = METER.match(name.lower())
        if not match:
            continue
        key = (group_of(match.group(1)), match.group(2))
        found[key] = found.get(key, 0.0) + wave.mean(plot.time, plot[name], start, stop)
    if not found:
        raise wave.MeasureError("the run holds no ammeter current")
    return found


def breakdown(currents, input_current, output_current):
    """Rows of (item, uA from VIN) that add up to the input current.

    The 2:1 stage ideally draws half the output current through the limiter's pass. The
    rest is split between the power stage's excess on VTOP, the limiter's own current, the
    control supply (with its consumers listed apart) and the other VIN blocks.
    """
    def get(group, rail):
        return currents.get((group, rail), 0.0)

    vtop_out = -get("limiter", "vtop")
    vctl_out = -get("control supply", "vctl")
    if vtop_out <= 0:
        raise wave.MeasureError(f"the limiter delivers {vtop_out:.3g} A to VTOP")
    if vctl_out <= 0:
        raise wave.MeasureError(f"the control supply delivers {vctl_out:.3g} A to VCTL")
    ideal = 0.5 * output_current
    rows = [
        ("half the output current (ideal 2:1)", ideal),
        ("power stage and shifters on VTOP beyond that", vtop_out - ideal),
        ("limiter's own current", get("limiter", "vin") - vtop_out),
        ("control supply, stage and bleed", get("control supply", "vin") - vctl_out),
    ]
    for group in ("comparator", "logic", "clock generators", "power stage", "level shifters"):
        rows.append((f"VCTL to the {group}", get(group, "vctl")))
    rows.append(("VCTL not accounted for", vctl_out - sum(get(g, "vctl") for g in (
        "comparator", "logic", "clock generators", "power stage", "level shifters"))))
    for group in ("bias", "shunt", "input decoupling"):
        rows.append((group, get(group, "vin")))
    rows.append(("VIN not accounted for", input_current - sum(value for _, value in rows)))
    return [(item, 1e6 * value) for item, value in rows]


def markdown(rows, input_current, output_current, efficiency, run):
    lines = [
        "# Input-current breakdown at 1 mA",
        "",
        f"Written by `python3 -m meas.loss` from {run}. Means over the regulate window",
        "(0.5 us after READY, 2 us long), from an ammeter on every block's VIN, VCTL and VTOP",
        "pin (build/whetcap_metered.spice, written by scripts/meter_netlist.py).",
        "",
        "| item | uA from VIN |",
        "|---|---|",
    ]
    lines += [f"| {item} | {value:.1f} |" for item, value in rows]
    lines += [
        "",
        f"Input current {1e6 * input_current:.1f} uA, output current {1e6 * output_current:.1f} uA, "
        f"efficiency {efficiency:.1f} %. The VCTL rows are part of the control supply's VIN current.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.loss")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="loss.raw")
    parser.add_argument("--markdown", help="also write the table here")
    parser.add_argument("--run", default="a signoff sim run of the loss bench")
    args = parser.parse_args(argv)
    plot = raw.read_tran(os.path.join(args.folder, args.raw))
    ready = wave.crossings(plot.time, plot["v(ready)"], 0.5 * float(np.max(plot["v(ready)"])))
    if len(ready) == 0:
        raise wave.MeasureError("READY never rises")
    start, stop = float(ready[0]) + 500e-9, float(ready[0]) + 2.5e-6
    input_current = -wave.mean(plot.time, plot["i(vvin)"], start, stop)
    output_current = wave.mean(plot.time, plot["i(vsense)"], start, stop)
    rows = breakdown(meters(plot, start, stop), input_current, output_current)
    efficiency = 100 * wave.mean(plot.time, plot["v(vout)"] * plot["i(vsense)"], start, stop) / \
        wave.mean(plot.time, plot["v(vin)"] * -plot["i(vvin)"], start, stop)
    for item, value in rows:
        print(f"# {item}: {value:.1f} uA", file=sys.stderr)
    print(f"overhead_ua = {1e6 * input_current - 0.5e6 * output_current:.6g}")
    limiter_own = dict(rows)["limiter's own current"]
    print(f"limiter_own_ua = {limiter_own:.6g}")
    if args.markdown:
        with open(args.markdown, "w") as handle:
            handle.write(markdown(rows, input_current, output_current, efficiency, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
