"""Supply tank: resonance of the impedance seen from the macro's VDD node."""
import math
import sys

import numpy as np

from . import waves

DATA = "tank.dat"
LOG = "run.log"

# ngspice's notes when Newton's first pass at the operating point fails. Gmin stepping and
# source stepping drop the node sets, and the cells then settle at VDD/2.
FALLBACKS = ("gmin stepping", "source stepping", "transient op")
HALF_POWER = 1 / math.sqrt(2)


def operating_point(log):
    """Refuse a run whose operating point was not found from the node sets."""
    text = log.lower()
    for note in FALLBACKS:
        if note in text:
            raise waves.MeasurementError(f"the operating point needed {note}, which drops the node sets of "
                                         "the cells and latches")


def impedance(data):
    """Frequency and |Z| from the bench's sweep, checked."""
    for name in ("frequency", "zmag"):
        if name not in data:
            raise waves.MeasurementError(f"the sweep has no {name}")
    frequency, magnitude = data["frequency"], data["zmag"]
    if frequency.size < 5:
        raise waves.MeasurementError(f"the sweep has {frequency.size} points, too few for a resonance")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise waves.MeasurementError("the frequencies are not positive and rising")
    if np.any(magnitude <= 0):
        raise waves.MeasurementError("|Z| is not positive at every frequency")
    return frequency, magnitude


def top(frequency, magnitude):
    """Frequency and height of the highest peak, refined by a parabola in log-log."""
    index = int(np.argmax(magnitude))
    if index == 0 or index == frequency.size - 1:
        raise waves.MeasurementError("|Z| has its largest value at an end of the sweep, not at a resonance inside it")

    # fit ln|Z| against ln f through the highest point and its neighbours
    u = np.log(frequency[index - 1:index + 2])
    y = np.log(magnitude[index - 1:index + 2])
    a, b, c = np.polyfit(u - u[1], y, 2)
    if a >= 0:
        return float(frequency[index]), float(magnitude[index])
    vertex = -b / (2 * a)
    return float(frequency[index] * math.exp(vertex)), float(math.exp(c - b**2 / (4 * a)))


def crossing(frequency, magnitude, level, start, step):
    """First frequency from index start, walking by step, where |Z| falls through level."""
    index = start
    while 0 <= index + step < frequency.size:
        here, there = magnitude[index], magnitude[index + step]
        if here >= level > there:
            u = np.interp(level, [there, here], np.log([frequency[index + step], frequency[index]]))
            return float(math.exp(u))
        index += step
    return None


def fitted_q(frequency, magnitude, peak):
    """Q of the parallel RLC that best matches |Z| over the points above half power.

    For a parallel RLC, 1/|Z|^2 = (1 - 2 Q^2) / R^2 + (Q^2 / (R^2 f0^2)) f^2 + (Q^2 f0^2 / R^2) / f^2,
    which is linear in 1, f^2 and 1/f^2, so a linear least-squares fit gives Q.
    """
    inside = magnitude >= peak * HALF_POWER
    if np.count_nonzero(inside) < 4:
        raise waves.MeasurementError("too few points above half power to fit the peak")

    # fit in units of the peak's frequency to keep the columns of one size
    scale = frequency[int(np.argmax(magnitude))]
    x = frequency[inside] / scale
    columns = np.column_stack([np.ones_like(x), x**2, x**-2])
    constant, rising, falling = np.linalg.lstsq(columns, magnitude[inside] ** -2, rcond=None)[0]
    if rising <= 0 or falling <= 0:
        raise waves.MeasurementError("the peak does not have the shape of a second-order resonance")
    product = math.sqrt(rising * falling)
    if constant + 2 * product <= 0:
        raise waves.MeasurementError("the fitted resonance has no positive peak resistance")
    return math.sqrt(product / (constant + 2 * product))


def resonance(frequency, magnitude):
    """Centre frequency, peak |Z| and Q of the supply tank.

    Q is f0 / (f_high - f_low), where f0 is the frequency of largest |Z| and f_low and f_high
    are the frequencies either side of it where |Z| has fallen to 1/sqrt(2) of its peak (the
    -3 dB bandwidth). Where the peak is so damped that |Z| does not fall that far on both
    sides inside the sweep, Q is that of the parallel RLC whose |Z| best fits the points above
    half power; for a parallel RLC both give the same number.
    """
    center, peak = top(frequency, magnitude)
    index = int(np.argmax(magnitude))
    level = peak * HALF_POWER
    low = crossing(frequency, magnitude, level, index, -1)
    high = crossing(frequency, magnitude, level, index, 1)
    result = {"f0": center, "peak": peak, "low": low, "high": high}
    if low is not None and high is not None:
        result["q"] = center / (high - low)
        result["method"] = "bandwidth"
    else:
        result["q"] = fitted_q(frequency, magnitude, peak)
        result["method"] = "fit"
    return result


def main():
    folder = waves.run_dir()
    print(f"reading the impedance sweep in {folder}", file=sys.stderr)
    log = folder / LOG
    if not log.is_file():
        raise waves.MeasurementError(f"{log}: no such file")
    operating_point(log.read_text(errors="replace"))
    found = resonance(*impedance(waves.read_wrdata(folder / DATA)))
    if found["method"] == "fit":
        print("the peak has fewer than two -3 dB points in the sweep, so tank_q is the fitted second-order Q",
              file=sys.stderr)
    print(f"tank_q = {found['q']:.5g}")
    print(f"tank_peak_ohm = {found['peak']:.5g}")
    print(f"tank_f0_mhz = {found['f0'] * 1e-6:.5g}")
    for side in ("low", "high"):
        if found[side] is not None:
            print(f"tank_{side}_mhz = {found[side] * 1e-6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
