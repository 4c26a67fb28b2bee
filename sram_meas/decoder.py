"""Row and column decoder figures from the decoder bench."""
import sys

import numpy as np

from sram_meas import timing, waves

ROWS = 16
COLUMNS = 4
WAVE_FILE = "decoder.txt"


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
    """From the last input edge to the last output edge in [start, stop]."""
    causes = edges(data, inputs, supply)
    causes = causes[(causes >= start) & (causes <= stop)]
    if causes.size == 0:
        raise waves.MeasurementError(f"no input edge in [{start:.3e}, {stop:.3e}] s")
    effects = edges(data, outputs, supply)
    effects = effects[(effects >= causes[-1]) & (effects <= stop)]
    if effects.size == 0:
        raise waves.MeasurementError(f"no output follows the input edge at {causes[-1]:.3e} s")
    return effects[-1] - causes[-1]


def measure(data, supply):
    """The bench's figures as a dict, and a list of what could not be timed."""
    time = data["time"]
    address = [f"v(ra{bit})" for bit in range(4)]
    column = [f"v(ca{bit})" for bit in range(2)]
    far = [f"v(wlf{row})" for row in range(ROWS)]
    select = [f"v(csel{k})" for k in range(COLUMNS)]
    select_b = [f"v(cselb{k})" for k in range(COLUMNS)]
    predecode = [f"v(x1.p{group}_{k})" for group in range(2) for k in range(4)]
    for name in address + column + far + select + select_b + predecode + ["v(wlen_b)"]:
        if name not in data:
            raise waves.MeasurementError(f"{WAVE_FILE}: no vector {name}")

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
    for cycle, (fall, rise) in enumerate(windows):
        row = bits_at(data, address, fall, supply)
        ca = bits_at(data, column, fall, supply)
        span = rise - fall

        # exactly the addressed wordline high late in the window, none just before it
        late = rise - 0.1 * span
        early = fall - 0.1 * span
        high = [r for r in range(ROWS) if timing.value_at(time, data[far[r]], late) > supply / 2]
        early_high = [r for r in range(ROWS) if timing.value_at(time, data[far[r]], early) > supply / 2]
        if high != [row] or early_high:
            onehot_errors += 1
            print(f"decoder: cycle {cycle} RA {row}: high {high} in the window, {early_high} before it", flush=True)

        # column selects settled when the enable falls
        on = [k for k in range(COLUMNS) if timing.value_at(time, data[select[k]], fall) > supply / 2]
        on_b = [k for k in range(COLUMNS) if timing.value_at(time, data[select_b[k]], fall) < supply / 2]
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

        # address to predecode and column select, within the idle time before the enable
        predecode_times.append(settle_time(data, address, predecode, supply, previous_rise, fall))
        select_times.append(settle_time(data, column, select + select_b, supply, previous_rise, fall))
        previous_rise = rise

        # the addressed row may be high from its enable until the next address change
        later = address_edges[address_edges > rise]
        until = later[0] if later.size else time[-1]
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
    }

    # a worst edge is only known when every cycle's edges were found
    if not problems:
        figures["wl_delay_ns"] = 1e9 * max(delays)
        figures["wl_rise_ps"] = 1e12 * max(rises)
        figures["wl_off_ns"] = 1e9 * max(offs)
    return figures, problems


def main():
    folder = waves.run_dir()
    supply = waves.vdd()
    print(f"decoder: reading {folder / WAVE_FILE}", flush=True)
    figures, problems = measure(waves.read_wrdata(folder / WAVE_FILE), supply)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")

    # print the counts first, then fail on a wordline that never switched
    if problems:
        raise waves.MeasurementError("; ".join(problems))
    return 0


if __name__ == "__main__":
    sys.exit(main())
