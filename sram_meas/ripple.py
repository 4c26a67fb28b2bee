"""Ripple bench: access with and without supply ripple."""
from . import pattern
from .macro import (NS, check_start, cells_disturbed, explain, judge_reads, read_nodes, read_schedule,
                    read_waves, report, start_margin, summary, worst_access)
from .waves import run_dir, vdd


def growth(reads):
    """Worst access with ripple, without, and the growth in percent."""
    rippled = worst_access([read for read in reads if read.cycle.ripple])
    quiet = worst_access([read for read in reads if not read.cycle.ripple])
    return rippled, quiet, (rippled / quiet - 1) * 100


def check_reference(reads):
    """Fail unless every read without ripple came right, since they set the reference access."""
    wrong = sum(not read.correct for read in reads if not read.cycle.ripple)
    if wrong:
        raise SystemExit(f"{wrong} bits read without ripple are wrong, so access_quiet_ns is no reference")


def main():
    folder = run_dir()
    supply = vdd()
    cycles = read_schedule(pattern.CASES / "ripple_schedule.csv", extra=["ripple"])
    waves = read_waves(folder / "ripple.dat")
    nodes = pattern.storage_nodes()
    start = read_nodes(folder / "start.txt", nodes)
    end = read_nodes(folder / "end.txt", nodes)

    # judge the reads
    margin = start_margin(start, supply)
    reads = judge_reads(waves, cycles, supply)
    rippled, quiet, percent = growth(reads)

    # count the rippled and the quiet reads apart
    report("start_margin_v", margin)
    figures = summary(reads)
    figures["bits_correct"] = sum(read.correct for read in reads if read.cycle.ripple)
    figures["bits_correct_quiet"] = sum(read.correct for read in reads if not read.cycle.ripple)
    for name, value in figures.items():
        report(name, value)
    report("access_ripple_ns", rippled / NS)
    report("access_quiet_ns", quiet / NS)
    report("access_growth_pct", percent)
    report("cells_disturbed", cells_disturbed(end, start, cycles, supply))
    explain(reads)
    check_start(margin)
    check_reference(reads)


if __name__ == "__main__":
    main()
