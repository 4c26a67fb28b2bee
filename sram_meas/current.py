"""Supply current over a window."""
import numpy as np

from .timing import waveform
from .waves import MeasurementError


def window(t, i, start, stop):
    """Samples of i over [start, stop], with the ends interpolated."""
    t, i = waveform(t, i)
    start, stop = float(start), float(stop)
    if not stop > start:
        raise MeasurementError(f"the window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"the window [{start}, {stop}] is outside the data [{t[0]}, {t[-1]}]")

    # keep the inside samples and add both ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return times, values


def mean(t, i, start, stop):
    """Trapezoidal mean of i over [start, stop]."""
    times, values = window(t, i, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def peak(t, i, start, stop):
    """Largest value of i over [start, stop]."""
    return float(np.max(window(t, i, start, stop)[1]))
