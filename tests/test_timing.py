"""Tests of waveform crossings."""
import numpy as np
import pytest

from sram_meas.timing import crossings, first_crossing, last_crossing, value_at
from sram_meas.waves import MeasurementError

# triangle 0 -> 1 -> 0 -> 1 -> 0, one unit a segment
T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
V = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_of_a_triangle():
    times, directions = crossings(T, V, 0.25)
    assert times == pytest.approx([0.25, 1.75, 2.25, 3.75], abs=1e-12)
    assert list(directions) == [1, -1, 1, -1]


def test_crossings_of_a_sine():
    t = np.linspace(0.0, 2e-9, 20001)
    times, directions = crossings(t, np.sin(2 * np.pi * 1e9 * t - 0.3), 0.0)
    expected = (0.3 + np.pi * np.arange(4)) / (2 * np.pi * 1e9)
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(directions) == [1, -1, 1, -1]


def test_sample_on_the_level():
    # a ramp that rests on the level crosses once, a touch does not cross
    times, directions = crossings([0, 1, 2, 3], [0.0, 0.5, 0.5, 1.0], 0.5)
    assert list(times) == [1.0] and list(directions) == [1]
    times, directions = crossings([0, 1, 2], [0.0, 0.5, 0.0], 0.5)
    assert times.size == 0 and directions.size == 0
    times, directions = crossings([0, 1, 2, 3], [1.0, 0.5, 0.5, 0.0], 0.5)
    assert list(times) == [1.0] and list(directions) == [-1]
    times, directions = crossings([0, 1, 2], [0.5, 0.5, 0.0], 0.5)
    assert times.size == 0


def test_first_and_last_by_direction():
    assert first_crossing(T, V, 0.25, True, 0, 4) == pytest.approx(0.25)
    assert first_crossing(T, V, 0.25, False, 0, 4) == pytest.approx(1.75)
    assert last_crossing(T, V, 0.25, True, 0, 4) == pytest.approx(2.25)
    assert last_crossing(T, V, 0.25, False, 0, 4) == pytest.approx(3.75)


def test_window_limits():
    # the ends are inclusive and crossings outside are ignored
    assert first_crossing(T, V, 0.25, True, 0.5, 4) == pytest.approx(2.25)
    assert first_crossing(T, V, 0.25, True, 2.25, 2.25) == pytest.approx(2.25)
    assert last_crossing(T, V, 0.25, False, 0, 3.0) == pytest.approx(1.75)
    assert last_crossing(T, V, 0.25, True) == pytest.approx(2.25)


def test_no_crossing_raises():
    with pytest.raises(MeasurementError):
        first_crossing(T, V, 0.25, True, 2.5, 4)
    with pytest.raises(MeasurementError):
        last_crossing(T, V, 2.0, False, 0, 4)
    with pytest.raises(MeasurementError):
        first_crossing(T, V, 0.25, True, 3, 1)


def test_direction_must_be_a_flag():
    with pytest.raises(MeasurementError):
        first_crossing(T, V, 0.25, -1, 0, 4)
    with pytest.raises(MeasurementError):
        last_crossing(T, V, 0.25, "rising", 0, 4)


def test_value_at():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.2, 0.0])
    assert value_at(t, v, 0.5e-9) == pytest.approx(0.6)
    assert value_at(t, v, 2.5e-9) == pytest.approx(0.3)
    assert value_at(t, v, 3e-9) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        value_at(t, v, 3.1e-9)
    with pytest.raises(MeasurementError):
        value_at(t, v, -1e-12)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [1]),
    ([], []),
    (["a", "b"], [0, 1]),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5)
    with pytest.raises(MeasurementError):
        value_at(t, v, 0.5)
