"""Run times of the benches in a sign-off run's folders."""
import argparse
import sys
from pathlib import Path

from .waves import MeasurementError


def run_seconds(folder):
    """Seconds from a run's deck being written to its simulator log's last write."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise MeasurementError(f"{folder}: no run.sp and run.log pair")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise MeasurementError(f"{folder}: run.log is older than run.sp")
    return seconds


def bench_times(roots):
    """{bench: [seconds of each run]} over every run folder under the roots' spec/BENCH/."""
    times = {}
    for root in roots:
        for deck in sorted(Path(root).glob("**/spec/*/*/run.sp")):
            folder = deck.parent
            times.setdefault(folder.parent.name, []).append(run_seconds(folder))
    if not times:
        raise MeasurementError(f"no run folders under {', '.join(map(str, roots))}")
    return times


def table(times):
    """Markdown rows: bench, runs, minutes in all, longest run in minutes; largest first."""
    lines = ["| Bench | Runs | Minutes, all runs | Longest run, minutes |", "|---|---|---|---|"]
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    total = sum(sum(seconds) for seconds in times.values())
    lines.append(f"| all | {sum(len(seconds) for seconds in times.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="sign-off build folders, such as build/signoff/sram64x4")
    args = parser.parse_args(argv)
    print(f"reading run folders under {' '.join(args.roots)}", file=sys.stderr)
    print(table(bench_times(args.roots)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
