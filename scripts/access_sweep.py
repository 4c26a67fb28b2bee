"""Access time against supply and temperature, from a macro sweep's run folders."""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "records" / "access_sweep.md"
PLOT = ROOT / "doc" / "access_sweep.png"
FOLDER = re.compile(r"^(?P<corner>[a-z]{2}_\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
FIGURES = ("access_ns", "bits_correct", "idd_read_ma")


def figures(log):
    """The name = number lines of one run's post log."""
    if not log.is_file():
        raise SystemExit(f"{log}: no such file; the run has not finished or did not run")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def collect(runs):
    """One row a run folder: corner, temperature, supply and the figures."""
    rows = []
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        row = {"corner": match["corner"], "temp": float(match["temp"]), "vdd": float(match["vdd"])}
        row.update(figures(folder / "post.log"))
        rows.append(row)
    if not rows:
        raise SystemExit(f"{runs}: no sweep folders")
    return rows


def main():
    # read the sweep
    runs = Path(sys.argv[1])
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    rows = collect(runs / "spec" / "macro")
    print(f"read {len(rows)} runs from {runs}")

    # write the table
    lines = ["# Access against supply and temperature",
             "",
             f"Written by `scripts/access_sweep.py` from `make access-sweep` on commit {commit}: the `macro`",
             "bench at tt transistors and typical passives, the slice extracted, the routed sequencer in",
             "d_cosim. Access is the worst read of the bench, clock 50% to Q 50%.",
             "",
             "| Supply (V) | Temperature (C) | Access (ns) | Bits correct | Read current (mA) |",
             "|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: (r["vdd"], r["temp"])):
        lines.append(f"| {row['vdd']:.2f} | {row['temp']:.0f} | {row['access_ns']:.3f} | {row['bits_correct']:.0f} "
                     f"| {row['idd_read_ma']:.4f} |")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")

    # draw access against supply, one line a temperature
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for temp in sorted({row["temp"] for row in rows}):
        points = sorted((row["vdd"], row["access_ns"]) for row in rows if row["temp"] == temp)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{temp:.0f} C")
    axes.axhline(3.5, color="gray", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("supply at the source (V)")
    axes.set_ylabel("access (ns)")
    axes.set_title(f"Read access, tt, extracted slice ({commit})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
