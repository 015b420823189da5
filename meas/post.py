"""Converter bench figures"""

import argparse
import os
import sys

import numpy as np

from . import raw, stress, wave

VLOGIC = 0.5
BAND = (0.882, 0.918)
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


def regulate(folder, raw_name, settle=500e-9, window=2e-6):
    plot = _load(folder, raw_name)
    t = plot.time
    start = _first_edge(plot, "v(ready)") + settle
    stop = start + window
    if stop > t[-1]:
        raise wave.MeasureError(f"the run ends at {t[-1] * 1e6:.3f} us, before the window's end")
    vout = plot["v(vout)"]
    sources = [(plot[f"v({node})"], plot[f"i({source})"])
               for node, source in (("vin", "vvin"), ("clk_src", "vclk"), ("en_src", "ven"),
                                    ("mode_src", "vmode"), ("vref_src", "vvref"))]
    return {
        "vout_avg_v": wave.mean(t, vout, start, stop),
        "ripple_mv": 1e3 * wave.peak_to_peak(t, vout, start, stop),
        "eff_pct": wave.efficiency(t, vout, plot["i(vsense)"], sources, start, stop),
        "vstress_max_v": _stress(folder, plot),
    }


def loadstep(folder, raw_name, t_step):
    plot = _load(folder, raw_name)
    ready = _first_edge(plot, "v(ready)")
    if t_step - 1e-6 < ready:
        raise wave.MeasureError("the step comes less than 1 us after READY")
    return {
        "undershoot_mv": 1e3 * wave.undershoot(plot.time, plot["v(vout)"], t_step, before=1e-6),
        "vstress_max_v": _stress(folder, plot),
    }


def startup(folder, raw_name):
    plot = _load(folder, raw_name)
    t = plot.time
    enable = _first_edge(plot, "v(en_src)")
    disable = _first_edge(plot, "v(en_src)", rising=False, after=enable)
    settled = wave.ready_time(t, plot["v(ready)"], plot["v(vout)"], enable, disable,
                              _level(plot, "v(ready)"), BAND[0], BAND[1], SETTLE_WIDTH)
    if settled is None:
        raise wave.MeasureError("the output never settled in band with READY high before disable")
    return {"t_ready_us": 1e6 * settled, "vstress_max_v": _stress(folder, plot)}


def idle(folder, raw_name, settle=200e-9, guard=60e-9):
    plot = _load(folder, raw_name)
    t = plot.time
    start = _first_edge(plot, "v(ready)") + settle
    bits = [plot[f"v(xdut.s{k})"] for k in range(4)]
    fires = wave.toggle_times(t, bits, 0.5 * float(np.max(bits[0])))
    fires = fires[fires > start]
    current, details = wave.idle_current(t, -plot["i(vvin)"], plot["v(vout)"], fires,
                                         CLOCK_PERIOD, start, t[-1], guard)
    for key, value in details.items():
        print(f"# idle {key}: {value:.4g}", file=sys.stderr)
    print(f"# idle fires in window: {len(fires)}", file=sys.stderr)
    return {"iin_ua": 1e6 * current}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.post")
    parser.add_argument("bench", choices=["regulate", "loadstep", "startup", "idle"])
    parser.add_argument("--step", type=float, default=1.8e-6, help="load step time, s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", help="raw file name in the folder, if not BENCH.raw")
    args = parser.parse_args(argv)
    raw_name = args.raw or f"{args.bench}.raw"
    if args.bench == "loadstep":
        figures = loadstep(args.folder, raw_name, args.step)
    else:
        figures = globals()[args.bench](args.folder, raw_name)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise wave.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
