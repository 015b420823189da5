"""Converter bench figures"""

import argparse
import os
import re
import sys

import numpy as np

from . import netlist, raw, stress, wave

VLOGIC = 0.5
BAND = (0.882, 0.918)
ZERO_LOAD_BAND = (0.88, 0.95)
SETTLE_WIDTH = 100e-9
CLOCK_PERIOD = 12.5e-9


def _load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: the deck wrote no raw file")
    return raw.read_tran(path)


def _netlists(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise FileNotFoundError(f"{deck}: no deck in the run folder")
    return [deck]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 1.8u, 250n or 3e-6."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise wave.MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(folder, name):
    """The last value the run's deck gives a .param, as signoff's overrides come last."""
    values = []
    for line in open(_netlists(folder)[0]):
        words = line.split()
        if words and words[0].lower() == ".param":
            for item in words[1:]:
                key, _, value = item.partition("=")
                if key.lower() == name.lower():
                    values.append(value)
    if not values:
        raise wave.MeasureError(f"the deck sets no {name}")
    return spice_number(values[-1])


def _level(plot, name):
    values = plot[name]
    return VLOGIC * (np.max(values) - np.min(values)) + np.min(values)


def _first_edge(plot, name, rising=True, after=0.0):
    edges = wave.crossings(plot.time, plot[name], _level(plot, name), rising=rising)
    edges = edges[edges >= after]
    if len(edges) == 0:
        raise wave.MeasureError(f"{name} has no {'rising' if rising else 'falling'} edge")
    return float(edges[0])


def _stress(folder, plot):
    (value, device, pair, when), count = stress.from_files(_netlists(folder), plot)
    print(f"# stress: {count} thin-oxide devices, worst |V{pair}| at {device}, {when * 1e9:.2f} ns",
          file=sys.stderr)
    return value


def _shifter_hold(plot, allowance=3e-9):
    """Longest time any ls_up output disagrees with its noc input, in ns."""
    t = plot.time
    vout, vtop, vctl = plot["v(vout)"], plot["v(xdut.vtop)"], plot["v(xdut.vctl)"]
    valid = (vtop - vout > 0.6) & (vctl > 0.8)
    longest = 0.0
    for unit in range(4):
        for phase in ("p1", "p2"):
            expected = plot[f"v(xdut.{phase}_{unit})"] > 0.5 * vctl
            actual = plot[f"v(xdut.{phase}h_{unit})"] - vout > 0.5 * (vtop - vout)
            longest = max(longest, wave.disagreement(t, expected, actual, valid, allowance))
    return 1e9 * longest


def regulate(folder, raw_name, settle=500e-9, window=1e-6):
    plot = _load(folder, raw_name)
    t = plot.time

    def window_bounds():
        start = _first_edge(plot, "v(ready)") + settle
        stop = start + window
        if stop > t[-1]:
            raise wave.MeasureError(f"the run ends at {t[-1] * 1e6:.3f} us, before the window's end")
        return start, stop

    def efficiency():
        sources = [(plot[f"v({node})"], plot[f"i({source})"])
                   for node, source in (("vin", "vvin"), ("clk_src", "vclk"), ("en_src", "ven"),
                                        ("mode_src", "vmode"), ("vref_src", "vvref"))]
        return wave.efficiency(t, plot["v(vout)"], plot["i(vsense)"], sources, *window_bounds())

    return {
        "vout_avg_v": lambda: wave.mean(t, plot["v(vout)"], *window_bounds()),
        "ripple_mv": lambda: 1e3 * wave.peak_to_peak(t, plot["v(vout)"], *window_bounds()),
        "eff_pct": efficiency,
        "vstress_max_v": lambda: _stress(folder, plot),
        "ls_hold_ns": lambda: _shifter_hold(plot),
    }


def regulate_long(folder, raw_name):
    """The regulate figures over 4 us, long enough to hold the loop's bursts."""
    return regulate(folder, raw_name, settle=500e-9, window=4e-6)


def loadstep(folder, raw_name, t_step):
    plot = _load(folder, raw_name)

    def undershoot():
        ready = _first_edge(plot, "v(ready)")
        if t_step - 1e-6 < ready:
            raise wave.MeasureError("the step comes less than 1 us after READY")
        return 1e3 * wave.undershoot(plot.time, plot["v(vout)"], t_step, before=1e-6)

    return {
        "undershoot_mv": undershoot,
        "vstress_max_v": lambda: _stress(folder, plot),
        "ls_hold_ns": lambda: _shifter_hold(plot),
    }


def startup(folder, raw_name):
    plot = _load(folder, raw_name)
    t = plot.time

    def ready_time():
        enable = _first_edge(plot, "v(en_src)")
        disable = _first_edge(plot, "v(en_src)", rising=False, after=enable)
        settled = wave.ready_time(t, plot["v(ready)"], plot["v(vout)"], enable, disable,
                                  _level(plot, "v(ready)"), BAND[0], BAND[1], SETTLE_WIDTH)
        if settled is None:
            raise wave.MeasureError("the output never settled in band with READY high before disable")
        return 1e6 * settled

    return {"t_ready_us": ready_time, "vstress_max_v": lambda: _stress(folder, plot),
            "ls_hold_ns": lambda: _shifter_hold(plot)}


def startup_zero_load(folder, raw_name):
    """Both enables of the zero-load start: reach time, and the band once reached."""
    plot = _load(folder, raw_name)
    t = plot.time
    results = {}

    def intervals():
        if "intervals" not in results:
            enable = _first_edge(plot, "v(en_src)")
            disable = _first_edge(plot, "v(en_src)", rising=False, after=enable)
            restart = _first_edge(plot, "v(en_src)", after=disable)
            level = _level(plot, "v(ready)")
            results["intervals"] = [
                wave.band_after_reach(t, plot["v(vout)"], plot["v(ready)"], a, b, level, ZERO_LOAD_BAND[0])
                for a, b in ((enable, disable), (restart, t[-1]))]
        return results["intervals"]

    return {
        "t_reach_us": lambda: 1e6 * max(reach for reach, _, _ in intervals()),
        "vout_band_min_v": lambda: min(low for _, low, _ in intervals()),
        "vout_band_max_v": lambda: max(high for _, _, high in intervals()),
        "vstress_max_v": lambda: _stress(folder, plot),
        "ls_hold_ns": lambda: _shifter_hold(plot),
    }


def idle(folder, raw_name, settle=200e-9, guard=60e-9):
    plot = _load(folder, raw_name)

    def current():
        t = plot.time
        start = _first_edge(plot, "v(ready)") + settle
        bits = [plot[f"v(xdut.s{k})"] for k in range(4)]
        fires = wave.toggle_times(t, bits, 0.5 * float(np.max(bits[0])))
        fires = fires[fires > start]
        value, details = wave.idle_current(t, -plot["i(vvin)"], plot["v(vout)"], fires,
                                           CLOCK_PERIOD, start, t[-1], guard)
        for key, detail in details.items():
            print(f"# idle {key}: {detail:.4g}", file=sys.stderr)
        print(f"# idle fires in window: {len(fires)}", file=sys.stderr)
        return 1e6 * value

    return {"iin_ua": current}


def evaluate(figures):
    """Compute each figure on its own, so that one failure never hides another.

    Returns the values found and the reasons for those that could not be computed.
    """
    values, missing = {}, {}
    for name, compute in figures.items():
        try:
            value = compute()
            if not np.isfinite(value):
                raise wave.MeasureError(f"{name} is not finite")
            values[name] = value
        except (wave.MeasureError, stress.StressError, raw.RawError, netlist.NetlistError,
                FileNotFoundError, KeyError) as error:
            missing[name] = str(error)
    return values, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.post")
    parser.add_argument("bench", choices=["regulate", "regulate_long", "loadstep", "startup", "startup_zero_load", "idle"])
    parser.add_argument("--step", type=float, help="load step time, s (default: the deck's tstep)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", help="raw file name in the folder, if not BENCH.raw")
    args = parser.parse_args(argv)
    raw_name = args.raw or f"{args.bench}.raw"
    if args.bench == "loadstep":
        step = args.step if args.step is not None else deck_parameter(args.folder, "tstep")
        figures = loadstep(args.folder, raw_name, step)
    else:
        figures = globals()[args.bench](args.folder, raw_name)
    values, missing = evaluate(figures)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    # a missing figure fails its row in signoff, which reports it as not measured
    for name, reason in missing.items():
        print(f"# no figure for {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
