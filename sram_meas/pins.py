"""Pins bench: reads, writes and an address change with A, WE and D at their setup limit."""
from . import macro, pattern
from .macro import (check_start, explain, judge_reads, read_nodes, read_schedule, read_waves, report,
                    start_margin)
from .timing import crossings, first_crossing
from .waves import MeasurementError, run_dir, vdd

NS = 1e-9
SCHEDULE = pattern.CASES / "pins_schedule.csv"
SCHEDULE_EXTRA = ["setup_ns"]
PIN_VECTORS = [f"v({pin.lower()})" for pin in pattern.PINS_TIMED]
VECTORS = macro.VECTORS + PIN_VECTORS
# A pin's 50% point in the run may sit this far from the schedule's.
PIN_TOLERANCE = 0.02 * NS
# Two setups this close are the same.
SAME_SETUP = 1e-15
# levels that the pins set through the sequencer's latches, and WLEN_B that they must lead
LEVELS = ([f"v(xdut.xrowdec.p{group}_{k})" for group in range(2) for k in range(4)]
          + ["v(xdut.ca0)", "v(xdut.ca1)", "v(xdut.xctrl.rd)", "v(xdut.xctrl.wr)"])
WORDLINES = [f"v(xdut.wl{row})" for row in range(pattern.ROWS)]
WORDLINE_VECTORS = ["time"] + WORDLINES + ["v(xdut.wlen_b)"] + LEVELS
# Levels settle this long after WLEN_B's fall at the latest, or count as missing.
SETTLE_AFTER = 2 * NS


def read_setups(path, cycles):
    """Each cycle's setup_ns from the schedule, in s, after read_schedule has checked the rest."""
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    columns = lines[0].split(",")
    if columns[-1] != "setup_ns" or len(lines) != len(cycles) + 1:
        raise MeasurementError(f"{path}: no setup_ns column, or not one row a cycle")
    setups = []
    for number, (line, cycle) in enumerate(zip(lines[1:], cycles), start=1):
        try:
            setup = float(line.split(",")[-1]) * NS
        except ValueError:
            raise MeasurementError(f"{path}: data row {number} has no setup: {line}") from None
        if not 0 < setup <= cycle.clk_rise:
            raise MeasurementError(f"{path}: data row {number} has a setup out of range: {line}")
        setups.append(setup)
    return setups


def accesses(cycles):
    return [cycle for cycle in cycles if cycle.op in ("read", "write")]


def setup_limit(cycles, setups):
    """Smallest setup of A, WE and D before an access's CLK rise."""
    limits = [setups[cycle.index] for cycle in accesses(cycles)]
    if not limits:
        raise MeasurementError("no access in the schedule")
    return min(limits)


def check_pin_edges(waves, cycles, setups, supply):
    """Raise unless every edge of A, WE and D before an access sits at its scheduled setup.

    Returns the number of pin edges at the smallest setup, which must not be zero.
    """
    time = waves["time"]
    half = supply / 2
    limit = setup_limit(cycles, setups)
    at_limit = 0
    edge = None
    for cycle in cycles:
        rise = first_crossing(time, waves["v(clk)"], half, True, cycle.start, cycle.end)
        if abs(rise - cycle.clk_rise) > macro.CLOCK_TOLERANCE:
            raise MeasurementError(f"cycle {cycle.index}: CLK rises at {rise / NS:.3f} ns, "
                                   f"the schedule has {cycle.clk_rise / NS:.3f} ns")
        if edge is not None and cycle.op in ("read", "write"):
            for name in PIN_VECTORS:
                times, _ = crossings(time, waves[name], half)
                for when in times[(times > edge) & (times <= rise)]:
                    lead = rise - when
                    if abs(lead - setups[cycle.index]) > PIN_TOLERANCE:
                        raise MeasurementError(f"cycle {cycle.index}: {name} moves {lead / NS:.3f} ns before "
                                               f"the CLK rise, the schedule has {setups[cycle.index] / NS:.3f} ns")
                    at_limit += abs(setups[cycle.index] - limit) < SAME_SETUP
        edge = rise
    if not at_limit:
        raise MeasurementError("no pin of A, WE and D moves at the setup limit")
    return at_limit


def level_settling(wordlines, cycles, setups, supply):
    """(pin change, last edge of the latched levels, WLEN_B's fall) of each access whose
    pins moved at the setup limit.

    The levels are the predecoded rows, the column address and the read and write levels.
    An access in which none of them moves is left out.
    """
    time = wordlines["time"]
    half = supply / 2
    limit = setup_limit(cycles, setups)
    found = []
    for cycle in accesses(cycles):
        if abs(setups[cycle.index] - limit) >= SAME_SETUP:
            continue
        change = cycle.clk_rise - setups[cycle.index]
        fall = first_crossing(time, wordlines["v(xdut.wlen_b)"], half, False, cycle.start, cycle.end)
        edges = []
        for name in LEVELS:
            times, _ = crossings(time, wordlines[name], half)
            edges += [when for when in times if change <= when <= fall + SETTLE_AFTER]
        if edges:
            found.append((change, max(edges), fall))
    if not found:
        raise MeasurementError("no latched level moves in an access at the setup limit")
    return found


def settle_lead(settling):
    """Smallest time from the latched levels settling to WLEN_B's fall."""
    return min(fall - last for _, last, fall in settling)


def pin_to_level(settling):
    """Longest time from the pins' change to the latched levels settling."""
    return max(last - change for change, last, _ in settling)


def main():
    folder = run_dir()
    supply = vdd()
    cycles = read_schedule(SCHEDULE, SCHEDULE_EXTRA)
    setups = read_setups(SCHEDULE, cycles)
    waves = read_waves(folder / "pins.dat", VECTORS)
    wordlines = read_waves(folder / "pins_wl.dat", WORDLINE_VECTORS)
    nodes = pattern.storage_nodes()
    start = read_nodes(folder / "start.txt", nodes)
    end = read_nodes(folder / "end.txt", nodes)

    # check that the pins moved when the schedule says
    margin = start_margin(start, supply)
    check_pin_edges(waves, cycles, setups, supply)

    # judge the reads, the cells and the unselected wordlines
    reads = judge_reads(waves, cycles, supply)
    report("start_margin_v", margin)
    report("setup_ns", setup_limit(cycles, setups) / NS)
    report("bits_correct", sum(read.correct for read in reads))
    report("cells_disturbed", macro.cells_disturbed(end, start, cycles, supply))
    report("wl_glitch_mv", macro.wordline_glitch(wordlines, cycles) * 1e3)
    report("access_ns", macro.worst_access(reads) / NS)
    settling = level_settling(wordlines, cycles, setups, supply)
    report("pin_to_level_ns", pin_to_level(settling) / NS)
    report("settle_lead_ns", settle_lead(settling) / NS)
    explain(reads)
    check_start(margin)


if __name__ == "__main__":
    main()
