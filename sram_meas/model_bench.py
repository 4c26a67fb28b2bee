"""Model bench: read path parameters on transistors, the real-number model, and their agreement."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import macro, pattern, stage
from .timing import crossings, first_crossing
from .waves import MeasurementError, read_wrdata, run_dir, vdd

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
MISMATCH_SEEDS = range(1, 31)
# Supply steps for the parameters' supply sensitivity, which the ripple record uses.
SUPPLY_STEP = 0.05
# The split's slope is fitted between these two values of SBL - SBLB.
SPLIT_LOW = 0.02
SPLIT_HIGH = 0.12
LEAF_CELLS = ["bitcell", "precharge", "wl_driver", "rowdec", "coldec", "colmux", "bias", "sa_stage1",
              "sa_stage", "outlatch", "sae_driver", "ctrl", "inbuf", "decap", "slice"]
MODEL_SOURCES = ["model/sram_read_model.sv", "model/sram64x4_model.sv", "rtl/sram_seq.sv",
                 "model/model_access_bench.sv"]

# short macro run: reset, a word of ones and a word of zeros written, then read in turn
# The second word's zeros are set by the cells' start, so one write serves.
SHORT_WRITES = [(5, 1, 15)]
SHORT_READS = [(5, 1, 15), (10, 2, 0)]
PRESET = (10, 2, 0)

CELL_DECK = """model: bitcell read current at three supplies
.include {header}
.include {netlist}

{cells}
.control
op
set wr_vecnames
set wr_singlescale
wrdata model_cell.txt {currents}
.endc
.end
"""

CELL_COPY = """* read cell at {label}, QB low, bitlines held at its supply
VSUP{k} VDD{k} 0 {{vdd{delta:+g}}}
VBL{k} BL{k} 0 {{vdd{delta:+g}}}
VBLB{k} BLB{k} 0 {{vdd{delta:+g}}}
VWL{k} WL{k} 0 {{vdd{delta:+g}}}
X{k} BL{k} BLB{k} WL{k} VDD{k} 0 bitcell
.ic v(x{k}.q)={{vdd{delta:+g}}} v(x{k}.qb)=0
.nodeset v(x{k}.q)={{vdd{delta:+g}}} v(x{k}.qb)=0
"""

STAGE_CHAIN = """* supply with an ammeter on each stage, enables and inputs through 200 ohm
VDD VDD 0 {{vdd{delta:+g}}}
VA1 VDD VDD1 0
VA2 VDD VDD2 0
VA3 VDD VDD3 0
VCLKEN CLKEN_SRC 0 {{vdd{delta:+g}}}
RCLKEN CLKEN_SRC CLKEN 200
VSAE SAE_SRC 0 {{vdd{delta:+g}}}
RSAE SAE_SRC SAE 200
VINP INP_SRC 0 {{vdd{delta:+g}}}
RINP INP_SRC INP 200
VREF INN_REF 0 {{vdd{delta:+g}}}
VDIFF INN_STEP INN_REF DC 0 AC {ac}
VSTEP INN_SRC INN_STEP {step}
RINN INN_SRC INN 200

* bias and chain, each stage loaded by the next
XBIAS CLKEN VBN VDD 0 bias
XS1 INP INN S1P S1N SAE VBN VDD1 0 sa_stage1
XS2 S1P S1N S2P S2N SAE VBN VDD2 0 sa_stage
XS3 S2P S2N S3P S3N SAE VBN VDD3 0 sa_stage
XLAT S3P S3N Q QB SAE VBN VDD 0 outlatch
CQ Q 0 10f
"""

# Sweeps of a mismatch sample: offsets from the first, the latch's trip centre from the pair.
# They reach 200 mV, so that a stage whose offset is several times its budget still balances.
STAGE_SWEEPS = """set wr_vecnames
set wr_singlescale
dc VDIFF -200m 200m 200u
wrdata {name}_fine.txt v(inp) v(inn) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
dc VDIFF 200m -200m -250u
wrdata {name}_up.txt v(inp) v(inn) v(s3p) v(s3n) v(q)
dc VDIFF -200m 200m 250u
wrdata {name}_down.txt v(inp) v(inn) v(s3p) v(s3n) v(q)
"""

SLICE_CHAIN = """* supply, bias enable and the slice's controls through 200 ohm
VDD VDD 0 {{vdd{delta:+g}}}
VHIGH HIGH 0 {{vdd{delta:+g}}}
VCLKENSTEP CLKEN_SRC HIGH {clken_step}
RCLKEN CLKEN_SRC CLKEN 200
VSAESTEP SAE_SRC HIGH {sae_step}
RSAE SAE_SRC SAE 200
RPRE HIGH PRE_N 200
RCSEL0 HIGH CSEL0 200
RCSEL1 0 CSEL1 200
RCSEL2 0 CSEL2 200
RCSEL3 0 CSEL3 200
RCSELB0 0 CSELB0 200
RCSELB1 HIGH CSELB1 200
RCSELB2 HIGH CSELB2 200
RCSELB3 HIGH CSELB3 200
RWEN 0 WEN 200
RDIN 0 DIN 200

* column 0 selected; VDIFF moves BLB0 about the supply for the sweeps, and the steps pull BL0 or
* BLB0 down as a read does; the unselected columns stay precharged
VSTEPP BL0_SRC HIGH {step_p}
RBL0 BL0_SRC BL0 200
VDIFF BLB0_STEP HIGH DC 0 AC {ac}
VSTEPN BLB0_SRC BLB0_STEP {step_n}
RBLB0 BLB0_SRC BLB0 200
RBL1 HIGH BL1 200
RBLB1 HIGH BLB1 200
RBL2 HIGH BL2 200
RBLB2 HIGH BLB2 200
RBL3 HIGH BL3 200
RBLB3 HIGH BLB3 200

* bias and the drawn slice, Q loaded as in the macro
XBIAS CLKEN VBN VDD 0 bias
XSLICE BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ PRE_N SAE VBN WEN DIN Q VDD 0 slice
CQ Q 0 10f
"""

SLICE_NODES = "v(xslice.sbl) v(xslice.sblb) v(xslice.s1p) v(xslice.s1n) v(xslice.s2p) v(xslice.s2n) v(xslice.s3p) v(xslice.s3n) v(q)"

SLICE_DECK = """model: drawn slice's gain, swing, trip points, poles, enable and latch delays
.include {header}
.include {netlist}

{chain}
.control
set wr_vecnames
set wr_singlescale
dc VDIFF -50m 50m 50u
wrdata {name}_fine.txt {nodes}
dc VDIFF -300m 300m 2m
wrdata {name}_wide.txt {nodes}
dc VDIFF 150m -150m -100u
wrdata {name}_up.txt {nodes}
dc VDIFF -150m 150m 100u
wrdata {name}_down.txt {nodes}

* poles of each stage at balance
op
ac dec 20 1meg 100g
let h1 = mag(v(xslice.s1p) - v(xslice.s1n)) / mag(v(xslice.sbl) - v(xslice.sblb))
let h2 = mag(v(xslice.s2p) - v(xslice.s2n)) / mag(v(xslice.s1p) - v(xslice.s1n))
let h3 = mag(v(xslice.s3p) - v(xslice.s3n)) / mag(v(xslice.s2p) - v(xslice.s2n))
wrdata {name}_ac.txt h1 h2 h3

* SAE pulsed low while the input changes sides, then rising on the split
tran 2p 11n
wrdata {name}_tran.txt {nodes} v(sae)
.endc
.end
"""

# With SAE high BL0 is pulled down by the split, then SAE falls at 1 ns, BLB0 is pulled down
# in its place and SAE rises at 4 ns; SAE falls at 6 ns and the same happens the other way,
# SAE rising at 9 ns. CLKEN falls after SAE and rises again the macro's CLKEN-to-SAE lead
# before each SAE rise, so that the bias starts as in the macro; its low time is long
# enough for the bias's start delay to reset at every corner. The steps start at 0 V, so
# that they set no DC value during the sweeps.
STEP_P = "PWL(0 0 0.1n 0 0.15n {minus} 1.8n {minus} 1.85n 0 6.3n 0 6.35n {minus})"
STEP_N = "PWL(0 0 1.8n 0 1.85n {minus} 6.3n {minus} 6.35n 0)"
SAE_STEP = "PWL(0 0 1n 0 1.08n {low} 4n {low} 4.08n 0 6n 0 6.08n {low} 9n {low} 9.08n 0)"
CLKEN_STEP = "PWL(0 0 1.1n 0 1.18n {low} {first}n {low} {first_end}n 0 6.1n 0 6.18n {low} {second}n {low} {second_end}n 0)"
SAE_RISES_NS = (4.04, 9.04)
CLKEN_FALLS_NS = (1.14, 6.14)
SAE_FIRST_RISE = 3.9 * NS
SAE_FIRST_END = 6.0 * NS
SAE_SECOND_RISE = 8.9 * NS
# CLKEN must stay low this long for the bias's start delay to reset (1.2 ns at ss)
CLKEN_LOW_MIN_NS = 1.5
SLICE_NAMES = {"v(xslice.sbl)": "v(inp)", "v(xslice.sblb)": "v(inn)", "v(xslice.s1p)": "v(s1p)",
               "v(xslice.s1n)": "v(s1n)", "v(xslice.s2p)": "v(s2p)", "v(xslice.s2n)": "v(s2n)",
               "v(xslice.s3p)": "v(s3p)", "v(xslice.s3n)": "v(s3n)"}

MISMATCH_DECK = """model: sense chain offsets, mismatch seed {seed}
.include {header}
.include {netlist}

{chain}
.control
{sweeps}
.endc
.end
"""

MACRO_DECK = """model: sram64x4 short read, reset, a write and two reads
.include {header}
.include {netlist}

* supply through the package
VSUP VDD_SRC 0 {{vdd}}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

.include model_stimulus.spice

* macro
XDUT CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RST_N Q0 Q1 Q2 Q3 VDD 0 sram64x4
.include model_top.spice
.include {array}
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

* cells from the seeded start with the second word's zeros, every latch holding 0
.include model_ic.spice

* the macro benches' start node sets, for a start without gmin stepping
.include {start}

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.pre_n) v(xdut.clken) {wordlines} {senses}

* the macro bench's solver settings, for the same reason
.option reltol=1e-3 klu

.control
tran 50p {stop}
set wr_vecnames
set wr_singlescale
wrdata model_macro.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.pre_n) v(xdut.clken) {wordlines} {senses}
.endc
.end
"""


def say(text):
    print(text, file=sys.stderr, flush=True)


def report(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} names {path}, which is not a file")
    return path


def mismatch_header(text, seed):
    """The corner's header with the low-voltage MOS section's mismatch variant and a seed."""
    pattern_lib = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern_lib.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the header names the cornerMOSlv.lib section {len(found)} times, not once")
    if found[0][1].lower().endswith("_mismatch"):
        raise MeasurementError("the header already loads a mismatch section")
    text = pattern_lib.sub(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    options = re.compile(r"^(\.option.*?)\bseed=\d+", re.IGNORECASE | re.MULTILINE)
    if options.search(text):
        return options.sub(lambda match: f"{match.group(1)}seed={seed}", text)
    return text + f"\n.option seed={seed}\n"


def ngspice(folder, deck_name, text):
    """Write a deck into the run folder and run ngspice on it; fail on any error."""
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    words = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or re.search(r"^\s*error", words, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {deck_name} (exit {result.returncode}), see {log}")
    return log


def step_name(delta):
    return "nominal" if delta == 0 else ("high" if delta > 0 else "low")


# cell current

def cell_currents(data, deltas):
    """Read current of each supply copy in A, from the sources that hold BLB."""
    currents = []
    for k, _ in enumerate(deltas):
        name = f"i(vblb{k})"
        if name not in data:
            raise MeasurementError(f"the operating point has no {name}")
        current = -float(data[name][0])
        if current <= 0:
            raise MeasurementError(f"{name} carries {current:.3g} A out of the bitline, not into the cell")
        currents.append(current)
    return currents


def sensitivity(values, deltas):
    """Relative change per volt, from the values at the supply steps around the nominal."""
    values = np.asarray(values, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    nominal = values[deltas == 0]
    if nominal.size != 1 or nominal[0] == 0:
        raise MeasurementError("no nominal value to refer the sensitivity to")
    return float(np.polyfit(deltas, values, 1)[0] / nominal[0])


# sense chain

def stage_outputs(data, stage_number):
    return stage.output(data, stage_number)


def swings(wide):
    """Half the peak-to-peak output difference of each stage over full steering."""
    difference = stage.column(wide, "v(inp)") - stage.column(wide, "v(inn)")
    if difference.max() <= 0 or difference.min() >= 0:
        raise MeasurementError("the wide sweep does not steer the chain both ways")
    result = []
    for number in (1, 2, 3):
        out = stage_outputs(wide, number)
        half = float(out.max() - out.min()) / 2
        if half <= 0:
            raise MeasurementError(f"stage {number} does not swing")
        result.append(half)
    return result


def offsets(fine):
    """Each stage's input offset and its zero-crossing point, from a sweep of the chain's input.

    Stage k's output difference is gain * (input difference + offset), so its offset is minus
    its own input difference where its output difference crosses zero.
    """
    x, order = stage.ordered(fine)
    inputs = [x] + [stage_outputs(fine, number)[order] for number in (1, 2)]
    result = []
    for number in (1, 2, 3):
        out = stage_outputs(fine, number)[order]
        zeros, _ = crossings(x, out, 0.0)
        if zeros.size != 1:
            raise MeasurementError(f"stage {number}'s output crosses zero {zeros.size} times in the sweep")
        result.append(-float(np.interp(zeros[0], x, inputs[number - 1])))
    return result


def pole(frequency, magnitude):
    """Time constant of a single pole from the -3 dB point of a magnitude response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the AC sweep is not in rising frequency")
    low = magnitude[0]
    if not low > 0:
        raise MeasurementError("the stage has no gain at the sweep's lowest frequency")
    if abs(magnitude[1] - low) > 0.01 * low:
        raise MeasurementError("the response is not flat at the sweep's lowest frequency")
    level = low / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB in the sweep")
    k = int(below[0])
    # interpolate the crossing on a log frequency scale
    f3 = np.exp(np.interp(level, [magnitude[k], magnitude[k - 1]], np.log([frequency[k], frequency[k - 1]])))
    return 1 / (2 * np.pi * f3)


def latch_delays(tran, rise_trip, fall_trip, supply):
    """SAE to Q, and the latch's delay from the third stage's difference crossing each trip point
    to Q at half supply, as SAE rises on a split input, Q rising and then falling."""
    t = stage.column(tran, "time")
    third = stage_outputs(tran, 3)
    q = stage.column(tran, "v(q)")
    sae = stage.column(tran, "v(sae)")
    figures = {}
    for edge, start, stop, trip in [("rise", SAE_FIRST_RISE, SAE_FIRST_END, rise_trip),
                                    ("fall", SAE_SECOND_RISE, None, fall_trip)]:
        rising = edge == "rise"
        enable = first_crossing(t, sae, supply / 2, True, start, stop)
        cross = first_crossing(t, third, trip, rising, enable, stop)
        output = first_crossing(t, q, supply / 2, rising, enable, stop)
        if output <= cross:
            raise MeasurementError(f"Q moves before the third stage reaches the trip point (Q {edge})")
        figures[f"latch_delay_{edge}"] = output - cross
        figures[f"sae_to_q_{edge}"] = output - enable
    return figures


def read_slice(path):
    """A slice run's vectors under the chain's names: v(inp) for SBL, v(s1p) for S1P and so on."""
    data = read_wrdata(path)
    missing = [name for name in SLICE_NAMES if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    return {SLICE_NAMES.get(name, name): values for name, values in data.items()}


def balance_point(fine):
    """Each stage's gain against its own input, and each stage's output common mode, at balance."""
    offset = stage.balance(fine)
    x, order = stage.ordered(fine)
    derivatives = [stage.slope(x, stage_outputs(fine, number)[order], offset) for number in (1, 2, 3)]
    gains = [derivatives[0], derivatives[1] / derivatives[0], derivatives[2] / derivatives[1]]
    if min(gains) <= 0:
        raise MeasurementError("a stage's gain at balance is not positive")
    common = []
    for number in (1, 2, 3):
        mean = (stage.column(fine, f"v(s{number}p)") + stage.column(fine, f"v(s{number}n)")) / 2
        common.append(float(np.interp(offset, x, mean[order])))
    return gains, common


def enable_delays(tran, supply, common, start):
    """SAE 50% rise to each stage's output common mode half-way from the supply down to its balance value."""
    t = stage.column(tran, "time")
    rise = first_crossing(t, stage.column(tran, "v(sae)"), supply / 2, True, start)
    delays = []
    for number, level in zip((1, 2, 3), common):
        mean = (stage.column(tran, f"v(s{number}p)") + stage.column(tran, f"v(s{number}n)")) / 2
        delays.append(first_crossing(t, mean, (supply + level) / 2, False, rise) - rise)
    return rise, delays


def chain_figures(folder, name, supply):
    """Gains, swings, trip points, poles, enable and latch delays of the drawn slice's chain."""
    sweeps = {part: read_slice(folder / f"{name}_{part}.txt") for part in ("fine", "wide", "up", "down")}
    gains, common = balance_point(sweeps["fine"])
    rise = stage.trip(sweeps["up"], supply, True)
    fall = stage.trip(sweeps["down"], supply, False)
    if rise <= fall:
        raise MeasurementError("the latch trips going down before it trips going up")
    ac = read_wrdata(folder / f"{name}_ac.txt")
    frequency = stage.column(ac, "frequency")
    taus = [pole(frequency, stage.column(ac, f"h{number}")) for number in (1, 2, 3)]
    tran = read_slice(folder / f"{name}_tran.txt")
    _, enables = enable_delays(tran, supply, common, SAE_FIRST_RISE)
    _, enables_falling = enable_delays(tran, supply, common, SAE_SECOND_RISE)
    return {"gains": gains, "swings": swings(sweeps["wide"]), "taus": taus, "common": common,
            "trip_rise": rise, "trip_fall": fall, **latch_delays(tran, rise, fall, supply),
            "enables": [(a + b) / 2 for a, b in zip(enables, enables_falling)]}


def mismatch_offsets(folder, name, supply):
    """Stage offsets and the latch's trip centre of one mismatch sample."""
    fine = read_wrdata(folder / f"{name}_fine.txt")
    rise = stage.trip(read_wrdata(folder / f"{name}_up.txt"), supply, True)
    fall = stage.trip(read_wrdata(folder / f"{name}_down.txt"), supply, False)
    return offsets(fine) + [(rise + fall) / 2]


def sigma(samples):
    """Sample standard deviation about the mean, of at least ten samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 10:
        raise MeasurementError(f"{samples.size} samples are too few for a sigma")
    return float(np.std(samples, ddof=1))


# short macro run

def short_cycles():
    cycles = [pattern.Cycle(0, "reset")]
    for row, ca, word in SHORT_WRITES:
        cycles.append(pattern.Cycle(len(cycles), "write", row, ca, word, 1))
    for row, ca, word in SHORT_READS:
        cycles.append(pattern.Cycle(len(cycles), "read", row, ca, word, 1))
    return cycles


def top_netlist():
    """The macro top with the project's root written into the sequencer's path.

    signoff fills in $ROOT only in the decks that it runs itself.
    """
    text = (ROOT / "cells" / "sram64x4.spice").read_text()
    if "$ROOT" not in text:
        raise MeasurementError("cells/sram64x4.spice no longer names the sequencer through $ROOT")
    return text.replace("$ROOT", str(ROOT))


def split_slope(time, sbl, sblb, start, stop, expected):
    """Slope of SBL - SBLB in V/s between SPLIT_LOW and SPLIT_HIGH, and where the fit meets zero."""
    sign = 1 if expected else -1
    split = sign * (sbl - sblb)
    low = first_crossing(time, split, SPLIT_LOW, True, start, stop)
    high = first_crossing(time, split, SPLIT_HIGH, True, low, stop)
    slope = (SPLIT_HIGH - SPLIT_LOW) / (high - low)
    return slope, low - SPLIT_LOW / slope


def edge_delays(data, cycles, supply):
    """Delays of the read's enables from the clock edges, worst of the reads, in s."""
    t = data["time"]
    half = supply / 2
    rows = {"clk_to_wl": [], "wl_to_sae": [], "clk_fall_to_sae": [], "clk_fall_to_wl": [],
            "clk_fall_to_pre": [], "clk_to_pre": [], "clken_to_sae": []}
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        clock = first_crossing(t, data["v(clk)"], half, True, cycle.start, cycle.end)
        clock_fall = first_crossing(t, data["v(clk)"], half, False, clock, cycle.end)
        line = data.get(f"v(xdut.wl{cycle.row})")
        if line is None:
            raise MeasurementError(f"no vector v(xdut.wl{cycle.row})")
        wl = first_crossing(t, line, half, True, clock, cycle.end)
        sae = first_crossing(t, data["v(xdut.sae)"], half, True, clock, cycle.end)
        clken = first_crossing(t, data["v(xdut.clken)"], half, True, cycle.start, cycle.end)
        rows["clk_to_wl"].append(wl - clock)
        rows["wl_to_sae"].append(sae - wl)
        rows["clken_to_sae"].append(sae - clken)
        rows["clk_fall_to_sae"].append(first_crossing(t, data["v(xdut.sae)"], half, False, clock_fall) - clock_fall)
        rows["clk_fall_to_wl"].append(first_crossing(t, line, half, False, clock_fall) - clock_fall)
        rows["clk_fall_to_pre"].append(first_crossing(t, data["v(xdut.pre_n)"], half, False, clock_fall)
                                       - clock_fall)
        rows["clk_to_pre"].append(first_crossing(t, data["v(xdut.pre_n)"], half, True, cycle.start) - clock)
    if not rows["clk_to_wl"]:
        raise MeasurementError("no read cycle in the short run")
    return {name: float(np.mean(values)) for name, values in rows.items()}


def clken_step_text(lead, low):
    """The slice deck's CLKEN step down to low (minus the run's supply), rising the macro's
    CLKEN-to-SAE lead before each SAE rise."""
    if not lead > 0:
        raise MeasurementError(f"CLKEN rises {-lead / NS:.3f} ns after SAE in the short run")
    first, second = (rise - lead / NS - 0.04 for rise in SAE_RISES_NS)
    if min(first - CLKEN_FALLS_NS[0], second - CLKEN_FALLS_NS[1]) < CLKEN_LOW_MIN_NS:
        raise MeasurementError(f"CLKEN leads SAE by {lead / NS:.3f} ns, too long for the slice deck's "
                               f"{CLKEN_LOW_MIN_NS} ns of CLKEN low")
    return CLKEN_STEP.format(low=low, first=f"{first:.4f}", first_end=f"{first + 0.08:.4f}",
                             second=f"{second:.4f}", second_end=f"{second + 0.08:.4f}")


def split_reached(current, capacitance, start, when, supply):
    """The bitline split at a time after the wordline, at least 20 mV and at most half the supply."""
    if not (current > 0 and capacitance > 0):
        raise MeasurementError("no cell current or capacitance to grow the split from")
    split = current / capacitance * (when - start)
    return float(min(max(split, 0.02), supply / 2))


def split_figures(data, cycles, supply, current):
    """Effective bitline plus sense line capacitance and the split's start after WL, mean over reads and bits."""
    t = data["time"]
    caps, starts = [], []
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        wl = first_crossing(t, data[f"v(xdut.wl{cycle.row})"], supply / 2, True, cycle.start, cycle.end)
        for bit in range(pattern.BITS):
            sbl = data.get(f"v(xdut.xslice{bit}.sbl)")
            sblb = data.get(f"v(xdut.xslice{bit}.sblb)")
            if sbl is None or sblb is None:
                raise MeasurementError(f"no sense line vectors of slice {bit}")
            slope, zero = split_slope(t, sbl, sblb, wl, cycle.end, cycle.word >> bit & 1)
            caps.append(current / slope)
            starts.append(zero - wl)
    return float(np.mean(caps)), float(np.mean(starts))


# model run

def include_text(parameters, corner, commit):
    lines = [f"// Read path parameters at {corner}, measured on transistors by the model bench",
             f"// generated by python3 -m sram_meas.model_bench (signoff sim ... model) at commit {commit}",
             "// times in ns, voltages in V, currents in A, capacitances in F"]
    for name, value in parameters.items():
        lines.append(f"localparam real {name} = {value:.6g};")
    return "\n".join(lines) + "\n"


def commit_hash():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip() or "unknown"


def read_figures(text):
    """'name = number' lines of a model run."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"the model printed a figure that is no number: {line}") from None
    return figures


def sequence_text(cycles, require_change=True, presets=()):
    """The access bench's cycle list as an include, from pattern cycles, with words set at the start."""
    codes = {"reset": 0, "write": 1, "read": 2}
    lines = ["// Cycle list of the model's access bench, generated by sram_meas (python3 -m sram_meas.model_bench)",
             "task automatic load_sequence;"]
    for k, cycle in enumerate(cycles):
        if cycle.op not in codes:
            raise MeasurementError(f"the model's bench has no {cycle.op} cycle")
        address = cycle.row << 2 | cycle.ca
        lines.append(f"    ops[{k}] = {codes[cycle.op]}; addresses[{k}] = {address}; words[{k}] = {cycle.word};")
    lines += [f"    cycles = {len(cycles)};", f"    require_change = {int(require_change)};", "endtask", "",
              "task automatic preset_cells;"]
    for row, ca, word in presets:
        for bit in range(pattern.BITS):
            lines.append(f"    dut.cells[{row}][{pattern.column(bit, ca)}] = 1'b{word >> bit & 1};")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def run_model(folder, include, cycles, name="model_access", require_change=True, presets=()):
    """Compile and run the model's access bench on a cycle list with a parameter include.

    Returns its figures and the text that it printed.
    """
    sequence = folder / f"{name}_sequence.svh"
    sequence.write_text(sequence_text(cycles, require_change, presets))
    executable = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), "-I", str(include.parent.resolve()),
               "-I", str(sequence.parent.resolve()), f"-DPARAMETERS=\"{include.name}\"",
               f"-DSEQUENCE=\"{sequence.name}\""] + [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"\b(fatal|error)\b", ran.stdout + ran.stderr, re.IGNORECASE):
        raise MeasurementError(f"the model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_figures(ran.stdout), ran.stdout


def access_error(model, transistor):
    """Model access against transistor access, in absolute percent."""
    if not transistor > 0:
        raise MeasurementError(f"the transistor access {transistor} is not positive")
    if not model > 0:
        raise MeasurementError(f"the model access {model} is not positive")
    return 100 * abs(model - transistor) / transistor


def main():
    started = time.process_time()
    folder = run_dir()
    supply = vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    header_path = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    header = header_path.read_text()
    deltas = [-SUPPLY_STEP, 0.0, SUPPLY_STEP]

    # cell read current
    say("model: cell read current")
    copies = [CELL_COPY.format(k=k, delta=delta, label=step_name(delta)) for k, delta in enumerate(deltas)]
    ngspice(folder, "model_cell.sp", CELL_DECK.format(
        header=header_path, netlist=netlist, cells="\n".join(copies),
        currents=" ".join(f"i(vblb{k})" for k in range(len(deltas)))))
    currents = cell_currents(read_wrdata(folder / "model_cell.txt"), deltas)

    # short transistor run of the whole macro
    say("model: short transistor run of the macro")
    cycles = short_cycles()
    (folder / "model_stimulus.spice").write_text(
        "\n".join(pattern.stimulus_lines(cycles, pattern.MACRO_PERIOD, "Model bench pins")) + "\n")
    (folder / "model_schedule.csv").write_text(
        "\n".join(pattern.schedule_lines(cycles, pattern.MACRO_PERIOD, False)) + "\n")
    cells, _ = pattern.random_start()
    row, ca, word = PRESET
    for bit in range(pattern.BITS):
        cells[(row, pattern.column(bit, ca))] = word >> bit & 1
    (folder / "model_ic.spice").write_text(
        "\n".join(pattern.ic_lines(cells, [0] * pattern.BITS, "Model bench start")) + "\n")
    (folder / "model_top.spice").write_text(top_netlist())
    rows = sorted({row for row, _, _ in SHORT_READS})
    wordlines = " ".join(f"v(xdut.wl{row})" for row in rows)
    senses = " ".join(f"v(xdut.xslice{bit}.sbl) v(xdut.xslice{bit}.sblb)" for bit in range(pattern.BITS))
    stop = pattern.ns(pattern.edge_start(len(cycles), pattern.MACRO_PERIOD))
    ngspice(folder, "model_macro.sp", MACRO_DECK.format(
        header=header_path, netlist=netlist, array=ROOT / "cells" / "array.spice",
        start=ROOT / "tests" / "cases" / "macro_start.spice", wordlines=wordlines,
        senses=senses, stop=stop))
    schedule = macro.read_schedule(folder / "model_schedule.csv")
    data = read_wrdata(folder / "model_macro.txt")
    for name in ["v(clk)", "v(xdut.sae)", "v(xdut.pre_n)", "v(xdut.clken)"] + [f"v(q{bit})" for bit in range(pattern.BITS)]:
        if name not in data:
            raise MeasurementError(f"the short run wrote no {name}")
    reads = macro.judge_reads(data, schedule, supply)
    wrong = [read for read in reads if not read.correct]
    if wrong:
        macro.explain(reads)
        raise MeasurementError(f"the short transistor run read {len(wrong)} bits wrong")
    transistor_access = macro.worst_access(reads)
    delays = edge_delays(data, schedule, supply)
    capacitance, split_start = split_figures(data, schedule, supply, currents[1])

    # the split that SAE meets in the short run, for the slice's SAE steps
    split_at_sae = split_reached(currents[1], capacitance, split_start, delays["wl_to_sae"], supply)

    # the drawn slice's sense chain at three supplies, its bias started the macro's lead before SAE
    chains = {}
    for delta in deltas:
        name = f"model_slice_{step_name(delta)}"
        say(f"model: drawn slice's sense chain, supply {supply + delta:.3f} V")
        minus = f"{-split_at_sae:.4f}"
        low = f"{-(supply + delta):.4f}"
        chain = SLICE_CHAIN.format(delta=delta, ac=1, step_p=STEP_P.format(minus=minus),
                                   step_n=STEP_N.format(minus=minus),
                                   sae_step=SAE_STEP.format(low=low),
                                   clken_step=clken_step_text(delays["clken_to_sae"], low))
        ngspice(folder, f"{name}.sp", SLICE_DECK.format(header=header_path, netlist=netlist, chain=chain,
                                                        nodes=SLICE_NODES, name=name))
        chains[delta] = chain_figures(folder, name, supply + delta)
    nominal = chains[0.0]

    # offsets over fixed mismatch seeds
    draws = []
    for seed in MISMATCH_SEEDS:
        name = f"model_mismatch_{seed}"
        sample_header = folder / f"{name}_header.spice"
        sample_header.write_text(mismatch_header(header, seed))
        chain = STAGE_CHAIN.format(delta=0.0, ac=0, step=0)
        ngspice(folder, f"{name}.sp", MISMATCH_DECK.format(header=sample_header, netlist=netlist, chain=chain,
                                                           sweeps=STAGE_SWEEPS.format(name=name), seed=seed))
        draws.append(mismatch_offsets(folder, name, supply))
        say(f"model: mismatch seed {seed}, stage 1 offset {draws[-1][0] * 1e3:+.2f} mV")
    draws = np.array(draws)
    sigmas = [sigma(draws[:, k]) for k in range(4)]

    # parameters for the model
    parameters = {
        "SUPPLY": supply,
        "CELL_CURRENT": currents[1],
        "CELL_CURRENT_PER_VOLT": sensitivity(currents, deltas),
        "SENSE_CAPACITANCE": capacitance,
        "SPLIT_START_NS": split_start / NS,
        "CLK_TO_WL_NS": delays["clk_to_wl"] / NS,
        "WL_TO_SAE_NS": delays["wl_to_sae"] / NS,
        "CLK_FALL_TO_SAE_NS": delays["clk_fall_to_sae"] / NS,
        "CLK_FALL_TO_WL_NS": delays["clk_fall_to_wl"] / NS,
        "CLK_TO_PRE_NS": delays["clk_to_pre"] / NS,
        "CLK_FALL_TO_PRE_NS": delays["clk_fall_to_pre"] / NS,
    }
    for k in (1, 2, 3):
        parameters[f"STAGE{k}_GAIN"] = nominal["gains"][k - 1]
        parameters[f"STAGE{k}_SWING"] = nominal["swings"][k - 1]
        parameters[f"STAGE{k}_TAU_NS"] = nominal["taus"][k - 1] / NS
        parameters[f"STAGE{k}_TAU_PER_VOLT"] = sensitivity([chains[d]["taus"][k - 1] for d in deltas], deltas)
        parameters[f"STAGE{k}_ENABLE_NS"] = nominal["enables"][k - 1] / NS
        parameters[f"STAGE{k}_OFFSET_SIGMA"] = sigmas[k - 1]
    parameters["LATCH_TRIP_RISE"] = nominal["trip_rise"]
    parameters["LATCH_TRIP_FALL"] = nominal["trip_fall"]
    parameters["LATCH_OFFSET_SIGMA"] = sigmas[3]
    parameters["LATCH_DELAY_RISE_NS"] = nominal["latch_delay_rise"] / NS
    parameters["LATCH_DELAY_FALL_NS"] = nominal["latch_delay_fall"] / NS
    parameters["LATCH_DELAY_PER_VOLT"] = sensitivity(
        [chains[d]["latch_delay_rise"] + chains[d]["latch_delay_fall"] for d in deltas], deltas)
    include = folder / f"model_parameters_{corner}.svh"
    include.write_text(include_text(parameters, corner, commit_hash()))

    # the model on the same read
    say("model: the real-number model on the same reads")
    figures, _ = run_model(folder, include, cycles, presets=[PRESET])
    if "model_access_ns" not in figures:
        raise MeasurementError("the model printed no model_access_ns")
    if figures.get("model_bits_correct") != 4 * len(SHORT_READS):
        raise MeasurementError(f"the model read {figures.get('model_bits_correct')} bits right, "
                               f"not {4 * len(SHORT_READS)}")

    report("access_error_pct", access_error(figures["model_access_ns"], transistor_access / NS))
    report("transistor_access_ns", transistor_access / NS)
    report("transistor_access_rise_ns", macro.worst_access(reads, True) / NS)
    report("transistor_access_fall_ns", macro.worst_access(reads, False) / NS)
    for name, value in figures.items():
        report(name, value)
    report("cell_read_ua", currents[1] * 1e6)
    report("sense_capacitance_ff", capacitance * 1e15)
    report("split_start_ps", split_start * 1e12)
    report("clk_to_wl_ns", delays["clk_to_wl"] / NS)
    report("wl_to_sae_ps", delays["wl_to_sae"] * 1e12)
    report("clken_to_sae_ps", delays["clken_to_sae"] * 1e12)
    for k in (1, 2, 3):
        report(f"stage{k}_model_gain", nominal["gains"][k - 1])
        report(f"stage{k}_swing_mv", nominal["swings"][k - 1] * 1e3)
        report(f"stage{k}_tau_ps", nominal["taus"][k - 1] * 1e12)
        report(f"stage{k}_enable_ps", nominal["enables"][k - 1] * 1e12)
        report(f"stage{k}_offset_sigma_mv", sigmas[k - 1] * 1e3)
    report("latch_trip_rise_mv", nominal["trip_rise"] * 1e3)
    report("latch_trip_fall_mv", nominal["trip_fall"] * 1e3)
    report("latch_offset_sigma_mv", sigmas[3] * 1e3)
    report("latch_delay_rise_ps", nominal["latch_delay_rise"] * 1e12)
    report("latch_delay_fall_ps", nominal["latch_delay_fall"] * 1e12)
    report("latch_split_mv", split_at_sae * 1e3)
    report("slice_sae_to_q_rise_ps", nominal["sae_to_q_rise"] * 1e12)
    report("slice_sae_to_q_fall_ps", nominal["sae_to_q_fall"] * 1e12)
    report("mismatch_seeds", len(MISMATCH_SEEDS))
    say(f"model: done, {time.process_time() - started:.1f} s of this process's CPU, ngspice runs not counted")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
