# ----------------------------------------------------------------------
# test_notch.py         Tap gains from the DC sweep, grid and tones
# ----------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks import stepped_gains
from benches.notch import RATED_VPPD, grid, targets_from_environment, tone_gain
from model.fit import TAPS
from benches.measure import MeasureError
from benches.ngspice import SimulationError


def stepped(gains, step=0.005):
    """A rest point, then each tap's input stepped alone, as the tap deck sweeps."""
    table = {"v-sweep": np.arange(TAPS + 1, dtype=float) + 1e-9, "out_diff": np.full(TAPS + 1, 0.3)}
    for k in range(TAPS):
        into = np.full(TAPS + 1, 2.9)
        into[k + 1] += step
        table["in%d" % k] = into
        table["out_diff"][k + 1] += gains[k] * step
    return table


def test_each_tap_gets_its_own_step():
    gains = [0.33, -0.1, 0.0055, 0.2, -0.31]
    assert stepped_gains(stepped(gains)) == pytest.approx(gains, rel=1e-9)
    assert stepped_gains(stepped(gains[::-1])) == pytest.approx(gains[::-1], rel=1e-9)


def test_sweep_out_of_order_fails():
    data = stepped([0.1] * TAPS)
    data["v-sweep"] = data["v-sweep"][::-1].copy()
    with pytest.raises(MeasureError):
        stepped_gains(data)


def test_short_sweep_fails():
    data = {key: value[:-1] for key, value in stepped([0.1] * TAPS).items()}
    with pytest.raises(MeasureError):
        stepped_gains(data)


def test_step_that_never_reached_the_tap_fails():
    data = stepped([0.1] * TAPS)
    data["in3"] = np.full(TAPS + 1, 2.9)
    with pytest.raises(MeasureError):
        stepped_gains(data)


def test_grid_holds_the_reference_and_the_target():
    for target in (4e9, 4.37e9, 5e9, 6e9):
        start, step, points, index = grid(target)
        assert step <= 100e6
        assert start + index[300e6] * step == pytest.approx(300e6, abs=1)
        assert start + index[target] * step == pytest.approx(target, abs=1)
        assert start + (points - 1) * step <= 20e9 and start < 300e6


def test_targets_must_lie_in_the_band(monkeypatch):
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "4 5.5")
    assert targets_from_environment() == [4e9, 5.5e9]
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "3.9")
    with pytest.raises(MeasureError):
        targets_from_environment()
    monkeypatch.setenv("NOTCH_TARGETS_GHZ", "five")
    with pytest.raises(MeasureError):
        targets_from_environment()


def tone_file(path, frequency, gain, pin_vppd=RATED_VPPD, start_error=0.0, end=1.3e-9):
    time = np.sort(np.r_[np.linspace(0, end, 700), np.linspace(0, end, 1000)[1::7]])
    phase = 2 * np.pi * frequency * time
    pin = pin_vppd / 2 * np.sin(phase)
    # a start-up error that dies away with a 0.3 ns time constant
    out = abs(gain) * pin_vppd / 2 * np.sin(phase + np.angle(gain)) + start_error * np.exp(-time / 0.3e-9) * np.sin(phase)
    rows = ["time vout vpin"] + ["%.12g %.12g %.12g" % row for row in zip(time, out + 0.05, pin + 2.9)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_tone_gain_takes_output_over_pins(tmp_path):
    gain, vppd = tone_gain(tone_file(tmp_path / "a.dat", 4e9, 0.02 * np.exp(0.5j)), 4e9)
    assert abs(gain) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(gain) == pytest.approx(0.5, abs=2e-3)
    assert vppd == pytest.approx(RATED_VPPD, rel=1e-3)


def test_tone_that_has_not_settled_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone_gain(tone_file(tmp_path / "a.dat", 4e9, 0.02, start_error=0.05), 4e9)


def test_tone_with_pins_off_the_rated_amplitude_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone_gain(tone_file(tmp_path / "a.dat", 4e9, 0.02, pin_vppd=0.1), 4e9)


def test_tone_record_too_short_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone_gain(tone_file(tmp_path / "a.dat", 4e9, 0.02, end=0.8e-9), 4e9)
    with pytest.raises(SimulationError):
        tone_gain(tmp_path / "missing.dat", 4e9)


def test_grid_points_take_each_exact_frequency_and_fail_off_grid():
    from benches.notch import grid_points
    freq = np.array([100e6, 300e6, 4e9])
    response = np.array([1.0, 2.0, 3.0])
    assert grid_points(freq, response, {300e6: 1, 4e9: 2}, "x") == {300e6: 2.0, 4e9: 3.0}
    with pytest.raises(MeasureError):
        grid_points(freq, response, {300e6: 2}, "x")
    with pytest.raises(MeasureError):
        grid_points(freq, response, {300e6: 3}, "x")
