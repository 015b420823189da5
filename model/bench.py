"""Model bench"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from meas import raw, wave

from . import blocks, design, run
from . import whetcap_model as model

PERIOD = 12.5e-9
WINDOW = (150e-9, 750e-9)
STEADY_CLOCKS = 2400
STEADY_SKIP = 2e-6
SEED = 1
VCTL_RANGE = (0.9, 1.3)

# supply run settings, passed to benches/model_supply.sp
SUPPLY = {"t_step": 1.5e-6, "i_low": 0.1e-3, "i_high": 0.55e-3, "r_control": 39e3}

# values that no block run gives, with where they come from
PLAN = {
    "g_clamp": (20e-3, "clamp slope, an estimate"),
    "logic_delay": (0.5e-9, "gated clock, phase flip-flop and S gate, an estimate"),
    "i_logic": (14e-6, "clocked logic, clock buffers and leakage from the plan's budget"),
}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCLK")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise run.RunError(f"not set: {', '.join(missing)}; run this bench through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def transistor_mean(folder):
    """Output mean of the short whole-converter run over the window after READY."""
    plot = raw.read_tran(folder / "model_short.raw")
    t = plot.time
    ready = plot["v(ready)"]
    edges = wave.crossings(t, ready, 0.5 * (ready.max() + ready.min()), rising=True)
    if len(edges) == 0 or ready.max() - ready.min() < 0.5:
        raise wave.MeasureError("READY never rose in the short run")
    start, stop = edges[0] + WINDOW[0], edges[0] + WINDOW[1]
    vout = plot["v(vout)"]
    return {
        "mean": wave.mean(t, vout, start, stop),
        "ripple": wave.peak_to_peak(t, vout, start, stop),
        "ready": float(edges[0]),
    }


def supply_level(logs):
    """VCTL from the bias and vctl blocks under the control load."""
    level = blocks.log_value(logs["model_supply"], "model_supply", "vctl")
    if not VCTL_RANGE[0] <= level <= VCTL_RANGE[1]:
        raise blocks.FitError(f"VCTL is {level:.3f} V, outside {VCTL_RANGE[0]} to {VCTL_RANGE[1]} V")
    return level


def parameters(folder, logs, settings):
    """Fit every parameter of the corner from the block runs and the netlists."""
    vdd = float(settings["vdd"])
    vclk = float(settings["vclk"])
    vcontrol = supply_level(logs)
    drawn = design.values()
    design.preamp_matches(Path(settings["netlist"]).read_text(), (run.ROOT / "benches/model_comp.sp").read_text())

    # fit the power stage
    unit = blocks.unit(raw.read_tran(folder / "model_unit.raw"), vcontrol)
    mim = unit["c_unit"] / (2 * drawn["c_cell_drawn"])

    # fit the comparator
    tran = raw.read_tran(folder / "model_comp_tran.raw")
    noise = raw.read(folder / "model_comp_noise.raw")[0]
    vth = blocks.log_value(logs["model_comp"], "model_comp", "latch threshold")
    t_integration = blocks.integration_time(tran, vcontrol, vclk, vth)
    noise_rms = blocks.noise_rms(noise["frequency"], noise["inoise_spectrum"], t_integration,
                                 drawn["c_hold_drawn"] * mim, float(settings["temp"]))
    i_comparator = blocks.supply_current(tran, 14.5e-9, 14.5e-9 + 4 * PERIOD)
    code = blocks.log_value(logs["model_comp"], "model_comp", "trim code")
    threshold = blocks.log_value(logs["model_comp"], "model_comp", "threshold after calibration")
    trim_step = blocks.log_value(logs["model_comp"], "model_comp", "trim step")

    # fit the top rail and supplies
    c_reservoir = drawn["c_reservoir_drawn"] * mim
    rail = blocks.limiter(raw.read_tran(folder / "model_supply.raw"), SUPPLY["t_step"], SUPPLY["i_low"],
                          SUPPLY["i_high"], c_reservoir, SUPPLY["r_control"])
    values = dict(unit)
    values.update({
        "units": 4,
        "cells": 2,
        "c_out": drawn["c_out_drawn"] * mim,
        "vlim": rail["vlim"],
        "c_reservoir": c_reservoir,
        "g_limiter": rail["g_limiter"],
        "tau_limiter": rail["tau_limiter"],
        "g_clamp": PLAN["g_clamp"][0],
        "vin": vdd,
        "vref": 0.6,
        "ratio": drawn["ratio"],
        "f_clock": 1 / PERIOD,
        "logic_delay": PLAN["logic_delay"][0],
        "offset": -threshold,
        "trim_step": trim_step,
        "noise_rms": noise_rms,
        "r_load": 900.0,
        "r_divider": drawn["r_divider"],
        "i_quiescent": i_comparator + rail["i_supplies"] + PLAN["i_logic"][0],
    })
    extra = {"vcontrol": vcontrol, "mim_factor": mim, "t_integration": t_integration, "vth_latch": vth,
             "i_comparator": i_comparator, "trim_code": code, "i_supplies": rail["i_supplies"],
             "limiter_droop": rail["droop"], "limiter_fit_rms": rail["fit_rms"]}
    return model.Parameters.from_mapping(values), extra


def report(name, value):
    if not math.isfinite(value):
        raise wave.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def evaluate(folder, logs, settings, corner):
    """Fit, run the model and compare; returns the figures."""
    p, extra = parameters(folder, logs, settings)
    record = {"corner": corner, "parameters": vars(p), "derived": extra, "plan": {k: v[1] for k, v in PLAN.items()}}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1))
    print(f"model: parameters at {corner}", file=sys.stderr)
    for key, value in [*vars(p).items(), *extra.items()]:
        print(f"  {key:22s} {value:.5g}", file=sys.stderr)
    closed = model.estimate(p)
    print("model: closed form " + ", ".join(f"{key} {value:.4g}" for key, value in closed.items()), file=sys.stderr)

    # run the model at steady state, comparator noise on
    print("model: running the loop model", file=sys.stderr, flush=True)
    steady = model.simulate(p, STEADY_CLOCKS, seed=SEED)
    stop = STEADY_CLOCKS * PERIOD - PERIOD
    figures = {
        "model_vout_avg_v": steady.mean(STEADY_SKIP, stop),
        "model_ripple_mv": 1e3 * steady.ripple(STEADY_SKIP, stop),
        "model_eff_pct": 1e2 * steady.efficiency(STEADY_SKIP, stop),
    }
    print(f"model: fire duty {steady.duty(STEADY_SKIP, stop):.3f}, offset after calibration "
          f"{1e3 * p.offset:.2f} mV at the input (trim step {1e3 * p.trim_step:.2f} mV), "
          f"{1e3 * p.offset / p.ratio:.2f} mV at VOUT", file=sys.stderr)

    # compare with the transistors from the same preset over the same window, noise off
    transistor = transistor_mean(folder)
    window = (PERIOD + WINDOW[0], PERIOD + WINDOW[1])
    clocks = int(math.ceil(window[1] / PERIOD)) + 2
    quiet = model.simulate(p, clocks, noise=False).mean(*window)
    noisy = model.simulate(p, clocks, seed=SEED).mean(*window)
    print(f"model: short window, model {quiet:.5f} V ({noisy:.5f} V with noise), transistors "
          f"{transistor['mean']:.5f} V, ripple {1e3 * transistor['ripple']:.1f} mV, "
          f"READY at {1e6 * transistor['ready']:.3f} us", file=sys.stderr)
    figures["short_vout_avg_v"] = transistor["mean"]
    figures["agree_mv"] = 1e3 * abs(quiet - transistor["mean"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.parse_args(argv)
    settings = environment()
    folder = Path(settings["dir"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # start the short transistor run, then the block runs one at a time beside it
    header, netlist = settings["header"], settings["netlist"]
    short = run.start(run.compose("model_short", header, netlist, folder), ["model_short.raw"])
    try:
        supply = {"ilow": SUPPLY["i_low"], "ihigh": SUPPLY["i_high"], "tstep": SUPPLY["t_step"],
                  "vcontrol_load": SUPPLY["r_control"]}
        logs = {"model_supply": run.run_one("model_supply", ["model_supply.raw"], header, netlist, folder, supply)}
        overrides = {"vcontrol": supply_level(logs)}
        logs["model_unit"] = run.run_one("model_unit", ["model_unit.raw"], header, netlist, folder, overrides)
        logs["model_comp"] = run.run_one("model_comp", ["model_comp_noise.raw", "model_comp_tran.raw"],
                                         header, netlist, folder, overrides)
        logs["model_short"] = run.finish(*short, ["model_short.raw"])
    except BaseException:
        run.stop(short[0])
        raise

    for name, value in evaluate(folder, logs, settings, corner).items():
        report(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.RunError, design.DesignError, blocks.FitError, model.ParameterError,
            wave.MeasureError, raw.RawError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
