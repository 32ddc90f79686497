# ----------------------------------------------------------------------
# test_notch.py         Weights from the notch bench's DC sweep
# ----------------------------------------------------------------------

import numpy as np
import pytest

from benches.notch import dc_gains, targets_from_environment
from model.measure import MeasureError


def sweep(gain_of_code, step=0.01):
    codes = np.repeat(np.arange(0, 32), 2).astype(float)
    into = np.tile([-step / 2, step / 2], 32)
    out = np.array([gain_of_code(int(c)) * v for c, v in zip(codes, into)])
    return {"code_value": codes + 1e-9, "out_diff": out + 0.3, "in_diff": into}


def test_gains_follow_the_code_and_mirror():
    codes, gains = dc_gains(sweep(lambda c: 0.015 * c + 0.002))
    table = dict(zip(codes, gains))
    assert table[31] == pytest.approx(0.467)
    assert table[0] == pytest.approx(0.002)
    assert table[-31] == pytest.approx(-0.463)
    assert table[-1] == pytest.approx(-0.013)
    assert len(codes) == 63


def test_swept_code_out_of_order_fails():
    data = sweep(lambda c: 0.01 * c)
    data["code_value"] = data["code_value"][::-1].copy()
    with pytest.raises(MeasureError):
        dc_gains(data)


def test_step_that_never_reached_the_tap_fails():
    data = sweep(lambda c: 0.01 * c)
    data["in_diff"] = np.zeros_like(data["in_diff"])
    with pytest.raises(MeasureError):
        dc_gains(data)


def test_targets_must_lie_in_the_band(monkeypatch):
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "4 5.5")
    assert targets_from_environment() == [4e9, 5.5e9]
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "3.9")
    with pytest.raises(MeasureError):
        targets_from_environment()
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "five")
    with pytest.raises(MeasureError):
        targets_from_environment()
