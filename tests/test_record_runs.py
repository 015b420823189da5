"""Recorded runs outside CI"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record_runs  # noqa: E402

OUTPUT = """\
comp_trim slow: trim_step_max_mv=0.9, t_decision_ns=3.5918, ictl_ua=11.141
row trim_step, met on the schematic: 0.9 mV (at most 2) at slow
row decision_time, missed on the schematic: 3.59185 ns (at most 3) at slow
Not a sign-off. Schematic of comparator; runs in build/signoff/x
"""


def test_parse_figures_and_rows():
    figures, rows, errors = record_runs.parse(OUTPUT, "comp_trim", "slow")
    assert figures == {"trim_step_max_mv": "0.9", "t_decision_ns": "3.5918", "ictl_ua": "11.141"}
    assert rows[1] == ("decision_time", "missed on the schematic", "3.59185 ns (at most 3) at slow")
    assert errors == []


def test_parse_keeps_simulator_errors():
    text = ("regulate slow: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.04e-07\n"
            "row vout_avg, not measured: 1 of 1 runs gave no value\n")
    _, rows, errors = record_runs.parse(text, "regulate", "slow")
    assert rows[0][0] == "vout_avg"
    assert "Timestep too small" in errors[0]


def test_parse_simulator_error_is_not_a_figure():
    # the whole line as `signoff sim` prints it for a run that stopped
    text = ('regulate fast_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.77751e-07, '
            'timestep = 2.5e-22: trouble with node "vin_l", tran simulation(s) aborted and 1 more; '
            'see build/records/x/run.log\n'
            "row vout_avg, not measured: 1 of 1 runs gave no value: at fast_hot_low\n")
    figures, rows, errors = record_runs.parse(text, "regulate", "fast_hot_low")
    assert figures == {}
    assert rows[0][:2] == ("vout_avg", "not measured")
    assert len(errors) == 1 and "Timestep too small; time = 7.77751e-07" in errors[0]


def test_parse_other_corner_is_not_taken():
    with pytest.raises(record_runs.RecordError):
        record_runs.parse("comp_trim fast: a=1\n", "comp_trim", "slow")


def test_parse_garbled_figure_fails():
    with pytest.raises(record_runs.RecordError):
        record_runs.parse("comp_trim slow: a=1, =2\n", "comp_trim", "slow")


def test_run_spec_needs_three_parts(tmp_path):
    with pytest.raises(record_runs.RecordError):
        record_runs.run("signoff/whetcap.toml:regulate", str(tmp_path))
