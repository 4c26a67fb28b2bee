"""Crossings and values of waveforms."""
import numpy as np

from .waves import MeasurementError


def waveform(t, v):
    """Check a time and value pair and return them as float arrays."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("a waveform is not numeric") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError("a waveform is not one-dimensional")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, value has {v.size}")
    if t.size < 2:
        raise MeasurementError("a waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def crossings(t, v, level):
    """Every crossing of level, by linear interpolation.

    Returns (times, directions), direction +1 rising and -1 falling. A signal that
    reaches the level and stays there crosses when it reaches it, and a touch
    without a change of side is no crossing.
    """
    t, v = waveform(t, v)
    if not np.isfinite(level):
        raise MeasurementError("the level is not finite")

    # side of each sample, a sample on the level taking the next one's side
    side = np.sign(v - level)
    nonzero = np.flatnonzero(side)
    if nonzero.size == 0:
        return np.array([]), np.array([], dtype=int)
    positions = np.where(side != 0, np.arange(side.size), nonzero[-1])
    carried = side[np.minimum.accumulate(positions[::-1])[::-1]]

    # interpolate inside each segment that changes side
    index = np.flatnonzero(carried[1:] != carried[:-1])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = carried[index + 1].astype(int)
    return times, directions


def _window(t, v, level, rising, start, stop):
    if not isinstance(rising, (bool, np.bool_)):
        raise MeasurementError(f"rising must be True or False, not {rising!r}")
    start = -np.inf if start is None else float(start)
    stop = np.inf if stop is None else float(stop)
    if not start <= stop:
        raise MeasurementError(f"the window [{start}, {stop}] is empty")
    times, directions = crossings(t, v, level)
    wanted = 1 if rising else -1
    keep = (directions == wanted) & (times >= start) & (times <= stop)
    found = times[keep]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level} in [{start}, {stop}]")
    return found


def first_crossing(t, v, level, rising, start=None, stop=None):
    """Time of the first crossing of level in the direction asked, start <= time <= stop."""
    return float(_window(t, v, level, rising, start, stop)[0])


def last_crossing(t, v, level, rising, start=None, stop=None):
    """Time of the last crossing of level in the direction asked, start <= time <= stop."""
    return float(_window(t, v, level, rising, start, stop)[-1])


def value_at(t, v, when):
    """Value at a time inside the data, by linear interpolation."""
    t, v = waveform(t, v)
    when = float(when)
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"time {when} is outside the data [{t[0]}, {t[-1]}]")
    return float(np.interp(when, t, v))
