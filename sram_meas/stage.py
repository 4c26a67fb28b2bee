"""Sense chain DC figures: gain, common mode, headroom, tail current, swing and latch hysteresis."""
import sys

import numpy as np

from . import timing, waves

FINE = "stage_fine.txt"
WIDE = "stage_wide.txt"
UP = "stage_up.txt"
DOWN = "stage_down.txt"


def column(data, name):
    if name not in data:
        raise waves.MeasurementError(f"the sweep has no {name}")
    return data[name]


def ordered(data):
    """The input difference INP - INN in rising order, and the order that sorts it."""
    difference = column(data, "v(inp)") - column(data, "v(inn)")
    order = np.argsort(difference, kind="stable")
    if np.any(np.diff(difference[order]) <= 0):
        raise waves.MeasurementError("the input difference repeats a value")
    return difference[order], order


def output(data, stage):
    return column(data, f"v(s{stage}p)") - column(data, f"v(s{stage}n)")


def balance(fine):
    """Input difference that puts the third stage's outputs level, the chain's input offset."""
    x, order = ordered(fine)
    times, _ = timing.crossings(x, output(fine, 3)[order], 0.0)
    if times.size != 1:
        raise waves.MeasurementError(f"the third stage balances {times.size} times in the sweep, not once")
    return float(times[0])


def slope(x, y, at):
    """dy/dx at x = at, from the two samples either side."""
    index = int(np.searchsorted(x, at))
    if index == 0 or index == x.size:
        raise waves.MeasurementError(f"{at} is outside the sweep")
    return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))


def at_balance(fine):
    """Gains, common modes, headroom and tail currents where the chain balances."""
    offset = balance(fine)
    x, order = ordered(fine)
    outputs = [output(fine, stage)[order] for stage in (1, 2, 3)]

    # each stage's gain against its own input
    derivatives = [slope(x, y, offset) for y in outputs]
    gains = [derivatives[0], derivatives[1] / derivatives[0], derivatives[2] / derivatives[1]]

    def value(name):
        return float(np.interp(offset, x, column(fine, name)[order]))

    common = [(value(f"v(s{stage}p)") + value(f"v(s{stage}n)")) / 2 for stage in (1, 2, 3)]
    sources = [value(f"v(xs{stage}.cs)") for stage in (1, 2, 3)]
    tails = [value(f"i(va{stage})") for stage in (1, 2, 3)]
    if min(tails) <= 0:
        raise waves.MeasurementError("a stage draws no current from its supply")
    return {"offset": offset, "gains": gains, "common": common, "sources": sources, "tails": tails}


def swing(wide):
    """Peak-to-peak difference of the third stage's outputs over full steering both ways."""
    third = output(wide, 3)
    difference = column(wide, "v(inp)") - column(wide, "v(inn)")
    if difference.max() <= 0 or difference.min() >= 0:
        raise waves.MeasurementError("the wide sweep does not steer the chain both ways")
    return float(third.max() - third.min())


def trip(sweep, supply, rising):
    """Third-stage output difference where Q crosses VDD/2, Q rising or falling."""
    difference = column(sweep, "v(inp)") - column(sweep, "v(inn)")
    third = output(sweep, 3)
    q = column(sweep, "v(q)")

    # follow the sweep in its own order, from the first point
    step = np.sign(difference[-1] - difference[0])
    if step == 0:
        raise waves.MeasurementError("the latch sweep does not move")
    if (step > 0) != rising:
        raise waves.MeasurementError("the latch sweep runs against the edge asked for")
    x = difference * step
    times = timing.crossings(x, q, supply / 2)
    if times[0].size != 1:
        raise waves.MeasurementError(f"Q crosses VDD/2 {times[0].size} times in the sweep, not once")
    if (times[1][0] > 0) != rising:
        raise waves.MeasurementError("Q moves the wrong way in the sweep")
    return float(np.interp(times[0][0], x, third))


def figures(fine, wide, up, down, supply):
    point = at_balance(fine)
    full = swing(wide)
    rise = trip(up, supply, True)
    fall = trip(down, supply, False)
    hysteresis = rise - fall
    if hysteresis <= 0:
        raise waves.MeasurementError("the latch trips going down before it trips going up")
    result = {f"stage{k}_gain": point["gains"][k - 1] for k in (1, 2, 3)}
    result.update({f"stage{k}_out_cm_v": point["common"][k - 1] for k in (1, 2, 3)})
    result["headroom_mv"] = min(point["sources"]) * 1e3
    result["tail_ua"] = float(np.mean(point["tails"])) * 1e6
    result["tail_min_ua"] = min(point["tails"]) * 1e6
    result["tail_max_ua"] = max(point["tails"]) * 1e6
    result["offset_mv"] = point["offset"] * 1e3
    result["stage3_swing_mv"] = full * 1e3
    result["hysteresis_mv"] = hysteresis * 1e3
    result["hysteresis_pct"] = 100 * hysteresis / full
    return result


def main():
    folder = waves.run_dir()
    print(f"reading the sweeps in {folder}", file=sys.stderr)
    sweeps = [waves.read_wrdata(folder / name) for name in (FINE, WIDE, UP, DOWN)]
    for name, number in figures(*sweeps, waves.vdd()).items():
        print(f"{name} = {number:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
