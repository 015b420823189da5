"""Idle decomposition record"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import idle_check  # noqa: E402


def test_agreeing_runs():
    text, agrees = idle_check.record("idle tt: iin_ua=21.0\n", "idle_long tt: iin_ua=20.0\n")
    assert agrees and "+5.0%" in text


def test_factor_of_two_disagrees():
    _, agrees = idle_check.record("idle tt: iin_ua=40\n", "idle_long tt: iin_ua=20\n")
    assert not agrees
    _, agrees = idle_check.record("idle tt: iin_ua=10\n", "idle_long tt: iin_ua=20\n")
    assert not agrees


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        idle_check.record("idle tt: failed\n", "idle_long tt: iin_ua=20\n")
