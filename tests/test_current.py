"""Tests of mean supply current."""
import numpy as np
import pytest

from sram_meas.current import mean, peak
from sram_meas.waves import MeasurementError


def test_constant():
    t = np.linspace(0, 10e-9, 11)
    assert mean(t, np.full(11, 2e-3), 1e-9, 9e-9) == pytest.approx(2e-3)


def test_ramp_with_ends_between_samples():
    t = np.arange(0.0, 5.0)
    assert mean(t, t, 0.5, 2.5) == pytest.approx(1.5)
    assert mean(t, -t, 0.5, 2.5) == pytest.approx(-1.5)
    assert mean(t, t, 1.25, 1.75) == pytest.approx(1.5)


def test_pulse_takes_its_share():
    # 1 mA for the first quarter of the window, nothing after
    t = np.array([0.0, 1.0, 1.0 + 1e-6, 4.0])
    i = np.array([1e-3, 1e-3, 0.0, 0.0])
    assert mean(t, i, 0.0, 4.0) == pytest.approx(0.25e-3, rel=1e-5)
    assert mean(t, i, 1.5, 4.0) == pytest.approx(0.0, abs=1e-15)


def test_square_law():
    t = np.linspace(0.0, 3.0, 3001)
    assert mean(t, t**2, 0.0, 3.0) == pytest.approx(3.0, rel=1e-5)


def test_peak():
    t = np.arange(0.0, 6.0)
    i = np.array([0.0, 5.0, 1.0, 3.0, 2.0, 9.0])
    assert peak(t, i, 1.5, 4.0) == pytest.approx(3.0)
    assert peak(t, i, 1.5, 4.5) == pytest.approx(5.5)
    assert peak(t, i, 0.0, 5.0) == pytest.approx(9.0)


def test_bad_window_raises():
    t = np.arange(0.0, 5.0)
    for start, stop in [(2.0, 2.0), (3.0, 1.0), (-0.1, 2.0), (1.0, 4.1)]:
        with pytest.raises(MeasurementError):
            mean(t, t, start, stop)


def test_garbled_input_raises():
    with pytest.raises(MeasurementError):
        mean([0, 1, 2], [0, 1], 0, 1)
    with pytest.raises(MeasurementError):
        mean([0, 1, 2], [0, np.inf, 1], 0, 1)
    with pytest.raises(MeasurementError):
        mean([0, 2, 1], [0, 1, 2], 0, 1)
