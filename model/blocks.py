"""Model parameters from the block runs"""

import math
import re

import numpy as np

from meas import wave

BOLTZMANN = 1.380649e-23


class FitError(ValueError):
    pass


def integral(t, values, start, stop):
    """Charge of a current over [start, stop], less the current that flows at its end."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise FitError(f"fewer than ten points from {start:.4g} to {stop:.4g} s")
    tail = inside & (t >= stop - 10e-9)
    baseline = float(np.mean(values[tail]))
    return float(np.trapezoid(values[inside] - baseline, t[inside]))


def decay(t, current, start, stop, high=0.5, low=0.05):
    """Time constant and effective start of an exponential current pulse in [start, stop].

    The decay is fitted on the samples after the peak that lie between high and low of the
    peak. The start is where a pure exponential with the same total charge would begin.
    """
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], current[inside]
    if len(times) < 10:
        raise FitError(f"fewer than ten points from {start:.4g} to {stop:.4g} s")
    values = values - np.mean(values[times >= stop - 10e-9])
    sign = 1.0 if np.trapezoid(values, times) > 0 else -1.0
    values = sign * values
    peak = int(np.argmax(values))
    after = np.arange(len(values)) > peak
    band = after & (values <= high * values[peak]) & (values >= low * values[peak])
    if band.sum() < 8:
        raise FitError(f"the pulse from {start:.4g} s has {band.sum()} points in its decay")
    slope, offset = np.polyfit(times[band], np.log(values[band]), 1)
    residual = np.log(values[band]) - (slope * times[band] + offset)
    if slope >= 0 or np.sqrt(np.mean(residual ** 2)) > 0.05:
        raise FitError(f"the pulse from {start:.4g} s does not decay exponentially")
    tau = -1.0 / slope
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    total = charge[-1]
    share = 1.0 - charge[band] / total
    if total <= 0 or np.any(share <= 0):
        raise FitError(f"the pulse from {start:.4g} s carries no charge")
    onset = float(np.median(times[band] + tau * np.log(share)))
    return tau, onset, sign * total


def unit(plot, vcontrol, vset=0.9, vlow=0.8, vlim=1.15, cells=2):
    """Fit the unit's capacitance, plate charges, switch resistances and delay.

    The run toggles phase 1 to 2 and back at vset, then again at vlow, with VTOP = VOUT + vlim
    held stiff. Each toggle settles, so the flying capacitor moves C (vlim - VOUT).
    """
    t = plot.time
    request = plot["v(s)"]
    into_out = plot["i(vout)"]
    from_top = -plot["i(vtop)"]
    from_control = -plot["i(vctl)"]
    falls = wave.crossings(t, request, vcontrol / 2, rising=False)
    rises = wave.crossings(t, request, vcontrol / 2, rising=True)
    if len(falls) != 2 or len(rises) != 2:
        raise FitError(f"expected two toggles each way, found {len(falls)} and {len(rises)}")
    edges = sorted([(edge, 2) for edge in falls] + [(edge, 1) for edge in rises])
    if [to for _, to in edges] != [2, 1, 2, 1]:
        raise FitError("the toggles do not alternate from phase 1")
    stops = [edge - 1e-9 for edge, _ in edges[1:]] + [t[-1]]
    # the rails move in the 40 ns before the third toggle, so the second window ends early
    stops[1] = edges[2][0] - 45e-9

    toggles = []
    for (edge, to), stop, level in zip(edges, stops, (vset, vset, vlow, vlow)):
        tau, onset, charge = decay(t, into_out, edge, stop)
        toggles.append({
            "to": to, "vout": level, "tau": tau, "delay": onset - edge,
            "out": integral(t, into_out, edge - 1e-9, stop),
            "top": integral(t, from_top, edge - 1e-9, stop),
            "control": integral(t, from_control, edge - 1e-9, stop),
        })

    # least squares for C, c_bottom and the charges outside the flying capacitor
    rows, charges = [], []
    for toggle in toggles:
        swing = vlim - toggle["vout"]
        if toggle["to"] == 2:
            rows.append([swing, 0, 1, 0])
            charges.append(toggle["out"])
        else:
            rows.append([swing, -toggle["vout"], 0, 0])
            charges.append(toggle["out"])
            rows.append([swing, 0, 0, 1])
            charges.append(toggle["top"])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(charges), rcond=None)
    c_unit, c_bottom, q_out_to_phase2, q_top_to_phase1 = map(float, solution)
    misfit = np.abs(np.array(rows) @ solution - np.array(charges)).max()
    if c_unit <= 0 or misfit > 0.01 * c_unit * (vlim - vset):
        raise FitError(f"the packets do not follow C (VLIM - VOUT): C = {c_unit:.4g} F, misfit {misfit:.3g} C")

    # switch resistance and delay at the set point, since the phase 1 switch on VOUT weakens below it
    to2 = [toggle for toggle in toggles if toggle["to"] == 2]
    to1 = [toggle for toggle in toggles if toggle["to"] == 1]
    return {
        "c_unit": c_unit,
        "c_bottom": c_bottom,
        "q_out_to_phase2": q_out_to_phase2,
        "q_top_to_phase1": q_top_to_phase1,
        "q_top_to_phase2": float(np.mean([toggle["top"] for toggle in to2])),
        "q_control_to_phase1": float(np.mean([toggle["control"] for toggle in to1])),
        "q_control_to_phase2": float(np.mean([toggle["control"] for toggle in to2])),
        "r_switch_phase1": to1[0]["tau"] * cells / (2 * c_unit),
        "r_switch_phase2": to2[0]["tau"] * cells / (2 * c_unit),
        "toggle_delay": 0.5 * (to1[0]["delay"] + to2[0]["delay"]),
    }


def limiter_step(t, demand, c_reservoir, g, tau, dt=1e-9):
    """Top-rail deviation of the model's limiter for every (g, tau) pair under a demand waveform.

    The model's limiter passes g (error + x) with dx/dt = error / tau, into the reservoir.
    It starts settled at demand[0]. Returns the deviation on the grid t, one row a pair.
    """
    g = np.asarray(g, dtype=float)[:, None]
    tau = np.asarray(tau, dtype=float)[None, :]
    deviation = np.zeros(np.broadcast(g, tau).shape)
    integral = demand[0] / g + 0 * tau
    grid = np.arange(t[0], t[-1], dt)
    load = np.interp(grid, t, demand)
    trace = np.empty((len(grid), *deviation.shape))
    for k, current in enumerate(load):
        passed = np.maximum(0.0, g * (integral - deviation))
        integral = integral - deviation * dt / tau
        deviation = deviation + (passed - current) * dt / c_reservoir
        trace[k] = deviation
    return grid, trace


def limiter(plot, t_step, i_low, i_high, c_reservoir, r_control, span=400e-9):
    """Regulation level, loop pace and quiescent current of the limiter and supplies.

    The pace is the (g, tau) pair of the model's limiter whose response to the same demand
    step fits best over span after the step. The level is VTOP - VOUT over the last 200 ns
    of the run, at the high demand.
    """
    t = plot.time
    rail = plot["v(vtop)"] - plot["v(vout)"]
    if t[-1] < t_step + span + 100e-9:
        raise FitError("the supply run ends too early for the limiter fit")
    before = wave.mean(t, rail, t_step - 300e-9, t_step)
    level = wave.mean(t, rail, t[-1] - 200e-9, t[-1])
    supply = wave.mean(t, -plot["i(vvin)"], t_step - 300e-9, t_step)
    control = wave.mean(t, plot["v(vctl)"], t_step - 300e-9, t_step) / r_control
    quiescent = supply - i_low - control

    grid = np.arange(t_step - 50e-9, t_step + span, 1e-9)
    measured = np.interp(grid, t, rail) - before
    demand = np.where(grid < t_step, i_low, np.minimum(i_high, i_low + (i_high - i_low) * (grid - t_step) / 10e-9))
    gains = np.logspace(-3.5, -0.5, 31)
    paces = np.logspace(-8, -5.5, 26)
    times, traces = limiter_step(grid, demand, c_reservoir, gains, paces)
    target = np.interp(times, grid, measured)
    error = np.sqrt(np.mean((traces - target[:, None, None]) ** 2, axis=0))
    best = np.unravel_index(np.argmin(error), error.shape)
    droop = -measured.min()
    if droop <= 0 or error[best] > 0.2 * droop:
        raise FitError(f"the limiter's step response does not fit the model's limiter (droop {droop:.3g} V)")
    return {"vlim": level, "g_limiter": float(gains[best[0]]), "tau_limiter": float(paces[best[1]]),
            "i_supplies": float(quiescent), "droop": float(droop), "fit_rms": float(error[best])}


def log_value(text, deck, label):
    """A number that a deck echoed as 'DECK: ... LABEL value'."""
    match = re.search(rf"(?m)^{deck}: .*\b{label} (\S+)", text)
    if not match:
        raise FitError(f"the {deck} log has no {label}")
    try:
        value = float(match[1])
    except ValueError:
        raise FitError(f"{label} reads {match[1]!r} in the {deck} log") from None
    if not math.isfinite(value):
        raise FitError(f"{label} is not finite in the {deck} log")
    return value


def integration_time(plot, vcontrol, vclk, vth, period=12.5e-9):
    """Mean time from the rising clock edge until P and Q have fallen one latch threshold."""
    t = plot.time
    common = 0.5 * (plot["v(xdut.p)"] + plot["v(xdut.q)"])
    edges = wave.crossings(t, plot["v(clk)"], vclk / 2, rising=True)
    ends = wave.crossings(t, common, vcontrol - vth, rising=False)
    times = []
    for edge in edges:
        later = ends[(ends > edge) & (ends < edge + period / 2)]
        if len(later) == 0:
            raise FitError(f"P and Q never fell {vth:.3f} V after the clock edge at {edge:.4g} s")
        times.append(later[0] - edge)
    if len(times) < 3:
        raise FitError(f"only {len(times)} clock edges in the comparator run")
    return float(np.mean(times))


def supply_current(plot, start, stop):
    return -wave.mean(plot.time, plot["i(vctl)"], start, stop)


def noise_rms(frequency, density, t_integration, c_hold, temperature_c):
    """Input-referred rms noise of one decision: an estimate, not a periodic noise analysis.

    The pair's input-referred density is weighted by the integrating window of length
    t_integration, |sinc(pi f T)|^2, and the kT/C of the two hold capacitors is added.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise FitError("the noise spectrum is garbled")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise FitError("the noise spectrum holds values that are not positive numbers")
    if t_integration <= 0 or c_hold <= 0:
        raise FitError("the integration time and hold capacitance must be positive")
    weight = np.sinc(frequency * t_integration) ** 2
    pair = np.trapezoid(density ** 2 * weight, frequency)
    sampled = 2 * BOLTZMANN * (temperature_c + 273.15) / c_hold
    return math.sqrt(pair + sampled)
