"""Records on the read path model: offset yield, ripple frequency sweep and the 64-address march."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_bench, pattern
from .waves import MeasurementError

ROOT = model_bench.ROOT
PARAMETERS = ROOT / "model" / "parameters"
RECORDS = ROOT / "doc" / "records"
WORK = ROOT / "build" / "records"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_125C"]
DRAWS = 10000
YIELD_SEED = 1
TIMINGS_NS = [0.0, 0.25, 0.5, 0.75, 1.0]
RIPPLE_MHZ = [10, 20, 50, 100, 200, 500, 1000]
ADDRESSES = 64
MARCH = [("up", ["w0"]), ("up", ["r0", "w1"]), ("up", ["r1", "w0"]),
         ("down", ["r0", "w1"]), ("down", ["r1", "w0"]), ("up", ["r0"])]
WORDS = {"0": 0, "1": (1 << pattern.BITS) - 1}
YIELD_SOURCES = ["model/sram_read_model.sv", "model/offset_yield_bench.sv"]
RIPPLE_SOURCES = ["model/sram_read_model.sv", "model/ripple_sweep_bench.sv"]


def say(text):
    print(text, flush=True)


def parameter_file(corner):
    path = PARAMETERS / f"{corner}.svh"
    if not path.is_file():
        raise MeasurementError(f"{path}: no parameters; run make model-parameters")
    return path


def parameter_source(path):
    """The commit that the model bench ran on, from the include's header."""
    match = re.search(r"at commit (\S+)", path.read_text())
    if not match:
        raise MeasurementError(f"{path}: the header names no commit")
    return match.group(1)


def commit():
    """This run's commit, marked when the worktree holds changes."""
    head = model_bench.commit_hash()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    return head + ("+changes" if status.returncode != 0 or status.stdout.strip() else "")


def simulate(name, top, sources, corner, options=(), folder=None):
    """Compile one bench with a corner's parameters and run it; its printed text."""
    folder = folder or WORK / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    include = parameter_file(corner)
    executable = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), "-I", str(include.parent),
               f"-DPARAMETERS=\"{include.name}\"", "-s", top, *options] + [str(ROOT / source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on {name}: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or re.search(r"\b(fatal|error)\b", ran.stdout + ran.stderr, re.IGNORECASE):
        raise MeasurementError(f"{name} failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return ran.stdout, folder


def read_table(path, columns):
    """A whitespace table with a header line, as a dict of arrays."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise MeasurementError(f"{path}: the header is not {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(columns):
        raise MeasurementError(f"{path}: rows do not match the header")
    return {name: data[:, k] for k, name in enumerate(columns)}


YIELD_COLUMNS = ["draw", "timing_ns", "value", "error", "wl_to_q_ns", "offset1_mv", "offset2_mv",
                 "offset3_mv", "latch_offset_mv"]


def yield_summary(reads, timings=TIMINGS_NS):
    """Reads, errors and WL-to-Q figures at each SAE timing."""
    rows = []
    for timing in timings:
        chosen = np.isclose(reads["timing_ns"], timing)
        if not np.any(chosen):
            raise MeasurementError(f"no read with SAE {timing} ns after the wordline")
        errors = int(np.sum(reads["error"][chosen] != 0))
        delays = reads["wl_to_q_ns"][chosen]
        flipped = delays[delays > 0]
        rows.append({"timing_ns": timing, "reads": int(np.sum(chosen)), "errors": errors,
                     "unflipped": int(np.sum(delays <= 0)),
                     "wl_to_q_mean_ns": float(np.mean(flipped)) if flipped.size else float("nan"),
                     "wl_to_q_max_ns": float(np.max(flipped)) if flipped.size else float("nan")})
    return rows


def offset_yield():
    run = commit()
    rows, plots = [], {}
    for corner in CORNERS:
        include = parameter_file(corner)
        say(f"offset-yield: {DRAWS} draws at {corner}")
        _, folder = simulate("offset_yield", "offset_yield_bench", YIELD_SOURCES, corner,
                             [f"-Poffset_yield_bench.DRAWS={DRAWS}", f"-Poffset_yield_bench.SEED={YIELD_SEED}"])
        reads = read_table(folder / "offset_yield_reads.txt", YIELD_COLUMNS)
        if int(reads["draw"].max()) + 1 != DRAWS:
            raise MeasurementError(f"{corner}: {int(reads['draw'].max()) + 1} draws, not {DRAWS}")
        for row in yield_summary(reads):
            rows.append({"corner": corner, **row, "parameters_commit": parameter_source(include)})
        plots[corner] = reads

    # write the table
    RECORDS.mkdir(parents=True, exist_ok=True)
    header = ["corner", "timing_ns", "reads", "errors", "unflipped", "wl_to_q_mean_ns", "wl_to_q_max_ns",
              "parameters_commit"]
    lines = [f"# offset yield on the read path model, make offset-yield at commit {run}, "
             f"{DRAWS} draws a corner, seed {YIELD_SEED}, generated by python3 -m sram_meas.records offset-yield",
             ",".join(header)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.4f}" if isinstance(row[name], float) else str(row[name])
                              for name in header))
    (RECORDS / "offset_yield.csv").write_text("\n".join(lines) + "\n")
    markdown = ["# Offset yield on the model", "",
                f"Run: `make offset-yield` at commit {run}, {DRAWS} offset draws a corner from the sigmas "
                f"that the model bench measured (seed {YIELD_SEED}), each read as a 1 and a 0 at five SAE "
                "timings, so 2 reads a timing a draw. Figures come from the model. Each read moves the "
                "enables as the macro does from its clock edges: CLKEN rises on the clock edge and falls "
                "after SAE rises, so VBN, "
                "charged once as through a reset and held between reads, is refreshed by every read. A "
                "read is an error when Q is wrong where SAE falls.", "",
                "| Corner | SAE after WL (ns) | Reads | Errors | Never flipped | WL to Q mean (ns) | "
                "WL to Q max (ns) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        markdown.append(f"| {row['corner']} | {row['timing_ns']:.2f} | {row['reads']} | {row['errors']} | "
                        f"{row['unflipped']} | {row['wl_to_q_mean_ns']:.3f} | {row['wl_to_q_max_ns']:.3f} |")
    (RECORDS / "offset_yield.md").write_text("\n".join(markdown) + "\n")
    plot_yield(plots, run)
    say(f"offset-yield: wrote {RECORDS / 'offset_yield.csv'}, .md and .png")
    return rows


def plot_yield(plots, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(plots), figsize=(10, 4), sharey=True)
    for axis, (corner, reads) in zip(np.atleast_1d(axes), plots.items()):
        for timing in TIMINGS_NS:
            chosen = np.isclose(reads["timing_ns"], timing) & (reads["wl_to_q_ns"] > 0)
            axis.hist(reads["wl_to_q_ns"][chosen], bins=60, histtype="step", label=f"SAE +{timing:.2f} ns")
        axis.set_title(corner)
        axis.set_xlabel("WL to Q (ns), model")
        axis.set_yscale("log")
    np.atleast_1d(axes)[0].set_ylabel("reads")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.suptitle(f"Offset yield on the model, {DRAWS} draws a corner, commit {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(RECORDS / "offset_yield.png", dpi=90)
    plt.close(figure)


def ripple_sweep():
    run = commit()
    rows = []
    for corner in CORNERS:
        include = parameter_file(corner)
        for frequency in RIPPLE_MHZ:
            say(f"ripple-sweep: {frequency} MHz at {corner}")
            text, _ = simulate(f"ripple_{frequency}", "ripple_sweep_bench", RIPPLE_SOURCES, corner,
                               [f"-Pripple_sweep_bench.FREQUENCY_MHZ={frequency}.0"])
            figures = model_bench.read_figures(text)
            needed = ["errors_with_ripple", "errors_without_ripple", "access_with_ripple_ns",
                      "access_without_ripple_ns", "access_growth_pct", "reads_with_ripple"]
            missing = [name for name in needed if name not in figures]
            if missing:
                raise MeasurementError(f"the ripple bench printed no {', '.join(missing)}")
            rows.append({"corner": corner, "frequency_mhz": frequency, **{name: figures[name] for name in needed},
                         "parameters_commit": parameter_source(include)})

    RECORDS.mkdir(parents=True, exist_ok=True)
    header = ["corner", "frequency_mhz", "reads_with_ripple", "errors_with_ripple", "errors_without_ripple",
              "access_with_ripple_ns", "access_without_ripple_ns", "access_growth_pct", "parameters_commit"]
    lines = [f"# ripple sweep on the read path model, make ripple-sweep at commit {run}, 100 mV p-p square, "
             "16 phases, generated by python3 -m sram_meas.records ripple-sweep", ",".join(header)]
    for row in rows:
        lines.append(",".join(f"{row[name]:g}" if isinstance(row[name], float) else str(row[name])
                              for name in header))
    (RECORDS / "ripple_sweep.csv").write_text("\n".join(lines) + "\n")
    markdown = ["# Ripple frequency sweep on the model", "",
                f"Run: `make ripple-sweep` at commit {run}. A 100 mV peak-to-peak square ripple on the "
                "read path model's supply, 16 wordline phases a frequency and both data values, then the "
                "same 32 reads without ripple. Figures come from the model. The ripple moves the cell "
                "current, the stage poles and the latch delay by their supply sensitivities, measured by "
                "the model bench at 50 mV either side of the corner's supply. The clock-to-wordline delay "
                "is held at its measured value, so the decoder's share of the growth is not in these figures.",
                "", "| Corner | Ripple (MHz) | Errors with ripple | Access with (ns) | Access without (ns) | "
                "Growth (%) |", "|---|---|---|---|---|---|"]
    for row in rows:
        markdown.append(f"| {row['corner']} | {row['frequency_mhz']} | {int(row['errors_with_ripple'])} of "
                        f"{int(row['reads_with_ripple'])} | {row['access_with_ripple_ns']:.3f} | "
                        f"{row['access_without_ripple_ns']:.3f} | {row['access_growth_pct']:.2f} |")
    (RECORDS / "ripple_sweep.md").write_text("\n".join(markdown) + "\n")
    plot_ripple(rows, run)
    say(f"ripple-sweep: wrote {RECORDS / 'ripple_sweep.csv'}, .md and .png")
    return rows


def plot_ripple(rows, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        axis.semilogx([row["frequency_mhz"] for row in chosen], [row["access_growth_pct"] for row in chosen],
                      marker="o", label=corner)
    axis.axhline(15, color="grey", linestyle="--", linewidth=0.8,
                 label="the specification's 15 % (transistors, 200 MHz)")
    axis.set_xlabel("ripple frequency (MHz)")
    axis.set_ylabel("access growth (%), model")
    axis.legend(fontsize=8)
    axis.set_title(f"Ripple sweep on the model, 100 mV p-p, commit {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(RECORDS / "ripple_sweep.png", dpi=90)
    plt.close(figure)


def march_cycles():
    """Reset, then March C- over every address with words of zeros and ones."""
    cycles = [pattern.Cycle(0, "reset"), pattern.Cycle(1, "reset")]
    elements = []
    for direction, operations in MARCH:
        first = len(cycles)
        order = range(ADDRESSES) if direction == "up" else range(ADDRESSES - 1, -1, -1)
        for address in order:
            for operation in operations:
                op = "read" if operation[0] == "r" else "write"
                cycles.append(pattern.Cycle(len(cycles), op, address >> 2, address & 3, WORDS[operation[1]], 1))
        elements.append((direction, operations, first, len(cycles)))
    return cycles, elements


def march_misses(text):
    """Cycle numbers of the wrong bits that the access bench listed."""
    return [int(match.group(1)) for match in re.finditer(r"^cycle (\d+) address", text, re.MULTILINE)]


def march():
    run = commit()
    cycles, elements = march_cycles()
    markdown = ["# March C- on the macro model", "",
                f"Run: `make march` at commit {run}. March C- over all {ADDRESSES} addresses of "
                "sram64x4_model (the sequencer's RTL, the behavioural array and four read path models), "
                "words of all zeros and all ones, at 100 MHz with the macro bench's pin timing. Figures "
                "come from the model.", ""]
    results = {}
    for corner in CORNERS:
        include = parameter_file(corner)
        say(f"march: {len(cycles)} cycles at {corner}")
        folder = WORK / f"march_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        figures, text = model_bench.run_model(folder, include, cycles, name="march", require_change=False)
        misses = march_misses(text)
        reads = sum(cycle.op == "read" for cycle in cycles)
        if figures.get("model_reads") != reads:
            raise MeasurementError(f"{corner}: the march bench judged {figures.get('model_reads')} reads, not {reads}")
        results[corner] = (figures, misses)
        markdown += [f"## {corner}", "", f"Parameters from the model bench at commit {parameter_source(include)}.",
                     "", "| Element | Reads | Wrong bits |", "|---|---|---|"]
        for direction, operations, first, last in elements:
            arrow = "ascending" if direction == "up" else "descending"
            count = sum(1 for cycle in cycles[first:last] if cycle.op == "read")
            wrong = sum(1 for miss in misses if first <= miss < last)
            markdown.append(f"| {arrow} ({', '.join(operations)}) | {count} | {wrong} |")
        verdict = "passed" if figures.get("model_bits_wrong") == 0 else "FAILED"
        markdown += ["", f"{int(figures['model_bits_correct'])} of {4 * reads} bits read right, "
                     f"worst access {figures.get('model_access_ns', float('nan')):.3f} ns: the march {verdict}.", ""]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "march.md").write_text("\n".join(markdown))
    say(f"march: wrote {RECORDS / 'march.md'}")
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["offset-yield", "ripple-sweep", "march"])
    record = parser.parse_args(arguments).record
    try:
        {"offset-yield": offset_yield, "ripple-sweep": ripple_sweep, "march": march}[record]()
    except MeasurementError as error:
        print(f"{record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
