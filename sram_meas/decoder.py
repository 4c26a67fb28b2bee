"""Row and column decoder figures from the decoder bench."""
import sys

import numpy as np

from sram_meas import timing, waves

ROWS = 16
COLUMNS = 4
# The bench runs five passes, WLEN_B falling 0.2 ns before to 0.2 ns after the predecode settles.
PASSES = 5
WAVE_FILES = [f"decoder_{k}.txt" for k in range(PASSES)]
# The passes must reach this close to 0.2 ns either side of the settling.
RACE_SPAN_NS = 0.2
RACE_TOLERANCE_NS = 0.03


def bits_at(data, names, when, supply):
    """Binary value of the named signals at a time, the first name the LSB."""
    value = 0
    for bit, name in enumerate(names):
        if timing.value_at(data["time"], data[name], when) > supply / 2:
            value |= 1 << bit
    return value


def enable_windows(time, enable_b, supply):
    """(fall, rise) of the active-low enable at 50%, one pair a cycle."""
    times, directions = timing.crossings(time, enable_b, supply / 2)
    windows = []
    for index, (when, direction) in enumerate(zip(times, directions)):
        if direction < 0:
            if index + 1 >= len(times) or directions[index + 1] < 0:
                raise waves.MeasurementError(f"enable falls at {when:.3e} s and never rises again")
            windows.append((when, times[index + 1]))
    return windows


def edges(data, names, supply):
    """Sorted 50% crossing times of every named signal."""
    found = [timing.crossings(data["time"], data[name], supply / 2)[0] for name in names]
    return np.sort(np.concatenate(found))


def settle_time(data, inputs, outputs, supply, start, stop):
    """From the last input edge to the last output edge in [start, stop], and that output edge."""
    causes = edges(data, inputs, supply)
    causes = causes[(causes >= start) & (causes <= stop)]
    if causes.size == 0:
        raise waves.MeasurementError(f"no input edge in [{start:.3e}, {stop:.3e}] s")
    effects = edges(data, outputs, supply)
    effects = effects[(effects >= causes[-1]) & (effects <= stop)]
    if effects.size == 0:
        raise waves.MeasurementError(f"no output follows the input edge at {causes[-1]:.3e} s")
    return effects[-1] - causes[-1], effects[-1]


def measure(data, supply):
    """Figures of one pass as a dict, and a list of what could not be timed.

    The enable may fall before the address changes, so each cycle's address and
    column select are read late in its enable window. race_ns is the smallest time
    from the predecoded lines settling to WLEN_B falling, negative when it falls first.
    """
    time = data["time"]
    address = [f"v(ra{bit})" for bit in range(4)]
    column = [f"v(ca{bit})" for bit in range(2)]
    far = [f"v(wlf{row})" for row in range(ROWS)]
    select = [f"v(csel{k})" for k in range(COLUMNS)]
    select_b = [f"v(cselb{k})" for k in range(COLUMNS)]
    predecode = [f"v(x1.p{group}_{k})" for group in range(2) for k in range(4)]
    for name in address + column + far + select + select_b + predecode + ["v(wlen_b)"]:
        if name not in data:
            raise waves.MeasurementError(f"no vector {name}")

    windows = enable_windows(time, data["v(wlen_b)"], supply)
    address_edges = edges(data, address, supply)
    if len(windows) != ROWS:
        raise waves.MeasurementError(f"{len(windows)} enable pulses, the bench steps {ROWS} addresses")

    onehot_errors = 0
    select_errors = 0
    problems = []
    delays, rises, offs, predecode_times, select_times = [], [], [], [], []
    own = np.zeros((ROWS, time.size), dtype=bool)
    previous_rise = time[0]
    races = []
    for cycle, (fall, rise) in enumerate(windows):
        # read the address late in the window, where it has settled in every pass
        span = rise - fall
        late = rise - 0.1 * span
        early = fall - 0.1 * span
        row = bits_at(data, address, late, supply)
        ca = bits_at(data, column, late, supply)

        # exactly the addressed wordline high late in the window, none just before it
        high = [r for r in range(ROWS) if timing.value_at(time, data[far[r]], late) > supply / 2]
        early_high = [r for r in range(ROWS) if timing.value_at(time, data[far[r]], early) > supply / 2]
        if high != [row] or early_high:
            onehot_errors += 1
            print(f"decoder: cycle {cycle} RA {row}: high {high} in the window, {early_high} before it", flush=True)

        # column selects settled while the wordline is on
        on = [k for k in range(COLUMNS) if timing.value_at(time, data[select[k]], late) > supply / 2]
        on_b = [k for k in range(COLUMNS) if timing.value_at(time, data[select_b[k]], late) < supply / 2]
        if on != [ca] or on_b != [ca]:
            select_errors += 1
            print(f"decoder: cycle {cycle} CA {ca}: CSEL high {on}, CSELB low {on_b}", flush=True)

        # addressed wordline edges at the far end
        wave = data[far[row]]
        try:
            delays.append(timing.first_crossing(time, wave, supply / 2, True, fall, rise) - fall)
            start = timing.first_crossing(time, wave, 0.1 * supply, True, fall, rise)
            rises.append(timing.first_crossing(time, wave, 0.9 * supply, True, start, rise) - start)
            offs.append(timing.first_crossing(time, wave, supply / 2, False, rise) - rise)
        except waves.MeasurementError as error:
            problems.append(f"cycle {cycle}, WL{row}: {error}")

        # address to predecode and column select, and the enable against the predecode
        settle, settled = settle_time(data, address, predecode, supply, previous_rise, rise)
        predecode_times.append(settle)
        races.append(fall - settled)
        select_times.append(settle_time(data, column, select + select_b, supply, previous_rise, rise)[0])
        previous_rise = rise

        # the addressed row may be high from its enable until the next address change or enable
        later = address_edges[address_edges > rise]
        until = later[0] if later.size else time[-1]
        if cycle + 1 < len(windows):
            until = min(until, windows[cycle + 1][0])
        own[row] |= (time >= fall) & (time <= until)

    # largest excursion of a wordline while it is not addressed
    glitch = 0.0
    for row in range(ROWS):
        idle = data[far[row]][~own[row]]
        if idle.size:
            glitch = max(glitch, float(np.max(np.abs(idle))))

    figures = {
        "wl_onehot_errors": onehot_errors,
        "wl_glitch_max_mv": 1e3 * glitch,
        "predecode_ns": 1e9 * max(predecode_times),
        "csel_errors": select_errors,
        "csel_settle_ns": 1e9 * max(select_times),
        "race_ns": 1e9 * min(races),
    }

    # a worst edge is only known when every cycle's edges were found
    if not problems:
        figures["wl_delay_ns"] = 1e9 * max(delays)
        figures["wl_rise_ps"] = 1e12 * max(rises)
        figures["wl_off_ns"] = 1e9 * max(offs)
    return figures, problems


def combine(passes):
    """Figures over every pass: errors added up, the worst of each time and glitch.

    The wordline figures that the rows judge are taken over the passes whose enable falls
    once the predecode has settled (race_ns no earlier than RACE_TOLERANCE_NS before it),
    which is the order that ctrl must keep in the macro. The passes with WLEN_B ahead of
    the predecode are reported apart, as *_early figures, to show what an early enable does.
    wlen_race_min_ns and wlen_race_max_ns are the tightest race of the earliest and of
    the latest pass, so they show the span that the sweep covered.
    """
    if not passes:
        raise waves.MeasurementError("no decoder pass to combine")
    settled = [one for one in passes if one["race_ns"] >= -RACE_TOLERANCE_NS]
    early = [one for one in passes if one["race_ns"] < -RACE_TOLERANCE_NS]
    if not settled:
        raise waves.MeasurementError("no decoder pass has the enable after the predecode settles")
    figures = {
        "wl_onehot_errors": sum(one["wl_onehot_errors"] for one in settled),
        "wl_glitch_max_mv": max(one["wl_glitch_max_mv"] for one in settled),
        "predecode_ns": max(one["predecode_ns"] for one in passes),
        "csel_errors": sum(one["csel_errors"] for one in passes),
        "csel_settle_ns": max(one["csel_settle_ns"] for one in passes),
        "wlen_race_min_ns": min(one["race_ns"] for one in passes),
        "wlen_race_max_ns": max(one["race_ns"] for one in passes),
    }
    if early:
        figures["wl_onehot_errors_early"] = sum(one["wl_onehot_errors"] for one in early)
        figures["wl_glitch_early_mv"] = max(one["wl_glitch_max_mv"] for one in early)

    # a worst edge is only known when every pass timed every edge
    for name in ("wl_delay_ns", "wl_rise_ps", "wl_off_ns"):
        if all(name in one for one in settled):
            figures[name] = max(one[name] for one in settled)
    if early and all("wl_delay_ns" in one for one in early):
        figures["wl_delay_early_ns"] = max(one["wl_delay_ns"] for one in early)
    return figures


def check_span(figures):
    """Fail unless the passes reached 0.2 ns either side of the predecode settling."""
    low = figures["wlen_race_min_ns"]
    high = figures["wlen_race_max_ns"]
    if low > -RACE_SPAN_NS + RACE_TOLERANCE_NS or high < RACE_SPAN_NS - RACE_TOLERANCE_NS:
        raise waves.MeasurementError(f"the enable swept {low:.3f} to {high:.3f} ns about the predecode settling, "
                                     f"not -{RACE_SPAN_NS} to {RACE_SPAN_NS} ns")


def main():
    folder = waves.run_dir()
    supply = waves.vdd()

    # measure each pass
    passes = []
    problems = []
    for name in WAVE_FILES:
        print(f"decoder: reading {folder / name}", flush=True)
        figures, trouble = measure(waves.read_wrdata(folder / name), supply)
        print(f"decoder: race {figures['race_ns']:.3f} ns, glitch {figures['wl_glitch_max_mv']:.3g} mV, "
              f"{figures['wl_onehot_errors']} one-hot errors, "
              f"delay {figures.get('wl_delay_ns', float('nan')):.3f} ns", flush=True)
        passes.append(figures)
        problems += [f"{name}: {problem}" for problem in trouble]

    figures = combine(passes)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")

    # print the counts first, then fail on a wordline that never switched or a short sweep
    if problems:
        raise waves.MeasurementError("; ".join(problems))
    check_span(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
