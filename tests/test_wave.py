"""Waveform measurements"""

import numpy as np
import pytest

from meas import wave


def sawtooth(mean=0.9, pp=0.04, period=12.5e-9, cycles=200, points=50):
    t = np.linspace(0, period * cycles, cycles * points + 1)
    phase = (t / period) % 1.0
    return t, mean + pp * (phase - 0.5)


def test_mean_of_sawtooth():
    t, v = sawtooth()
    assert wave.mean(t, v, 0, t[-1]) == pytest.approx(0.9, abs=5e-4)


def test_mean_weighs_uneven_steps():
    # 0 V for 9 ns on one step, then 1 V for 1 ns on many steps
    t = np.concatenate(([0.0, 9e-9], np.linspace(9.001e-9, 10e-9, 100)))
    v = np.concatenate(([0.0, 0.0], np.ones(100)))
    assert wave.mean(t, v, 0, 10e-9) == pytest.approx(0.1, abs=2e-3)


def test_peak_to_peak():
    t, v = sawtooth(pp=0.04)
    assert wave.peak_to_peak(t, v, 1e-7, 2e-6) == pytest.approx(0.04, rel=0.03)


def test_window_outside_run_fails():
    t, v = sawtooth()
    with pytest.raises(wave.MeasureError):
        wave.mean(t, v, 0, t[-1] * 2)


def test_nan_fails():
    t, v = sawtooth()
    v[10] = np.nan
    with pytest.raises(wave.MeasureError):
        wave.mean(t, v, 0, t[-1])


def test_efficiency_known_answer():
    t = np.linspace(0, 1e-6, 1001)
    vout = np.full_like(t, 0.9)
    iload = np.full_like(t, 1e-3)
    # VIN source 2.2 V delivering 0.6 mA: ngspice reports -0.6 mA through it
    vin = (np.full_like(t, 2.2), np.full_like(t, -0.6e-3))
    clk = (np.full_like(t, 1.2), np.full_like(t, -10e-6))
    eff = wave.efficiency(t, vout, iload, [vin, clk], 0, 1e-6)
    assert eff == pytest.approx(100 * 0.9e-3 / (2.2 * 0.6e-3 + 1.2e-5), rel=1e-6)


def test_efficiency_sign_swapped_fails():
    t = np.linspace(0, 1e-6, 11)
    one = np.ones_like(t)
    with pytest.raises(wave.MeasureError):
        wave.efficiency(t, 0.9 * one, 1e-3 * one, [(2.2 * one, 0.6e-3 * one)], 0, 1e-6)


def test_efficiency_without_sources_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(wave.MeasureError):
        wave.efficiency(t, t, t, [], 0, 1e-6)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 4, 401)
    v = np.sin(np.pi * t)
    assert wave.crossings(t, v, 0.0, rising=True) == pytest.approx([2.0], abs=1e-6)
    assert wave.crossings(t, v, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-6)


def test_undershoot_known_dip():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.9 + 0.01 * np.sin(2 * np.pi * t / 50e-9)
    dip = (t > 2e-6) & (t < 2.1e-6)
    v[dip] -= 0.05 * np.sin(np.pi * (t[dip] - 2e-6) / 0.1e-6)
    # pre-step minimum 0.89, dip to about 0.84 plus the sine's share there
    result = wave.undershoot(t, v, 2e-6, before=1e-6)
    assert result == pytest.approx(0.05, abs=0.01)


def test_undershoot_picks_dip_not_earlier_min():
    # a deep dip before the window must not count as the reference
    t = np.linspace(0, 3e-6, 3001)
    v = np.full_like(t, 0.9)
    v[(t > 0.2e-6) & (t < 0.3e-6)] = 0.7
    v[(t > 2.2e-6) & (t < 2.3e-6)] = 0.86
    assert wave.undershoot(t, v, 2e-6, before=1e-6) == pytest.approx(0.04, abs=1e-6)


def test_undershoot_zero_when_no_dip():
    t = np.linspace(0, 3e-6, 301)
    v = np.full_like(t, 0.9)
    assert wave.undershoot(t, v, 2e-6) == 0.0


def test_ready_time_takes_later_of_ready_and_settling():
    t = np.linspace(0, 3e-6, 30001)
    vout = np.minimum(0.9, t / 1.0e-6 * 0.9)
    ready_early = (t > 0.5e-6).astype(float) * 1.15
    ready_late = (t > 1.5e-6).astype(float) * 1.15
    # the 100 ns average enters 0.882 V about 1.07 us after enable at 0
    settled = wave.ready_time(t, ready_early, vout, 0.0, 3e-6, 0.575, 0.882, 0.918, 100e-9)
    assert settled == pytest.approx(1.03e-6, abs=0.02e-6)
    late = wave.ready_time(t, ready_late, vout, 0.0, 3e-6, 0.575, 0.882, 0.918, 100e-9)
    assert late == pytest.approx(1.5e-6, abs=1e-9)


def test_ready_time_counts_from_enable():
    t = np.linspace(0, 3e-6, 30001)
    vout = np.full_like(t, 0.9)
    ready = (t > 1.0e-6).astype(float)
    assert wave.ready_time(t, ready, vout, 0.4e-6, 3e-6, 0.5, 0.882, 0.918, 100e-9) == \
        pytest.approx(0.6e-6, abs=1e-9)


def test_ready_time_none_when_out_of_band_at_end():
    t = np.linspace(0, 3e-6, 3001)
    vout = np.full_like(t, 0.95)
    ready = (t > 1e-6).astype(float)
    assert wave.ready_time(t, ready, vout, 0, 3e-6, 0.5, 0.882, 0.918, 100e-9) is None


def test_ready_time_none_without_ready():
    t = np.linspace(0, 3e-6, 3001)
    assert wave.ready_time(t, np.zeros_like(t), np.full_like(t, 0.9), 0, 3e-6,
                           0.5, 0.882, 0.918, 100e-9) is None


def idle_case(baseline=20e-6, fire_charge=40e-12, slope=-4e3, step=0.04):
    t = np.linspace(0, 2e-6, 200001)
    fire = 1.0e-6
    iin = np.full_like(t, baseline)
    pulse = (t >= fire) & (t < fire + 10e-9)
    iin[pulse] += fire_charge / 10e-9
    vout = 0.9 + slope * t + step * (t >= fire + 5e-9)
    return t, iin, vout, fire


def test_idle_current_known_answer():
    t, iin, vout, fire = idle_case()
    current, details = wave.idle_current(t, iin, vout, [fire + 1e-9], 12.5e-9, 0.1e-6, 2e-6, 60e-9)
    rate = 4e3 / 0.04
    assert details["fire_rate_hz"] == pytest.approx(rate, rel=0.01)
    assert current == pytest.approx(20e-6 + 40e-12 * rate, rel=0.01)


def test_idle_current_grows_with_fire_charge():
    t, iin, vout, fire = idle_case(fire_charge=80e-12)
    current, _ = wave.idle_current(t, iin, vout, [fire + 1e-9], 12.5e-9, 0.1e-6, 2e-6, 60e-9)
    assert current == pytest.approx(20e-6 + 80e-12 * 1e5, rel=0.01)


def test_idle_current_without_fire_fails():
    t, iin, vout, _ = idle_case()
    with pytest.raises(wave.MeasureError):
        wave.idle_current(t, iin, vout, [], 12.5e-9, 0.1e-6, 2e-6, 60e-9)


def test_idle_current_rising_output_fails():
    t, iin, vout, fire = idle_case(slope=+4e3)
    with pytest.raises(wave.MeasureError):
        wave.idle_current(t, iin, vout, [fire + 1e-9], 12.5e-9, 0.1e-6, 2e-6, 60e-9)


def test_toggle_times_both_edges():
    t = np.linspace(0, 100e-9, 10001)
    a = ((t > 20e-9) & (t < 60e-9)).astype(float)
    b = (t > 40e-9).astype(float)
    assert wave.toggle_times(t, [a, b], 0.5) == pytest.approx([20e-9, 40e-9, 60e-9], abs=2e-11)


def zero_load_start(t_enable=0.1e-6, t_ready=1.0e-6, t_reach=1.2e-6, top=0.93):
    t = np.linspace(0, 2.5e-6, 25001)
    # shunt holds 0.87 V until the first fires after READY lift the output to top
    vout = np.where(t < t_enable, 0.0, 0.87)
    rise = (t >= t_reach - 20e-9) & (t < t_reach + 20e-9)
    vout = np.where(rise, 0.87 + (top - 0.87) * (t - (t_reach - 20e-9)) / 40e-9, vout)
    vout = np.where(t >= t_reach + 20e-9, top - 0.02 * ((t - t_reach) % 1e-6) / 1e-6, vout)
    ready = (t > t_ready).astype(float) * 0.95
    return t, vout, ready


def test_band_after_reach_known_answer():
    t, vout, ready = zero_load_start()
    reach, low, high = wave.band_after_reach(t, vout, ready, 0.1e-6, 2.4e-6, 0.475, 0.88)
    # 0.88 V is a sixth of the way up the 40 ns ramp from 1.18 us
    assert reach == pytest.approx(1.18e-6 + 40e-9 / 6 - 0.1e-6, abs=2e-9)
    assert low == pytest.approx(0.88, abs=1e-6)
    assert high == pytest.approx(0.93, abs=1e-4)


def test_band_after_reach_ignores_output_before_ready():
    # the output passes 0.88 V before READY; only the reach after READY counts
    t, vout, ready = zero_load_start()
    vout = np.where((t > 0.3e-6) & (t < 0.4e-6), 0.92, vout)
    reach, _, high = wave.band_after_reach(t, vout, ready, 0.1e-6, 2.4e-6, 0.475, 0.88)
    assert reach > 0.9e-6
    assert high == pytest.approx(0.93, abs=1e-4)


def test_band_after_reach_catches_overshoot_and_dip():
    t, vout, ready = zero_load_start()
    vout = np.where((t > 2.0e-6) & (t < 2.01e-6), 0.97, vout)
    vout = np.where((t > 2.1e-6) & (t < 2.11e-6), 0.85, vout)
    _, low, high = wave.band_after_reach(t, vout, ready, 0.1e-6, 2.4e-6, 0.475, 0.88)
    assert high == pytest.approx(0.97)
    assert low == pytest.approx(0.85)


def test_band_after_reach_without_ready_fails():
    t, vout, _ = zero_load_start()
    with pytest.raises(wave.MeasureError):
        wave.band_after_reach(t, vout, np.zeros_like(t), 0.1e-6, 2.4e-6, 0.475, 0.88)


def test_band_after_reach_never_reached_fails():
    t, _, ready = zero_load_start()
    with pytest.raises(wave.MeasureError):
        wave.band_after_reach(t, np.full_like(t, 0.87), ready, 0.1e-6, 2.4e-6, 0.475, 0.88)


def test_disagreement_ignores_delay_within_allowance():
    t = np.linspace(0, 100e-9, 10001)
    expected = (t > 20e-9) & (t < 60e-9)
    actual = (t > 21.5e-9) & (t < 61.5e-9)
    valid = np.ones_like(t, dtype=bool)
    assert wave.disagreement(t, expected, actual, valid, 3e-9) == 0.0


def test_disagreement_catches_a_lost_state():
    t = np.linspace(0, 100e-9, 10001)
    expected = t > 20e-9
    actual = (t > 21e-9) & ~((t > 50e-9) & (t < 58e-9))
    valid = np.ones_like(t, dtype=bool)
    assert wave.disagreement(t, expected, actual, valid, 3e-9) == pytest.approx(8e-9, abs=0.05e-9)


def test_disagreement_picks_longest_in_both_orders():
    t = np.linspace(0, 100e-9, 10001)
    expected = np.zeros_like(t, dtype=bool)
    short_then_long = ((t > 10e-9) & (t < 12e-9)) | ((t > 50e-9) & (t < 56e-9))
    long_then_short = ((t > 10e-9) & (t < 16e-9)) | ((t > 50e-9) & (t < 52e-9))
    valid = np.ones_like(t, dtype=bool)
    assert wave.disagreement(t, expected, short_then_long, valid, 3e-9) == pytest.approx(6e-9, abs=0.05e-9)
    assert wave.disagreement(t, expected, long_then_short, valid, 3e-9) == pytest.approx(6e-9, abs=0.05e-9)


def test_disagreement_skips_invalid_domain():
    t = np.linspace(0, 100e-9, 1001)
    expected = np.ones_like(t, dtype=bool)
    actual = t < 50e-9
    valid = t < 50e-9
    assert wave.disagreement(t, expected, actual, valid, 3e-9) == 0.0


def test_disagreement_shape_mismatch_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(wave.MeasureError):
        wave.disagreement(t, t > 0, (t > 0)[:-1], t > 0, 1e-10)
