"""whetcap behavioural model"""

import dataclasses
import math

import numpy as np

# round-robin toggle order of the control logic, from its phase pattern
ORDER = (0, 1, 2, 3, 1, 0, 3, 2)


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's parameters. Charges are per toggle of one unit, in coulombs."""

    # power stage, from the sc_unit block run
    units: int
    cells: int
    c_unit: float
    r_switch_phase1: float
    r_switch_phase2: float
    c_bottom: float
    q_top_to_phase1: float
    q_top_to_phase2: float
    q_out_to_phase2: float
    q_control_to_phase1: float
    q_control_to_phase2: float
    toggle_delay: float

    # output and top rail
    c_out: float
    vlim: float
    c_reservoir: float
    g_limiter: float
    tau_limiter: float
    g_clamp: float

    # regulation loop
    vin: float
    vref: float
    ratio: float
    f_clock: float
    logic_delay: float
    offset: float
    trim_step: float
    noise_rms: float

    # load and overhead
    r_load: float
    r_divider: float
    i_quiescent: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{field.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ParameterError(f"{field.name} is not finite")
        for name in ("units", "cells", "c_unit", "r_switch_phase1", "r_switch_phase2", "c_out", "vlim",
                     "c_reservoir", "g_limiter", "tau_limiter", "vin", "vref", "ratio", "f_clock",
                     "trim_step", "r_load", "r_divider"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("c_bottom", "toggle_delay", "g_clamp", "logic_delay", "noise_rms", "i_quiescent",
                     "q_control_to_phase1", "q_control_to_phase2"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name)} must not be negative")
        if not 0 < self.ratio < 1:
            raise ParameterError(f"divider ratio {self.ratio} must lie between 0 and 1")
        if self.units != len(set(ORDER)):
            raise ParameterError(f"the round-robin order serves {len(set(ORDER))} units, not {self.units}")

    @classmethod
    def from_mapping(cls, values):
        """Build from a dict, failing on a missing or an unknown name."""
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing:
            raise ParameterError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    # derived quantities
    @property
    def r_sw(self):
        """Switch resistance of a unit, one cell's switch over the cells in parallel."""
        return 0.5 * (self.r_switch_phase1 + self.r_switch_phase2) / self.cells

    @property
    def tau_phase1(self):
        return 2 * self.r_switch_phase1 / self.cells * self.c_unit

    @property
    def tau_phase2(self):
        return 2 * self.r_switch_phase2 / self.cells * self.c_unit

    @property
    def alpha_bottom(self):
        return self.c_bottom / self.c_unit

    @property
    def vout_target(self):
        return self.vref / self.ratio


# output impedances and losses
def r_ssl(p, f_unit):
    """Series-limit output impedance of N units, each switching at f_unit."""
    return 1.0 / (4 * p.c_unit * f_unit * p.units)


def r_fsl(p):
    """Fast-switching-limit output impedance, 50 % duty."""
    return 2 * p.r_sw / p.units


def r_out(p, f_unit):
    return math.hypot(r_ssl(p, f_unit), r_fsl(p))


def max_current(p, vout):
    """Largest load at vout with every clock firing.

    VTOP follows VOUT + VLIM, so the no-load output is VLIM and the drop counts twice.
    """
    f_unit = p.f_clock / (2 * p.units)
    return (p.vlim - vout) / (2 * r_out(p, f_unit))


def bottom_plate_power(p, vout, f_toggle):
    """alpha C V^2 f: the bottom plate charges from VOUT and dumps to VSS once a unit period."""
    return p.alpha_bottom * p.c_unit * vout ** 2 * f_toggle / 2


def settled_packet(p, vout):
    """Charge of one toggle into VOUT when the capacitors settle in full."""
    return p.c_unit * (p.vlim - vout)


def estimate(p, vout=None):
    """Closed-form operating point: fire rate, losses and efficiency at the target output."""
    vout = p.vout_target if vout is None else vout
    i_load = vout / p.r_load
    i_divider = vout / p.r_divider
    packet = settled_packet(p, vout)
    # a toggle pair returns q_out_to_phase2 and takes c_bottom VOUT from the output
    per_toggle = packet + 0.5 * (p.q_out_to_phase2 - p.c_bottom * vout)
    f_toggle = (i_load + i_divider) / per_toggle
    i_top = 0.5 * f_toggle * (packet + p.q_top_to_phase1 + p.q_top_to_phase2)
    i_control = 0.5 * f_toggle * (p.q_control_to_phase1 + p.q_control_to_phase2)
    p_in = p.vin * (i_top + i_control + p.i_quiescent)
    return {
        "f_toggle": f_toggle,
        "duty": f_toggle / p.f_clock,
        "r_ssl": r_ssl(p, min(f_toggle, p.f_clock) / (2 * p.units)),
        "r_fsl": r_fsl(p),
        "i_max": max_current(p, vout),
        "p_bottom": bottom_plate_power(p, vout, f_toggle),
        "eff": vout * i_load / p_in,
    }


@dataclasses.dataclass
class Result:
    t: np.ndarray
    vout: np.ndarray
    vdiff: np.ndarray
    fires: np.ndarray
    e_in: np.ndarray
    e_out: np.ndarray

    def window(self, start, stop):
        inside = (self.t >= start) & (self.t <= stop)
        if self.t[0] > start or self.t[-1] < stop or inside.sum() < 3:
            raise ParameterError(f"window {start:.3g} to {stop:.3g} s lies outside the model run")
        return inside

    def mean(self, start, stop):
        inside = self.window(start, stop)
        return float(np.trapezoid(self.vout[inside], self.t[inside]) / (self.t[inside][-1] - self.t[inside][0]))

    def ripple(self, start, stop):
        inside = self.window(start, stop)
        return float(np.ptp(self.vout[inside]))

    def efficiency(self, start, stop):
        first, last = np.flatnonzero(self.window(start, stop))[[0, -1]]
        supplied = self.e_in[last] - self.e_in[first]
        if supplied <= 0:
            raise ParameterError("no input energy in the window")
        return float((self.e_out[last] - self.e_out[first]) / supplied)

    def duty(self, start, stop):
        clocks = (self.fires[:, 0] >= start) & (self.fires[:, 0] < stop)
        if not clocks.any():
            raise ParameterError(f"no strobe from {start:.3g} to {stop:.3g} s")
        return float(self.fires[clocks, 1].mean())


def simulate(p, clocks, seed=1, steps=50, vstart=None, noise=True):
    """Clock-by-clock run of the bang-bang loop.

    It starts from the preset, every unit charged in phase 1 to VLIM at vstart. Time zero is
    the falling clock edge at which calibration ends and units 1 and 3 toggle to phase 2.
    READY rises one clock later, so the first strobe that can fire is the rising edge at
    1.5 clocks. A fire toggles the next unit at the following falling edge, after the
    logic's and the unit's own delays. Between events each capacitor relaxes exponentially
    toward its phase's target through its switches while the nodes move with the charge.
    """
    rng = np.random.default_rng(seed)
    period = 1.0 / p.f_clock
    dt = period / steps
    if dt > 0.5 * min(p.tau_phase1, p.tau_phase2):
        fastest = min(p.tau_phase1, p.tau_phase2)
        raise ParameterError(f"{steps} steps a clock are too few for a {fastest:.3g} s switch time constant")
    vout = p.vout_target if vstart is None else vstart
    vdiff = p.vlim
    vc = np.full(p.units, p.vlim)
    phase = np.ones(p.units, dtype=int)
    decay = {1: 1 - math.exp(-dt / p.tau_phase1), 2: 1 - math.exp(-dt / p.tau_phase2)}
    integral = vout / p.r_load / 2 / p.g_limiter
    pointer = 0
    release = int(round((p.logic_delay + p.toggle_delay) / dt))
    lag = steps // 2 + release
    pending = {release: [1, 3]}
    threshold_noise = rng.standard_normal(clocks) * p.noise_rms if noise else np.zeros(clocks)

    total = clocks * steps
    t = np.arange(total) * dt
    vout_trace = np.empty(total)
    vdiff_trace = np.empty(total)
    e_in = np.empty(total)
    e_out = np.empty(total)
    fires = np.full((clocks, 2), np.nan)
    energy_in = 0.0
    energy_out = 0.0

    for step in range(total):
        # fire at the strobe when FB is below the reference
        if step % steps == steps // 2 and step > steps:
            clock = step // steps
            fire = p.ratio * vout < p.vref + p.offset + threshold_noise[clock]
            fires[clock] = (t[step], fire)
            if fire:
                pending.setdefault(step + lag, []).append(ORDER[pointer])
                pointer = (pointer + 1) % len(ORDER)

        # land the toggles that are due, with their plate and driver charges
        q_top = 0.0
        q_out = 0.0
        q_control = 0.0
        for unit in pending.pop(step, []):
            if phase[unit] == 1:
                phase[unit] = 2
                q_top += p.q_top_to_phase2
                q_out += p.q_out_to_phase2
                q_control += p.q_control_to_phase2
            else:
                phase[unit] = 1
                q_top += p.q_top_to_phase1
                q_out -= p.c_bottom * vout
                q_control += p.q_control_to_phase1

        # move charge through the switches
        in_phase1 = phase == 1
        target = np.where(in_phase1, vdiff, vout)
        rate = np.where(in_phase1, decay[1], decay[2])
        moved = p.c_unit * (target - vc) * rate
        vc += moved / p.c_unit
        q_top += moved[in_phase1].sum()
        q_out += moved[in_phase1].sum() - moved[~in_phase1].sum()

        # drive the limiter's pass device and clamp
        error = p.vlim - vdiff
        integral += error * dt / p.tau_limiter
        i_pass = max(0.0, p.g_limiter * (error + integral))
        i_clamp = p.g_clamp * max(0.0, -error - 0.04)
        i_load = vout / p.r_load
        i_divider = vout / p.r_divider

        # update the nodes and the energy count
        # the reservoir stands on VSS, so only the clamp and the cells feed VOUT
        dvout = ((i_clamp - i_load - i_divider) * dt + q_out) / p.c_out
        vdiff += ((i_pass - i_clamp) * dt - q_top) / p.c_reservoir - dvout
        vout += dvout

        energy_in += p.vin * (i_pass * dt + q_control + p.i_quiescent * dt)
        energy_out += vout * i_load * dt
        vout_trace[step] = vout
        vdiff_trace[step] = vdiff
        e_in[step] = energy_in
        e_out[step] = energy_out

    return Result(t, vout_trace, vdiff_trace, fires, e_in, e_out)
