"""Macro bench: reads judged on Q, access and read current."""
import math
import sys
from dataclasses import dataclass
from typing import Optional

import numpy as np

from . import current, pattern
from .timing import crossings, first_crossing, last_crossing, value_at
from .waves import MeasurementError, read_wrdata, run_dir, vdd

NS = 1e-9
# Q is judged 50 ps before the cycle ends, clear of the next edge.
JUDGE_BEFORE = 0.05 * NS
# The measured clock edge may sit this far from the schedule's.
CLOCK_TOLERANCE = 0.5 * NS
START_MARGIN_MIN = 0.3
SCHEDULE_COLUMNS = ["cycle", "clk_rise_ns", "end_ns", "op", "row", "ca", "word", "pass"]
OPS = {"reset", "write", "read", "abort_read", "abort_write"}
VECTORS = ["time", "v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "idd"]
# The macro bench adds the bias enable and the supply node behind the package.
MACRO_VECTORS = VECTORS + ["v(xdut.clken)", "v(vdd)"]
ACCESSES = {"read", "write", "abort_read", "abort_write"}


@dataclass
class Cycle:
    index: int
    start: float
    clk_rise: float
    end: float
    op: str
    row: int
    ca: int
    word: int
    pass_number: int
    ripple: int


@dataclass
class BitRead:
    cycle: Cycle
    bit: int
    expected: int
    got: int
    checked: bool
    changed: bool
    access: Optional[float]

    @property
    def correct(self):
        return self.got == self.expected and (self.changed or not self.checked)


def read_schedule(path, extra=()):
    """Cycles of a schedule CSV, each starting where the one before ends."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    columns = SCHEDULE_COLUMNS + list(extra)
    if not lines or lines[0].split(",") != columns:
        raise MeasurementError(f"{path}: the header is not {','.join(columns)}")

    cycles = []
    for number, line in enumerate(lines[1:], start=1):
        words = line.split(",")
        if len(words) != len(columns):
            raise MeasurementError(f"{path}: data row {number} has {len(words)} fields, not {len(columns)}")
        fields = dict(zip(columns, words))
        try:
            cycle = Cycle(index=int(fields["cycle"]), start=cycles[-1].end if cycles else 0.0,
                          clk_rise=float(fields["clk_rise_ns"]) * NS, end=float(fields["end_ns"]) * NS,
                          op=fields["op"], row=int(fields["row"]), ca=int(fields["ca"]),
                          word=int(fields["word"]), pass_number=int(fields["pass"]),
                          ripple=int(fields.get("ripple", 0)))
        except ValueError:
            raise MeasurementError(f"{path}: data row {number} is garbled: {line}") from None

        # check the row against the address map and the cycle before
        sane = (cycle.index == len(cycles) and cycle.op in OPS and 0 <= cycle.row < pattern.ROWS
                and 0 <= cycle.ca < 4 and 0 <= cycle.word < 1 << pattern.BITS
                and cycle.pass_number in (0, 1, 2) and cycle.ripple in (0, 1)
                and cycle.start < cycle.clk_rise < cycle.end)
        if not sane:
            raise MeasurementError(f"{path}: data row {number} is out of range or out of order: {line}")
        cycles.append(cycle)

    if not any(cycle.op == "read" for cycle in cycles):
        raise MeasurementError(f"{path}: no read cycle")
    return cycles


def read_nodes(path, nodes):
    """Values of a file of 'NODE VALUE' lines holding every node once."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    wanted = {node.lower() for node in nodes}
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: not 'NODE VALUE': {line[:80]}")
        node = words[0].lower()
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line[:80]}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: not finite: {line[:80]}")
        if node not in wanted:
            raise MeasurementError(f"{path}:{number}: unknown node {words[0]}")
        if node in values:
            raise MeasurementError(f"{path}:{number}: node {words[0]} repeats")
        values[node] = value
    missing = wanted - values.keys()
    if missing:
        raise MeasurementError(f"{path}: {len(missing)} nodes missing, e.g. {sorted(missing)[0]}")
    return values


def read_waves(path, vectors=VECTORS):
    """Vectors of a macro, ripple or reset run."""
    waves = read_wrdata(path)
    missing = [name for name in vectors if name not in waves]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    return waves


def start_margin(start, supply):
    """Smallest distance of a storage node from half the supply at t = 0."""
    return min(abs(value - supply / 2) for value in start.values())


def judge_reads(waves, cycles, supply):
    """Every read bit judged on Q at its cycle's end, with its access.

    The first read of a run is not checked for a change because the latch starts
    from a random state. A bit that never crosses toward its right value in its
    cycle takes the full cycle as its access; only a first-read bit that already
    held its right value is left untimed (access None).
    """
    time = waves["time"]
    half = supply / 2
    results = []
    before = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        # find the clock edge and check it against the schedule
        edge = first_crossing(time, waves["v(clk)"], half, True, cycle.start, cycle.end)
        if abs(edge - cycle.clk_rise) > CLOCK_TOLERANCE:
            raise MeasurementError(f"cycle {cycle.index}: CLK rises at {edge / NS:.3f} ns, "
                                   f"the schedule has {cycle.clk_rise / NS:.3f} ns")

        # judge each bit at the cycle's end
        got = []
        for bit in range(pattern.BITS):
            q = waves[f"v(q{bit})"]
            expected = cycle.word >> bit & 1
            value = int(value_at(time, q, cycle.end - JUDGE_BEFORE) > half)
            prior = before[bit] if before else int(value_at(time, q, cycle.start) > half)

            # time the last crossing toward the right value
            try:
                access = last_crossing(time, q, half, bool(expected), edge, cycle.end) - edge
            except MeasurementError:
                untimed = before is None and prior == expected == value
                access = None if untimed else cycle.end - cycle.start

            results.append(BitRead(cycle, bit, expected, value, before is not None, value != prior, access))
            got.append(value)
        before = got
    return results


def worst_access(reads, rising=None):
    """Worst access of the timed reads, of one Q edge if rising is given."""
    accesses = [read.access for read in reads if read.access is not None
                and (rising is None or read.expected == int(rising))]
    if not accesses:
        raise MeasurementError("no read bit was timed")
    return max(accesses)


def summary(reads):
    """Figures shared by the macro and ripple benches."""
    checked = [read for read in reads if read.checked]
    return {
        "bits_correct": sum(read.correct for read in reads),
        "bits_timed": sum(read.access is not None for read in reads),
        "reads_change_checked": len({read.cycle.index for read in checked}),
        "reads_unchanged": sum(not read.changed for read in checked),
    }


def cells_disturbed(end, start, cycles, supply, skipped=frozenset()):
    """Storage nodes of cells that end on another side than their last write or their start.

    Cells in skipped, (row, column) pairs whose end state is not defined, are left out.
    """
    written = {}
    for cycle in cycles:
        if cycle.op == "write":
            for bit in range(pattern.BITS):
                written[(cycle.row, pattern.column(bit, cycle.ca))] = cycle.word >> bit & 1

    count = 0
    for row, col, q, qb in pattern.cell_pairs():
        if (row, col) in skipped:
            continue
        q, qb = q.lower(), qb.lower()
        bit = written.get((row, col), int(start[q] > supply / 2))
        count += int(end[q] > supply / 2) != bit
        count += int(end[qb] > supply / 2) != 1 - bit
    return count


def clock_to_wordline(waves, wordlines, cycles, supply):
    """Worst delay from the clock's 50% rise to the read row's wordline 50% rise."""
    time = waves["time"]
    half = supply / 2
    worst = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        edge = first_crossing(time, waves["v(clk)"], half, True, cycle.start, cycle.end)
        line = wordlines.get(f"v(xdut.wl{cycle.row})")
        if line is None:
            raise MeasurementError(f"no vector v(xdut.wl{cycle.row})")
        rise = first_crossing(wordlines["time"], line, half, True, edge, cycle.end)
        worst = rise - edge if worst is None else max(worst, rise - edge)
    if worst is None:
        raise MeasurementError("no read cycle to time the wordline in")
    return worst


def clock_path(waves, wordlines, cycles, supply):
    """Worst delays from the clock pin's 50% rise to CLK_I's rise and to WLEN_B's fall, over the reads.

    They split clk_to_wl_ns into the input buffer, the clock gate with the WLEN_B driver,
    and the decoder with the wordline.
    """
    time = waves["time"]
    half = supply / 2
    for name in ("v(xdut.clk_i)", "v(xdut.wlen_b)"):
        if name not in wordlines:
            raise MeasurementError(f"no vector {name}")
    buffer = enable = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        edge = first_crossing(time, waves["v(clk)"], half, True, cycle.start, cycle.end)
        inside = first_crossing(wordlines["time"], wordlines["v(xdut.clk_i)"], half, True, edge, cycle.end) - edge
        fall = first_crossing(wordlines["time"], wordlines["v(xdut.wlen_b)"], half, False, edge, cycle.end) - edge
        buffer = inside if buffer is None else max(buffer, inside)
        enable = fall if enable is None else max(enable, fall)
    if buffer is None:
        raise MeasurementError("no read cycle to time the clock path in")
    return buffer, enable


def read_wordline(wordlines, cycle, supply, time_from):
    """50% rise of a read cycle's wordline after time_from."""
    line = wordlines.get(f"v(xdut.wl{cycle.row})")
    if line is None:
        raise MeasurementError(f"no vector v(xdut.wl{cycle.row})")
    return first_crossing(wordlines["time"], line, supply / 2, True, time_from, cycle.end)


def clken_to_wordline(waves, wordlines, cycles, supply):
    """Smallest delay from CLKEN's 50% rise to the read row's wordline 50% rise."""
    time = waves["time"]
    smallest = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        enable = first_crossing(time, waves["v(xdut.clken)"], supply / 2, True, cycle.start, cycle.end)
        lead = read_wordline(wordlines, cycle, supply, enable) - enable
        smallest = lead if smallest is None else min(smallest, lead)
    if smallest is None:
        raise MeasurementError("no read cycle to time CLKEN in")
    return smallest


def values_between(time, values, start, stop):
    """Samples of a vector in [start, stop] and its interpolated values at both ends.

    An end up to 1 ps outside the data, the rounding of the last time point, is moved onto it.
    """
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasurementError(f"[{start:.4e}, {stop:.4e}] s is outside the data")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    return np.concatenate([np.interp([start, stop], time, values), values[inside]])


def wordline_glitch(wordlines, cycles):
    """Largest excursion from 0 V of a wordline that its access cycle does not select, in V."""
    time = wordlines["time"]
    worst = None
    for cycle in (cycle for cycle in cycles if cycle.op in ACCESSES):
        for row in range(pattern.ROWS):
            line = wordlines.get(f"v(xdut.wl{row})")
            if line is None:
                raise MeasurementError(f"no vector v(xdut.wl{row})")
            if row != cycle.row:
                peak = float(np.max(np.abs(values_between(time, line, cycle.start, cycle.end))))
                worst = peak if worst is None else max(worst, peak)
    if worst is None:
        raise MeasurementError("no access cycle to watch the wordlines in")
    return worst


def enable_race(wordlines, cycles, supply):
    """Smallest time from the predecoded lines settling to WLEN_B falling, over the accesses.

    In each access whose row differs from the access before, the predecoded lines
    settle at their last 50% edge between the clock's fall before the access (the
    sequencer's latches pass the new row while the clock is low) and WLEN_B's fall or,
    when WLEN_B falls first, the first 2 ns after it. A negative time means that WLEN_B
    fell before the predecode settled, the case that the decoder bench sweeps.
    """
    time = wordlines["time"]
    lines = [f"v(xdut.xrowdec.p{group}_{k})" for group in range(2) for k in range(4)]
    for name in lines + ["v(xdut.wlen_b)"]:
        if name not in wordlines:
            raise MeasurementError(f"no vector {name}")
    half = supply / 2
    smallest = None
    before = None
    for cycle in (cycle for cycle in cycles if cycle.op in ACCESSES):
        changed = before is not None and cycle.row != before
        before = cycle.row
        if not changed:
            continue

        # WLEN_B's fall, then the predecoded lines' last edge since the clock's fall before
        fall = first_crossing(time, wordlines["v(xdut.wlen_b)"], half, False, cycle.start, cycle.end)
        low_phase = cycle.start - (cycle.end - cycle.start) / 2
        edges = []
        for name in lines:
            times, _ = crossings(time, wordlines[name], half)
            edges += [when for when in times if low_phase <= when <= fall + 2 * NS]
        if not edges:
            raise MeasurementError(f"cycle {cycle.index}: the row changes but no predecoded line moves")
        race = fall - max(edges)
        smallest = race if smallest is None else min(smallest, race)
    if smallest is None:
        raise MeasurementError("no access that changes the row")
    return smallest


def precharge_lead(wordlines, cycles, supply):
    """Smallest time from PRE_N above the supply less 0.3 V to the access's wordline at 10%.

    Precharge must have let go of the bitlines before the selected row starts to rise
    in every access (review finding W1). A negative time means that the wordline rose
    into a precharge still on.
    """
    time = wordlines["time"]
    if "v(xdut.pre_n)" not in wordlines:
        raise MeasurementError("no vector v(xdut.pre_n)")
    smallest = None
    for cycle in (cycle for cycle in cycles if cycle.op in ACCESSES):
        line = wordlines.get(f"v(xdut.wl{cycle.row})")
        if line is None:
            raise MeasurementError(f"no vector v(xdut.wl{cycle.row})")
        start = first_crossing(time, line, 0.1 * supply, True, cycle.start, cycle.end)
        off = first_crossing(time, wordlines["v(xdut.pre_n)"], supply - 0.3, True, cycle.start, cycle.end)
        lead = start - off
        smallest = lead if smallest is None else min(smallest, lead)
    if smallest is None:
        raise MeasurementError("no access cycle to time precharge in")
    return smallest


def bias_error(wordlines, cycles, supply):
    """Largest deviation of VBN at each read's wordline 50% from the bias's settled level, in percent.

    The settled level is v(vbn_ref), a copy of the bias that the bench keeps enabled and
    that drives no tail, taken at the same time. Both signs count.
    """
    time = wordlines["time"]
    for name in ("v(xdut.vbn)", "v(vbn_ref)"):
        if name not in wordlines:
            raise MeasurementError(f"no vector {name}")
    vbn = wordlines["v(xdut.vbn)"]
    worst = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        rise = read_wordline(wordlines, cycle, supply, cycle.start)
        settled = value_at(time, wordlines["v(vbn_ref)"], rise)
        if not settled > 0:
            raise MeasurementError(f"cycle {cycle.index}: the bias's settled level is {settled:.3g} V")
        error = abs(100 * (value_at(time, vbn, rise) / settled - 1))
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasurementError("no read cycle to watch VBN in")
    return worst


# the write data at the slices' write drivers
DATA_VECTORS = [f"v(xdut.din{bit})" for bit in range(pattern.BITS)]


def write_data_lead(wordlines, cycles, supply):
    """Smallest time from the write data's last edge to WEN's rise, over the writes that change the data.

    DIN leaves the sequencer's flip-flops on the clock's rise and WEN follows the far-end
    replica, so the two race. A write driver that turns on before DIN has settled first
    pulls the bitline of the last write's data, and neither bitline is precharged again
    before the cell is written. A negative time means that DIN moved after WEN rose.
    """
    time = wordlines["time"]
    half = supply / 2
    for name in ["v(xdut.wen)"] + DATA_VECTORS:
        if name not in wordlines:
            raise MeasurementError(f"no vector {name}")
    smallest = None
    for cycle in (cycle for cycle in cycles if cycle.op == "write"):
        rise = first_crossing(time, wordlines["v(xdut.wen)"], half, True, cycle.clk_rise - CLOCK_TOLERANCE,
                              cycle.end)
        edges = []
        for name in DATA_VECTORS:
            times, _ = crossings(time, wordlines[name], half)
            edges += [when for when in times if cycle.clk_rise - CLOCK_TOLERANCE <= when <= cycle.end]
        if not edges:
            continue
        lead = rise - max(edges)
        smallest = lead if smallest is None else min(smallest, lead)
    if smallest is None:
        raise MeasurementError("no write that changes the write data")
    return smallest


def read_droop(waves, cycles, supply):
    """Droop of the macro's VDD node during the reads, in V.

    It is the supply's set value less the lowest v(VDD), the node behind the package's
    1 ohm and 1 nH, over every read cycle from one clock rise to the next. It holds
    the 1 ohm drop of the mean current as well as the dips of each access, since the
    pin sees both.
    """
    time = waves["time"]
    lowest = None
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        low = float(np.min(values_between(time, waves["v(vdd)"], cycle.start, cycle.end)))
        lowest = low if lowest is None else min(lowest, low)
    if lowest is None:
        raise MeasurementError("no read cycle to watch v(vdd) in")
    return supply - lowest


def report(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def explain(reads):
    """List every wrong read bit on stderr."""
    for read in reads:
        if not read.correct:
            why = "wrong value" if read.got != read.expected else "Q unchanged"
            print(f"cycle {read.cycle.index} row {read.cycle.row} ca {read.cycle.ca} bit {read.bit}: "
                  f"expected {read.expected}, Q {read.got}, {why}", file=sys.stderr)


def check_start(margin):
    if margin < START_MARGIN_MIN:
        raise SystemExit(f"start_margin_v {margin:.3f} V is under {START_MARGIN_MIN} V: "
                         "a storage node started near VDD/2, so the operating point failed")


def main():
    folder = run_dir()
    supply = vdd()
    cycles = read_schedule(pattern.CASES / "macro_schedule.csv")
    waves = read_waves(folder / "macro.dat", MACRO_VECTORS)
    nodes = pattern.storage_nodes()
    start = read_nodes(folder / "start.txt", nodes)
    end = read_nodes(folder / "end.txt", nodes)

    # judge the reads
    margin = start_margin(start, supply)
    reads = judge_reads(waves, cycles, supply)
    figures = summary(reads)

    # read current over pass 1
    first = [cycle for cycle in cycles if cycle.op == "read" and cycle.pass_number == 1]
    idd = current.mean(waves["time"], waves["idd"], first[0].clk_rise, first[-1].end)
    if idd <= 0:
        raise MeasurementError(f"the mean read current {idd:.3g} A is not positive: check the sign of idd")

    report("start_margin_v", margin)
    for name, value in figures.items():
        report(name, value)
    report("access_ns", worst_access(reads) / NS)
    report("access_rise_ns", worst_access(reads, True) / NS)
    report("access_fall_ns", worst_access(reads, False) / NS)
    report("idd_read_ma", idd * 1e3)
    report("cells_disturbed", cells_disturbed(end, start, cycles, supply))
    wordlines = read_wrdata(folder / "macro_wl.dat")
    buffer, enable = clock_path(waves, wordlines, cycles, supply)
    report("clk_to_clk_i_ns", buffer / NS)
    report("clk_to_wlen_b_ns", enable / NS)
    report("clk_to_wl_ns", clock_to_wordline(waves, wordlines, cycles, supply) / NS)
    report("clken_to_wl_ns", clken_to_wordline(waves, wordlines, cycles, supply) / NS)
    report("wl_glitch_mv", wordline_glitch(wordlines, cycles) * 1e3)
    report("read_droop_mv", read_droop(waves, cycles, supply) * 1e3)
    report("wlen_race_ns", enable_race(wordlines, cycles, supply) / NS)
    report("pre_off_lead_ns", precharge_lead(wordlines, cycles, supply) / NS)
    report("vbn_error_pct", bias_error(wordlines, cycles, supply))
    report("din_to_wen_ns", write_data_lead(wordlines, cycles, supply) / NS)
    explain(reads)
    check_start(margin)


if __name__ == "__main__":
    main()
