"""Wake bench: writes and reads straight after a standby of any length."""
from . import current, pattern
from .macro import (MACRO_VECTORS, NS, bias_error, cells_disturbed, check_start, explain, judge_reads,
                    read_nodes, read_schedule, read_waves, report, start_margin, summary, worst_access)
from .timing import value_at
from .waves import MeasurementError, read_wrdata, run_dir, vdd

SCHEDULE = pattern.CASES / "wake_schedule.csv"
# CLKEN must start below this share of the supply, or the run did not start from a standby.
CLKEN_OFF = 0.1


def check_standby(waves, supply):
    """Raise unless the run starts with CLKEN low, as a standby with RST_N high leaves it."""
    level = float(waves["v(xdut.clken)"][0])
    if level > CLKEN_OFF * supply:
        raise MeasurementError(f"CLKEN starts at {level:.3f} V, so the run does not start from a standby")


def standby_bias(wordlines):
    """VBN at the start against the bias's settled level, in percent below it."""
    for name in ("v(xdut.vbn)", "v(vbn_ref)"):
        if name not in wordlines:
            raise MeasurementError(f"no vector {name}")
    settled = float(wordlines["v(vbn_ref)"][0])
    if not settled > 0:
        raise MeasurementError(f"the bias's settled level is {settled:.3g} V")
    return 100 * (1 - float(wordlines["v(xdut.vbn)"][0]) / settled)


def read_current(waves, cycles):
    """Mean supply current from the first read's clock to the last read's end.

    A last read that ends up to 1 ps past the data, the rounding of the last time point,
    ends on it.
    """
    time = waves["time"]
    reads = [cycle for cycle in cycles if cycle.op == "read"]
    stop = reads[-1].end
    if time[-1] < stop <= time[-1] + 1e-12:
        stop = time[-1]
    idd = current.mean(time, waves["idd"], reads[0].clk_rise, stop)
    if idd <= 0:
        raise MeasurementError(f"the mean read current {idd:.3g} A is not positive: check the sign of idd")
    return idd


def first_access(reads):
    """Worst access of the first read after the writes."""
    first = min(read.cycle.index for read in reads)
    return worst_access([read for read in reads if read.cycle.index == first])


def main():
    folder = run_dir()
    supply = vdd()
    cycles = read_schedule(SCHEDULE)
    waves = read_waves(folder / "wake.dat", MACRO_VECTORS)
    wordlines = read_wrdata(folder / "wake_wl.dat")
    nodes = pattern.storage_nodes()
    start = read_nodes(folder / "start.txt", nodes)
    end = read_nodes(folder / "end.txt", nodes)

    # check the start, then judge the reads and the cells
    margin = start_margin(start, supply)
    check_standby(waves, supply)
    reads = judge_reads(waves, cycles, supply)
    report("start_margin_v", margin)
    report("vbn_standby_pct", standby_bias(wordlines))
    for name, value in summary(reads).items():
        report(name, value)
    report("access_ns", worst_access(reads) / NS)
    report("access_first_ns", first_access(reads) / NS)
    report("idd_read_ma", read_current(waves, cycles) * 1e3)
    report("vbn_error_pct", bias_error(wordlines, cycles, supply))
    report("cells_disturbed", cells_disturbed(end, start, cycles, supply))
    report("clken_start_v", value_at(waves["time"], waves["v(xdut.clken)"], 0.0))
    explain(reads)
    check_start(margin)


if __name__ == "__main__":
    main()
