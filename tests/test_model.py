"""Tests of the behavioural model and its parameter fits"""

import math

import numpy as np
import pytest

from meas import wave
from model import bench, blocks, design, run
from model import whetcap_model as model

# typical-corner values, close to what the block runs give
TYPICAL = dict(
    units=4, cells=2, c_unit=80e-12, r_switch_phase1=180.0, r_switch_phase2=180.0, c_bottom=0.3e-12,
    q_top_to_phase1=0.23e-12, q_top_to_phase2=0.11e-12, q_out_to_phase2=0.22e-12,
    q_control_to_phase1=0.1e-12, q_control_to_phase2=0.2e-12, toggle_delay=2e-9,
    c_out=500e-12, vlim=1.15, c_reservoir=300e-12, g_limiter=5.8e-3, tau_limiter=320e-9, g_clamp=20e-3,
    vin=2.2, vref=0.6, ratio=2 / 3, f_clock=80e6, logic_delay=0.5e-9, offset=0.0, trim_step=2e-3,
    noise_rms=0.4e-3, r_load=900.0, r_divider=455e3, i_quiescent=30e-6,
)


def typical(**changes):
    return model.Parameters.from_mapping(TYPICAL | changes)


def ideal(**changes):
    """Fast switches, no plate or drive charge, a stiff limiter and a large output capacitor."""
    values = dict(r_switch_phase1=20.0, r_switch_phase2=20.0, c_bottom=0.0, q_top_to_phase1=0.0,
                  q_top_to_phase2=0.0, q_out_to_phase2=0.0, q_control_to_phase1=0.0,
                  q_control_to_phase2=0.0, i_quiescent=0.0, noise_rms=0.0, c_out=100e-9,
                  g_limiter=0.2, tau_limiter=1e-6)
    return typical(**(values | changes))


def steady(p, clocks=600, skip=1e-6, **options):
    result = model.simulate(p, clocks, **options)
    stop = (clocks - 1) / p.f_clock
    return result, skip, stop


# impedances and losses against hand values
def test_series_limit_impedance():
    print("R_SSL of four 80 pF units at 10 MHz")
    assert model.r_ssl(typical(), 10e6) == pytest.approx(78.125, rel=1e-9)
    assert model.r_ssl(typical(c_unit=40e-12), 10e6) == pytest.approx(156.25, rel=1e-9)


def test_fast_switching_limit_impedance():
    print("R_FSL of 180 ohm switches, two cells a unit")
    assert model.r_fsl(typical()) == pytest.approx(45.0, rel=1e-9)
    assert model.r_fsl(typical(r_switch_phase1=360.0, r_switch_phase2=360.0)) == pytest.approx(90.0, rel=1e-9)


def test_bottom_plate_power():
    print("alpha C V^2 f with 0.3 pF at 0.9 V and 50 M toggles a second")
    assert model.bottom_plate_power(typical(), 0.9, 50e6) == pytest.approx(0.3e-12 * 0.81 * 25e6, rel=1e-9)


def test_maximum_current_falls_with_capacitance():
    print("largest load at 0.9 V, halved capacitance")
    full = model.max_current(typical(), 0.9)
    half = model.max_current(typical(c_unit=40e-12), 0.9)
    assert full == pytest.approx(0.25 / (2 * math.hypot(78.125, 45.0)), rel=1e-9)
    assert half < 0.6 * full


# loop against closed forms
def test_large_output_capacitor_sits_on_threshold():
    print("mean output with 100 nF, no offset")
    result, start, stop = steady(ideal())
    assert result.mean(start, stop) == pytest.approx(0.9, abs=0.3e-3)
    assert result.ripple(start, stop) < 1e-3


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_offset_moves_output_by_its_sign(offset):
    print(f"mean output with {offset * 1e3:+.0f} mV of comparator offset")
    result, start, stop = steady(ideal(offset=offset))
    assert result.mean(start, stop) == pytest.approx(0.9 + offset / (2 / 3), abs=0.3e-3)


def test_fire_duty_follows_packet_size():
    print("fire duty against load over C (VLIM - VOUT) f")
    load = 0.9 / 900 + 0.9 / 455e3
    for c_unit in (80e-12, 120e-12):
        result, start, stop = steady(ideal(c_unit=c_unit))
        expected = load / (c_unit * 0.25 * 80e6)
        assert result.duty(start, stop) == pytest.approx(expected, rel=0.03)


def test_halved_capacitance_cannot_hold_the_load():
    print("40 pF units at 1 mA")
    result, start, stop = steady(ideal(c_unit=40e-12, c_out=2e-9))
    assert result.duty(start, stop) == pytest.approx(1.0)
    assert result.mean(start, stop) < 0.88


def test_ideal_efficiency_is_the_ratio_bound():
    print("efficiency with no losses but the ratio and the divider")
    p = ideal()
    result, start, stop = steady(p)
    vout = result.mean(start, stop)
    expected = 2 * vout / p.vin / (1 + p.r_load / p.r_divider)
    assert result.efficiency(start, stop) == pytest.approx(expected, rel=0.005)


def test_losses_match_the_closed_form():
    print("efficiency with plate, drive and quiescent charge, loop against closed form")
    for c_bottom in (0.3e-12, 3e-12):
        p = ideal(c_bottom=c_bottom, q_top_to_phase1=0.23e-12, q_top_to_phase2=0.11e-12,
                  q_out_to_phase2=0.22e-12, q_control_to_phase1=0.1e-12, q_control_to_phase2=0.2e-12,
                  i_quiescent=30e-6)
        result, start, stop = steady(p)
        assert result.efficiency(start, stop) == pytest.approx(model.estimate(p)["eff"], abs=0.003)
    assert model.estimate(ideal(c_bottom=3e-12))["eff"] < model.estimate(ideal(c_bottom=0.3e-12))["eff"] - 0.01


def test_typical_loop_is_repeatable_and_regulates():
    print("typical parameters, fixed seed")
    first, start, stop = steady(typical(), clocks=800)
    second, _, _ = steady(typical(), clocks=800)
    assert np.array_equal(first.vout, second.vout)
    assert abs(first.mean(start, stop) - 0.9) < 0.01
    assert 10e-3 < first.ripple(start, stop) < 80e-3


# parameter checks
def test_missing_parameter_fails():
    values = dict(TYPICAL)
    del values["c_unit"]
    with pytest.raises(model.ParameterError, match="missing parameters: c_unit"):
        model.Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [("c_unit", float("nan")), ("r_load", "900"), ("c_out", -1e-12),
                                         ("ratio", 1.5), ("offset", None), ("units", 3)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ParameterError):
        typical(**{name: value})


def test_unknown_parameter_fails():
    with pytest.raises(model.ParameterError, match="unknown"):
        model.Parameters.from_mapping(TYPICAL | {"c_unti": 80e-12})


def test_window_outside_run_fails():
    result = model.simulate(ideal(), 40)
    with pytest.raises(model.ParameterError):
        result.mean(0.0, 1e-6)


# fits from block runs
class Plot:
    def __init__(self, t, **traces):
        self.time = t
        self.data = {name.replace("_", "(", 1) + ")": values for name, values in traces.items()}

    def __getitem__(self, name):
        return self.data[name]


def pulse(t, start, charge, tau):
    shape = np.where(t >= start, np.exp(-(t - start) / tau), 0.0)
    return charge / tau * shape


def spike(t, start, charge, width=0.5e-9):
    return np.where((t >= start) & (t < start + width), charge / width, 0.0)


def test_decay_recovers_time_constant_and_start():
    print("exponential pulse, 15 ns from 2 ns after the edge")
    t = np.arange(0, 200e-9, 0.05e-9)
    current = pulse(t, 22e-9, 20e-12, 15e-9)
    tau, onset, charge = blocks.decay(t, current, 20e-9, 190e-9)
    assert tau == pytest.approx(15e-9, rel=0.005)
    assert onset == pytest.approx(22e-9, abs=0.1e-9)
    assert charge == pytest.approx(20e-12, rel=0.01)
    tau, _, charge = blocks.decay(t, -current, 20e-9, 190e-9)
    assert charge == pytest.approx(-20e-12, rel=0.01)


def test_decay_rejects_a_step():
    t = np.arange(0, 200e-9, 0.05e-9)
    with pytest.raises(blocks.FitError):
        blocks.decay(t, np.where(t > 30e-9, 1e-3, 0.0), 20e-9, 190e-9)


def unit_run(c_unit=80e-12, c_bottom=0.3e-12, tau=(14e-9, 15e-9), first_edge_falls=True):
    """Currents of the model_unit deck for known parameters; tau is (to phase 1, to phase 2)."""
    t = np.arange(0, 880e-9, 0.05e-9)
    edges = [(20e-9, 2, 0.9), (220e-9, 1, 0.9), (480e-9, 2, 0.8), (680e-9, 1, 0.8)]
    level = np.full_like(t, 1.15)
    into_out = np.zeros_like(t)
    from_top = np.zeros_like(t)
    from_control = np.zeros_like(t)
    for edge, to, vout in edges:
        packet = c_unit * (1.15 - vout)
        main = pulse(t, edge + 2e-9, packet, tau[to - 1])
        if to == 2:
            level = np.where(t >= edge, 0.0, level)
            into_out += main + spike(t, edge + 1e-9, 0.22e-12)
            from_top += spike(t, edge + 1e-9, 0.11e-12)
            from_control += spike(t, edge + 0.5e-9, 0.2e-12)
        else:
            level = np.where(t >= edge, 1.15, level)
            into_out += main - spike(t, edge + 1e-9, c_bottom * vout)
            from_top += main + spike(t, edge + 1e-9, 0.23e-12)
            from_control += spike(t, edge + 0.5e-9, 0.1e-12)
    if not first_edge_falls:
        level = 1.15 - level
    return Plot(t, v_s=level, i_vout=into_out, i_vtop=-from_top, i_vctl=-from_control)


def test_unit_fit_recovers_known_values():
    print("unit fit on currents with known C, plate charges and switches")
    fit = blocks.unit(unit_run(), 1.15)
    assert fit["c_unit"] == pytest.approx(80e-12, rel=0.005)
    assert fit["c_bottom"] == pytest.approx(0.3e-12, rel=0.05)
    assert fit["q_out_to_phase2"] == pytest.approx(0.22e-12, rel=0.05)
    assert fit["q_top_to_phase1"] == pytest.approx(0.23e-12, rel=0.05)
    assert fit["q_top_to_phase2"] == pytest.approx(0.11e-12, rel=0.02)
    assert fit["q_control_to_phase1"] == pytest.approx(0.1e-12, rel=0.02)
    assert fit["q_control_to_phase2"] == pytest.approx(0.2e-12, rel=0.02)
    assert fit["r_switch_phase1"] == pytest.approx(14e-9 / 80e-12, rel=0.01)
    assert fit["r_switch_phase2"] == pytest.approx(15e-9 / 80e-12, rel=0.01)
    assert fit["toggle_delay"] == pytest.approx(2e-9, abs=0.1e-9)


def test_unit_fit_sees_doubled_capacitance():
    fit = blocks.unit(unit_run(c_unit=160e-12), 1.15)
    assert fit["c_unit"] == pytest.approx(160e-12, rel=0.005)


def test_unit_fit_rejects_swapped_edges():
    with pytest.raises(blocks.FitError, match="alternate"):
        blocks.unit(unit_run(first_edge_falls=False), 1.15)


def test_noise_of_white_density_and_hold_capacitors():
    print("8 nV/rtHz over a 1 ns window plus kT/C of 73.5 fF")
    frequency = np.logspace(4, 11, 141)
    density = np.full_like(frequency, 8e-9)
    expected = math.sqrt(8e-9 ** 2 / 2e-9 + 2 * blocks.BOLTZMANN * 300.15 / 73.5e-15)
    assert blocks.noise_rms(frequency, density, 1e-9, 73.5e-15, 27.0) == pytest.approx(expected, rel=0.01)


def test_noise_rejects_garbled_spectrum():
    frequency = np.logspace(4, 11, 141)
    density = np.full_like(frequency, 8e-9)
    density[20] = np.nan
    with pytest.raises(blocks.FitError):
        blocks.noise_rms(frequency, density, 1e-9, 73.5e-15, 27.0)
    with pytest.raises(blocks.FitError):
        blocks.noise_rms(frequency[::-1], np.full_like(frequency, 8e-9), 1e-9, 73.5e-15, 27.0)


def test_integration_time_from_falling_drains():
    print("P and Q fall 0.45 V in 0.9 ns after each clock edge, 0.5 V at most")
    t = np.arange(0, 64.5e-9, 10e-12)
    phase = (t - 2.05e-9) % 12.5e-9
    clock = np.where((t > 2.05e-9) & (phase < 6.25e-9), 1.2, 0.0)
    drain = np.where(clock > 0, 1.15 - np.clip(phase / 0.9e-9 * 0.45, 0, 0.5), 1.15)
    plot = Plot(t, v_clk=clock, **{"v_xdut.p": drain, "v_xdut.q": drain})
    assert blocks.integration_time(plot, 1.15, 1.2, 0.45) == pytest.approx(0.9e-9, abs=0.02e-9)
    with pytest.raises(blocks.FitError):
        blocks.integration_time(plot, 1.15, 1.2, 0.6)


def test_log_value_must_be_there():
    assert blocks.log_value("model_comp: latch threshold 0.47 V", "model_comp", "latch threshold") == 0.47
    for text in ("model_comp: latch threshold nan V", "model_comp: latch threshold x1 V", "nothing here",
                 "model_unit: latch threshold 0.47 V"):
        with pytest.raises(blocks.FitError):
            blocks.log_value(text, "model_comp", "latch threshold")


def test_supply_level_out_of_range_fails():
    assert bench.supply_level({"model_supply": "model_supply: vctl 1.17 V, pg 1.17 V"}) == 1.17
    with pytest.raises(blocks.FitError):
        bench.supply_level({"model_supply": "model_supply: vctl 0.4 V, pg 0 V"})


# netlist values
DIVIDER = """.subckt divider VOUT VSS FB
XRT1 VOUT RT1 VSS rppd w=0.5u l=146u
XRT2 RT1 FB VSS rppd w=0.5u l=146u
XRB1 FB RB1 VSS rppd w=0.5u l=146u
XRB2 RB1 VSS VSS rppd w=0.5u l=146u
.ends divider
"""


def test_divider_ratio_from_its_legs():
    ratio, resistance = design.divider(design.read("spice/divider.spice"))
    assert ratio == pytest.approx(2 / 3, rel=1e-9)
    assert ratio_of(DIVIDER) == pytest.approx(0.5, rel=1e-9)
    longer_top = DIVIDER.replace("XRT1 VOUT RT1 VSS rppd w=0.5u l=146u", "XRT1 VOUT RT1 VSS rppd w=0.5u l=438u")
    assert ratio_of(longer_top) == pytest.approx(2 / 6, rel=1e-9)


def ratio_of(text):
    return design.divider(text)[0]


def test_divider_with_a_branch_fails():
    branched = DIVIDER.replace(".ends", "XRX RT1 RB1 VSS rppd w=0.5u l=146u\n.ends")
    with pytest.raises(design.DesignError):
        design.divider(branched)


def test_drawn_capacitors():
    values = design.values()
    assert values["c_cell_drawn"] == pytest.approx(4 * 81.5 ** 2 * 1.5e-15, rel=1e-6)
    assert values["c_out_drawn"] == pytest.approx(64 * 72.2 ** 2 * 1.5e-15, rel=1e-6)


def test_preamplifier_copy_is_checked():
    comparator = design.read("spice/comparator.spice")
    deck = (run.ROOT / "benches/model_comp.sp").read_text()
    design.preamp_matches(comparator, deck)
    with pytest.raises(design.DesignError):
        design.preamp_matches(comparator, deck.replace("w=8u l=0.5u ng=2", "w=4u l=0.5u ng=2", 1))


# runs and the bench
def test_failed_run_log_is_caught(tmp_path):
    log = tmp_path / "deck.log"
    for line in ("Error: Transient op failed, timestep too small", "doAnalyses: TRAN:  Timestep too small",
                 "simulation(s) aborted", "Error: measure  vctl_mean  avg(TRIG) : out of interval",
                 " meas tran decision find v(dec) at=20.7n failed!"):
        log.write_text("Circuit: x\n" + line + "\n")
        with pytest.raises(run.RunError):
            run.finish(Done(0), log, [])
    log.write_text("OSDI(debug) n.xr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n")
    with pytest.raises(run.RunError, match="wrote no"):
        run.finish(Done(0), log, ["deck.raw"])


class Done:
    def __init__(self, code):
        self.code = code
        self.log_handle = open("/dev/null")

    def wait(self):
        return self.code


def test_compose_needs_the_deck_and_includes(tmp_path):
    with pytest.raises(run.RunError):
        run.compose("model_none", tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(run.RunError):
        run.compose("model_unit", tmp_path / "h", tmp_path / "n", tmp_path)


def write_raw(path, t, traces):
    names = ["time", *traces]
    lines = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    columns = [t, *traces.values()]
    for row in range(len(t)):
        lines.append(f" {row}\t{columns[0][row]:.12e}")
        lines += [f"\t{column[row]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_transistor_mean_after_ready(tmp_path):
    print("short-run mean over the window after READY")
    t = np.arange(0, 1.25e-6, 1e-9)
    ready = np.where(t > 0.45e-6, 1.2, 0.0)
    vout = np.where(t > 0.45e-6 + 0.45e-6, 0.91, 0.89)
    write_raw(tmp_path / "model_short.raw", t, {"v(ready)": ready, "v(vout)": vout})
    found = bench.transistor_mean(tmp_path)
    assert found["mean"] == pytest.approx(0.9, abs=2e-4)
    assert found["ripple"] == pytest.approx(0.02, abs=1e-6)
    write_raw(tmp_path / "model_short.raw", t, {"v(ready)": np.zeros_like(t), "v(vout)": vout})
    with pytest.raises(wave.MeasureError):
        bench.transistor_mean(tmp_path)


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(run.RunError):
        bench.environment()


def supply_run(g, tau, level=1.15, quiescent=6e-6):
    """Currents and rails of the model_supply deck for a limiter like the model's."""
    t = np.arange(0, 4.5e-6, 1e-9)
    demand = np.where(t < 1.5e-6, 0.1e-3, np.minimum(0.55e-3, 0.1e-3 + 0.45e-3 * (t - 1.5e-6) / 10e-9))
    grid, trace = blocks.limiter_step(t, demand, 300e-12, [g], [tau])
    rail = level + np.interp(t, grid, trace[:, 0, 0])
    vctl = np.full_like(t, 1.17)
    supply = demand + quiescent + vctl / 39e3
    return Plot(t, **{"v_vtop": 0.9 + rail, "v_vout": np.full_like(t, 0.9), "v_vctl": vctl, "i_vvin": -supply})


def test_limiter_fit_recovers_pace_and_level():
    print("limiter step with g = 5 mS and tau = 316 ns")
    fit = blocks.limiter(supply_run(10 ** -2.3, 10 ** -6.5), 1.5e-6, 0.1e-3, 0.55e-3, 300e-12, 39e3)
    assert fit["g_limiter"] == pytest.approx(10 ** -2.3, rel=1e-6)
    assert fit["tau_limiter"] == pytest.approx(10 ** -6.5, rel=1e-6)
    assert fit["vlim"] == pytest.approx(1.15, abs=2e-3)
    assert fit["i_supplies"] == pytest.approx(6e-6, rel=0.01)


def test_limiter_fit_tells_fast_from_slow():
    fast = blocks.limiter(supply_run(10 ** -1.8, 10 ** -6.5), 1.5e-6, 0.1e-3, 0.55e-3, 300e-12, 39e3)
    slow = blocks.limiter(supply_run(10 ** -2.8, 10 ** -6.5), 1.5e-6, 0.1e-3, 0.55e-3, 300e-12, 39e3)
    assert fast["g_limiter"] == pytest.approx(10 ** -1.8, rel=1e-6)
    assert slow["g_limiter"] == pytest.approx(10 ** -2.8, rel=1e-6)


def test_limiter_fit_rejects_a_rail_that_never_droops():
    plot = supply_run(10 ** -2.3, 10 ** -6.5)
    plot.data["v(vtop)"] = np.full_like(plot.time, 2.05)
    with pytest.raises(blocks.FitError):
        blocks.limiter(plot, 1.5e-6, 0.1e-3, 0.55e-3, 300e-12, 39e3)


NESTED = """.subckt outer A B
XI1 A B inner
XI2 A B inner
XC A N cap_cmim w=10u l=10u
.ends outer
.subckt inner P M
XC1 P M cap_cmim w=10u l=20u
.ends inner
"""


def test_capacitance_through_the_hierarchy():
    print("two inner instances of 300 fF, and one cap to an internal net")
    assert design.mim_between(NESTED, "outer", "a", "b") == pytest.approx(2 * 300e-15, rel=1e-9)
    assert design.mim_between(NESTED, "outer", "b", "a") == pytest.approx(2 * 300e-15, rel=1e-9)
    with pytest.raises(design.DesignError):
        design.mim_between(NESTED, "outer", "a", "m")
    assert design.values()["c_reservoir_drawn"] == pytest.approx(36 * 75 ** 2 * 1.5e-15, rel=1e-6)


def test_overrides_follow_the_decks_own_parameters(tmp_path):
    print("vcontrol override lands after the deck's default and before .control")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    lines = run.compose("model_unit", header, netlist, tmp_path, {"vcontrol": 1.17}).read_text().split("\n")
    default = lines.index(".param vcontrol={vdd-1.05}")
    override = lines.index(".param vcontrol=1.17")
    assert lines[0].startswith("*") and lines[1] == f'.include "{header}"'
    assert default < override < lines.index(".control")
