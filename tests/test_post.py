"""Converter bench figures"""

import numpy as np
import pytest

from meas import post, wave


def binary_raw(names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    for i, name in enumerate(names):
        header.append(f"\t{i}\t{name}\tvoltage")
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()


def zero_load_run(tmp_path, second_top=0.93, second_ready=True, second_reach=4.5e-6):
    t = np.linspace(0, 5e-6, 50001)
    en = np.where((t > 10e-9) & (t < 2.5e-6) | (t > 3.5e-6), 1.2, 0.0)
    ready = np.where((t > 1.0e-6) & (t < 2.5e-6), 0.95, 0.0)
    if second_ready:
        ready = np.where(t > 4.4e-6, 0.95, ready)
    vout = np.full_like(t, 0.87)
    vout = np.where(t < 10e-9, 0.0, vout)
    vout = np.where((t > 1.1e-6) & (t < 3.5e-6), 0.92, vout)
    vout = np.where(t > second_reach, second_top, vout)
    table = np.column_stack([t, en, ready, vout])
    (tmp_path / "run.raw").write_bytes(binary_raw(["time", "v(en_src)", "v(ready)", "v(vout)"], table))


def test_zero_load_figures_from_both_enables(tmp_path):
    zero_load_run(tmp_path, second_top=0.96, second_reach=4.7e-6)
    figures = post.startup_zero_load(str(tmp_path), "run.raw")
    values, missing = post.evaluate({k: v for k, v in figures.items() if k not in ("vstress_max_v", "ls_hold_ns")})
    assert not missing
    # the restart reaches later (4.7 us from 3.5 us) than the first enable (1.1 us from 10 ns)
    assert values["t_reach_us"] == pytest.approx(1.2, abs=2e-3)
    assert values["vout_band_max_v"] == pytest.approx(0.96)
    assert values["vout_band_min_v"] == pytest.approx(0.88, abs=1e-6)


def test_zero_load_picks_worst_in_both_orders(tmp_path):
    zero_load_run(tmp_path, second_top=0.90)
    values, _ = post.evaluate({k: v for k, v in post.startup_zero_load(str(tmp_path), "run.raw").items()
                               if k not in ("vstress_max_v", "ls_hold_ns")})
    assert values["vout_band_max_v"] == pytest.approx(0.92)
    # here the first enable is the slower one, 1.09 us against 1.0 us
    assert values["t_reach_us"] == pytest.approx(1.09, abs=2e-3)


def test_one_failed_figure_hides_no_other(tmp_path):
    zero_load_run(tmp_path, second_ready=False)
    figures = post.startup_zero_load(str(tmp_path), "run.raw")
    figures["vstress_max_v"] = lambda: 1.2
    del figures["ls_hold_ns"]
    values, missing = post.evaluate(figures)
    assert set(missing) == {"t_reach_us", "vout_band_min_v", "vout_band_max_v"}
    assert values == {"vstress_max_v": 1.2}


def test_evaluate_rejects_nan():
    values, missing = post.evaluate({"a": lambda: float("nan"), "b": lambda: 2.0})
    assert values == {"b": 2.0}
    assert "a" in missing


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.startup_zero_load(str(tmp_path), "none.raw")


def test_evaluate_does_not_swallow_program_errors():
    def broken():
        raise TypeError("a bug, not a measurement")
    with pytest.raises(TypeError):
        post.evaluate({"a": broken})


def test_spice_numbers():
    assert post.spice_number("1.8u") == pytest.approx(1.8e-6)
    assert post.spice_number("250n") == pytest.approx(250e-9)
    assert post.spice_number("2meg") == pytest.approx(2e6)
    assert post.spice_number("3e-6") == pytest.approx(3e-6)
    with pytest.raises(wave.MeasureError):
        post.spice_number("{tstep}")


def test_deck_parameter_takes_the_last_setting(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param tstep=1.8u\nIstep a 0 0\n.param vdd=2.2 tstep=1.8125u\n")
    assert post.deck_parameter(str(tmp_path), "tstep") == pytest.approx(1.8125e-6)


def test_deck_parameter_missing_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=2.2\n")
    with pytest.raises(wave.MeasureError):
        post.deck_parameter(str(tmp_path), "tstep")


def regulation_run(tmp_path, end=6e-6, burst_at=3.0e-6, burst_mv=60.0):
    """READY at 1 us, 20 mV of ripple, and one burst of a known height."""
    t = np.linspace(0, end, int(end / 1e-9) + 1)
    ready = np.where(t > 1.0e-6, 0.95, 0.0)
    vout = 0.9 + 0.01 * np.sin(2 * np.pi * 10e6 * t)
    # a large spike before the window opens, which the figure must leave out
    vout = np.where((t > 1.2e-6) & (t < 1.25e-6), 1.2, vout)
    vout = np.where((t > burst_at) & (t < burst_at + 50e-9), 0.9 + burst_mv * 1e-3 - 0.01, vout)
    table = np.column_stack([t, ready, vout])
    (tmp_path / "run.raw").write_bytes(binary_raw(["time", "v(ready)", "v(vout)"], table))


def test_long_ripple_holds_a_late_burst(tmp_path):
    # the burst at 4.9 us lies past the 1 us window of regulate but inside the 4 us one
    regulation_run(tmp_path, burst_at=4.9e-6)
    long_values, _ = post.evaluate({"ripple_mv": post.regulate_long(str(tmp_path), "run.raw")["ripple_mv"]})
    short_values, _ = post.evaluate({"ripple_mv": post.regulate(str(tmp_path), "run.raw")["ripple_mv"]})
    assert long_values["ripple_mv"] == pytest.approx(60.0, abs=0.5)
    assert short_values["ripple_mv"] == pytest.approx(20.0, abs=0.5)


def test_long_ripple_needs_the_whole_window(tmp_path):
    # READY at 1 us, so the window ends at 5.5 us
    regulation_run(tmp_path, end=5.4e-6)
    values, missing = post.evaluate({"ripple_mv": post.regulate_long(str(tmp_path), "run.raw")["ripple_mv"]})
    assert "ripple_mv" in missing and not values
