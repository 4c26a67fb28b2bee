"""Reset bench: a reset late in an access must leave every other cell alone."""
from . import macro, pattern
from .macro import (check_start, explain, judge_reads, read_nodes, read_schedule, read_waves, report,
                    start_margin)
from .waves import MeasurementError, run_dir, vdd


def aborted_cells(cycles):
    """Cells that an aborted write may or may not have reached."""
    cells = set()
    for cycle in cycles:
        if cycle.op == "abort_write":
            cells |= {(cycle.row, pattern.column(bit, cycle.ca)) for bit in range(pattern.BITS)}
    return cells


def cells_disturbed(end, start, cycles, supply):
    """Storage nodes of cells, outside an aborted write, that end away from their start."""
    if any(cycle.op == "write" for cycle in cycles):
        raise MeasurementError("the reset bench expects no completed write")
    return macro.cells_disturbed(end, start, cycles, supply, aborted_cells(cycles))


def main():
    folder = run_dir()
    supply = vdd()
    cycles = read_schedule(pattern.CASES / "reset_schedule.csv")
    waves = read_waves(folder / "reset.dat")
    nodes = pattern.storage_nodes()
    start = read_nodes(folder / "start.txt", nodes)
    end = read_nodes(folder / "end.txt", nodes)

    # judge the reads after reset and every cell
    margin = start_margin(start, supply)
    reads = judge_reads(waves, cycles, supply)
    report("start_margin_v", margin)
    report("reset_bits_correct", sum(read.correct for read in reads))
    report("reset_cells_disturbed", cells_disturbed(end, start, cycles, supply))
    explain(reads)
    check_start(margin)


if __name__ == "__main__":
    main()
