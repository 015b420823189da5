"""Waveform measurements of the converter benches"""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(t, values, start, stop):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.shape != values.shape or t.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    window_t = np.concatenate(([start], t[inside], [stop]))
    window_v = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    if len(window_t) < 3:
        raise MeasureError("fewer than three points in the window")
    return window_t, window_v


def mean(t, values, start, stop):
    """Time average over [start, stop], trapezoidal, so uneven steps weigh right."""
    window_t, window_v = _window(t, values, start, stop)
    return float(np.trapezoid(window_v, window_t) / (stop - start))


def peak_to_peak(t, values, start, stop):
    _, window_v = _window(t, values, start, stop)
    return float(window_v.max() - window_v.min())


def minimum(t, values, start, stop):
    _, window_v = _window(t, values, start, stop)
    return float(window_v.min())


def power_delivered(t, voltage, current, start, stop):
    """Mean power a bench source delivers; ngspice counts a source's current into its + node."""
    return -mean(t, np.asarray(voltage) * np.asarray(current), start, stop)


def efficiency(t, vout, iload, sources, start, stop):
    """Output power over the power of every input source, in percent.

    sources is a list of (voltage, current) pairs, one for each bench source that feeds the IP.
    """
    if not sources:
        raise MeasureError("no input source given")
    output = mean(t, np.asarray(vout) * np.asarray(iload), start, stop)
    supplied = sum(power_delivered(t, v, i, start, stop) for v, i in sources)
    if supplied <= 0:
        raise MeasureError(f"input power {supplied:.3g} W is not positive")
    if output < 0:
        raise MeasureError(f"output power {output:.3g} W is negative")
    return 100.0 * output / supplied


def crossings(t, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def undershoot(t, values, t_step, before=1e-6, after=None):
    """Drop below the minimum of the window before the step, in the units of values.

    The pre-step minimum is taken over [t_step - before, t_step]; the dip over
    [t_step, t_step + after] (or to the end of the run). A dip that stays above the
    pre-step minimum gives zero.
    """
    stop = t[-1] if after is None else t_step + after
    reference = minimum(t, values, t_step - before, t_step)
    dip = minimum(t, values, t_step, stop)
    return max(0.0, reference - dip)


def moving_average(t, values, width):
    """Average of values over the preceding width at every time point (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    earlier = np.interp(t - width, t, integral)
    span = np.minimum(width, t - t[0])
    with np.errstate(invalid="ignore", divide="ignore"):
        average = (integral - earlier) / span
    average[span <= 0] = values[span <= 0]
    return average


def settle_time(t, values, low, high, width, start, stop):
    """First time after which the width-average of values stays in [low, high] up to stop.

    Returns the time, or None if the average is out of the band at stop. Only times at
    least one full width after start count.
    """
    average = moving_average(t, values, width)
    inside = (t >= start + width) & (t <= stop)
    if not np.any(inside):
        raise MeasureError("no point in the settling window")
    times = t[inside]
    good = (average[inside] >= low) & (average[inside] <= high)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return float(times[0])
    return float(times[bad[-1] + 1])


def ready_time(t, ready, vout, t_enable, t_stop, level, low, high, width):
    """From enable to the later of READY rising and the averaged output settling in band."""
    rises = crossings(t, ready, level, rising=True)
    rises = rises[(rises >= t_enable) & (rises <= t_stop)]
    if len(rises) == 0:
        return None
    settled = settle_time(t, vout, low, high, width, t_enable, t_stop)
    if settled is None:
        return None
    return max(float(rises[0]), settled) - t_enable


def toggle_times(t, bits, level):
    """Times of every edge of the unit phase bits, sorted; each edge is one fire."""
    edges = []
    for values in bits:
        edges.extend(crossings(t, values, level, rising=True))
        edges.extend(crossings(t, values, level, rising=False))
    return np.sort(np.asarray(edges, dtype=float))


def idle_current(t, iin, vout, fires, period, start, stop, guard):
    """Zero-load input current by decomposition.

    iin is the current drawn from VIN (positive into the IP). fires are the fire times in
    [start, stop]. A fire-free clock is averaged over the stretches at least guard away from
    any fire; a fire's extra charge is the VIN charge within guard of it less that baseline.
    The fire rate is the output's fire-free slope over the output step that a fire makes.
    Returns (current, details).
    """
    t = np.asarray(t, dtype=float)
    iin = np.asarray(iin, dtype=float)
    fires = np.asarray([f for f in fires if start + guard <= f <= stop - guard])
    if len(fires) == 0:
        raise MeasureError("no fire inside the window")
    quiet = np.ones_like(t, dtype=bool)
    for fire in fires:
        quiet &= np.abs(t - fire) > guard
    quiet &= (t >= start) & (t <= stop)
    quiet_t = t[quiet]
    if len(quiet_t) < 3 or quiet_t[-1] - quiet_t[0] < 4 * period:
        raise MeasureError("less than four fire-free clocks")
    # fire-free stretches, each a run of quiet points
    breaks = np.nonzero(np.diff(np.nonzero(quiet)[0]) > 1)[0]
    index = np.nonzero(quiet)[0]
    stretches = np.split(index, breaks + 1)
    charge = 0.0
    duration = 0.0
    slopes = []
    for stretch in stretches:
        if len(stretch) < 3:
            continue
        a, b = t[stretch[0]], t[stretch[-1]]
        whole = np.floor((b - a) / period) * period
        if whole < period:
            continue
        charge += mean(t, iin, a, a + whole) * whole
        duration += whole
        slopes.append((np.polyfit(t[stretch], vout[stretch], 1)[0], b - a))
    if duration <= 0:
        raise MeasureError("no whole fire-free clock")
    baseline = charge / duration
    slope = sum(s * w for s, w in slopes) / sum(w for _, w in slopes)
    extra = []
    steps = []
    for fire in fires:
        a, b = fire - guard, fire + guard
        extra.append(mean(t, iin, a, b) * (b - a) - baseline * (b - a))
        # the load's droop across the guard band is not part of the step
        steps.append(np.interp(b, t, vout) - np.interp(a, t, vout) - slope * (b - a))
    step = float(np.mean(steps))
    if step <= 0:
        raise MeasureError(f"a fire lowers the output ({step:.3g} V)")
    if slope >= 0:
        raise MeasureError(f"the output rises between fires ({slope:.3g} V/s)")
    rate = -slope / step
    current = baseline + float(np.mean(extra)) * rate
    return current, {"baseline_a": baseline, "fire_charge_c": float(np.mean(extra)),
                     "fire_rate_hz": rate, "step_v": step, "slope_v_per_s": slope}


def band_after_reach(t, vout, ready, t_enable, t_stop, level, low):
    """Output band of one enable interval, once regulation has taken the output over.

    The output counts from the first time after READY rises that it reaches low; the
    shunt holds it below low until then. Returns (reach time from enable, minimum,
    maximum over [reach, t_stop]); raises if READY never rises or the output never
    reaches low within the interval.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    rises = crossings(t, ready, level, rising=True)
    rises = rises[(rises >= t_enable) & (rises <= t_stop)]
    if len(rises) == 0:
        raise MeasureError(f"READY does not rise between {t_enable * 1e6:.3f} and {t_stop * 1e6:.3f} us")
    after = (t >= rises[0]) & (t <= t_stop)
    reached = np.nonzero(after & (vout >= low))[0]
    if len(reached) == 0:
        raise MeasureError(f"the output does not reach {low} V after READY")
    first = reached[0]
    if first > 0 and vout[first - 1] < low and t[first - 1] >= rises[0]:
        reach = float(np.interp(low, [vout[first - 1], vout[first]], [t[first - 1], t[first]]))
    else:
        reach = float(t[first])
    if not t_stop > reach:
        raise MeasureError("the output reaches the band only at the end of the interval")
    _, window = _window(t, vout, reach, t_stop)
    # the first point is the crossing itself, at exactly low
    return reach - t_enable, float(window.min()), float(window.max())


def disagreement(t, expected, actual, valid, allowance):
    """Longest stretch in which a logic output disagrees with its input.

    expected and actual are boolean arrays of the input's and output's states, valid
    marks the times at which the output's domain is up. A stretch counts only past the
    allowance after the input's last edge, so the shifter's own delay is not an error.
    Returns the longest such stretch in seconds, 0 if there is none.
    """
    t = np.asarray(t, dtype=float)
    expected = np.asarray(expected, dtype=bool)
    actual = np.asarray(actual, dtype=bool)
    valid = np.asarray(valid, dtype=bool)
    if not (t.shape == expected.shape == actual.shape == valid.shape):
        raise MeasureError("time and states differ in shape")
    edges = t[1:][expected[1:] != expected[:-1]]
    last_edge = np.full_like(t, -np.inf)
    if len(edges):
        index = np.searchsorted(edges, t, side="right") - 1
        last_edge = np.where(index >= 0, edges[np.maximum(index, 0)], -np.inf)
    wrong = (expected != actual) & valid & (t - last_edge > allowance)
    longest = 0.0
    start = None
    for k in range(len(t)):
        if wrong[k] and start is None:
            start = t[k]
        if start is not None and (not wrong[k] or k == len(t) - 1):
            end = t[k] if not wrong[k] else t[k]
            longest = max(longest, end - start)
            start = None
    return float(longest)
