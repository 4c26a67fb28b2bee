"""Model bench: read path parameters on transistors, the real-number model, and their agreement."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import macro, pattern, slice_read, stage
from .timing import crossings, first_crossing, last_crossing, value_at
from .waves import MeasurementError, read_wrdata, run_dir, vdd

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
MISMATCH_SEEDS = range(1, 61)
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
X{k} BL{k} BLB{k} WL{k} VDD{k} 0 Q{k} QB{k} bitcell
.ic v(q{k})={{vdd{delta:+g}}} v(qb{k})=0
.nodeset v(q{k})={{vdd{delta:+g}}} v(qb{k})=0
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

# Sweeps of a mismatch sample: offsets from the fine one, the latch's trip centre from the pair.
# They reach 200 mV, so that a stage whose offset is several times its budget still balances.
# The fine sweep spans 120 mV of the same grid, centred on the chain's balance from a
# coarse sweep: it holds every stage's balance in 40 % of the points of the whole span.
STAGE_SWEEPS = """set wr_vecnames
set wr_singlescale
dc VDIFF -200m 200m 2m
meas dc balance when v(s3p)=v(s3n)
let fine_low = -200m + {fine_step} * floor((balance + 200m - {fine_span} / 2) / {fine_step})
let fine_high = fine_low + {fine_span}
set fine_low = $&fine_low
set fine_high = $&fine_high
dc VDIFF $fine_low $fine_high {fine_step}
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
* Q starts the transient low, as its first split sets it, since the latch may take longer
* than that split lasts at a slow corner and the balanced start may leave it either way.
.ic v(q)=0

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
# SAE rising at 9 ns. CLKEN is high through the sweeps, as through the macro's reset, so VBN
# starts settled. It falls at 0.5 ns and rises again the macro's CLKEN-to-SAE lead before
# each SAE rise, to fall as long after it as in the macro. In between nothing pulls VBN,
# which holds its level as between the macro's reads. The steps start at 0 V, so that they set no DC
# value during the sweeps.
STEP_P = "PWL(0 0 0.1n 0 0.15n {minus} 1.8n {minus} 1.85n 0 6.3n 0 6.35n {minus})"
STEP_N = "PWL(0 0 1.8n 0 1.85n {minus} 6.3n {minus} 6.35n 0)"
SAE_STEP = "PWL(0 0 1n 0 1.08n {low} 4n {low} 4.08n 0 6n 0 6.08n {low} 9n {low} 9.08n 0)"
CLKEN_STEP = ("PWL(0 0 0.5n 0 0.58n {low} {rise1}n {low} {rise1_end}n 0 {fall1}n 0 {fall1_end}n {low} "
              "{rise2}n {low} {rise2_end}n 0 {fall2}n 0 {fall2_end}n {low})")
SAE_RISES_NS = (4.04, 9.04)
CLKEN_FIRST_FALL_NS = 0.54
SAE_FIRST_RISE = 3.9 * NS
SAE_FIRST_END = 6.0 * NS
SAE_SECOND_RISE = 8.9 * NS
# CLKEN stays low at least this long, so that the deck holds VBN as the macro does
CLKEN_LOW_MIN_NS = 0.5
SLICE_NAMES = {"v(xslice.sbl)": "v(inp)", "v(xslice.sblb)": "v(inn)", "v(xslice.s1p)": "v(s1p)",
               "v(xslice.s1n)": "v(s1n)", "v(xslice.s2p)": "v(s2p)", "v(xslice.s2n)": "v(s2n)",
               "v(xslice.s3p)": "v(s3p)", "v(xslice.s3n)": "v(s3n)"}

MISMATCH_DECK = """model: sense chain offsets, mismatch seed {seed}
.include {header}
.include {netlist}

{chain}
.option klu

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

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.wen) v(xdut.pre_n) v(xdut.clken) v(xdut.rwl) {wordlines}
+ {senses}

* the macro bench's solver settings, for the same reason
.option reltol=1e-3 klu

.control
tran 50p {stop}
set wr_vecnames
set wr_singlescale
wrdata model_macro.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.wen) v(xdut.pre_n) v(xdut.clken) v(xdut.rwl)
+ {wordlines} {senses}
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


FINE_STEP = 200e-6
FINE_SPAN = 120e-3


def sweeps_text(name):
    return STAGE_SWEEPS.format(name=name, fine_step=f"{FINE_STEP * 1e6:g}u", fine_span=f"{FINE_SPAN * 1e3:g}m")


def check_fine_sweep(fine):
    """Refuse a fine sweep on another grid, such as the coarse one that a failed window leaves."""
    x = np.sort(stage.column(fine, "v(inp)") - stage.column(fine, "v(inn)"))
    steps = np.diff(x)
    if x.size < FINE_SPAN / FINE_STEP or steps.max() > 1.1 * FINE_STEP:
        raise MeasurementError(f"the fine sweep has {x.size} points {steps.max() * 1e6:.0f} uV apart, "
                               f"not {FINE_STEP * 1e6:.0f} uV over {FINE_SPAN * 1e3:.0f} mV")


def mismatch_offsets(folder, name, supply):
    """Stage offsets and the latch's trip centre of one mismatch sample."""
    fine = read_wrdata(folder / f"{name}_fine.txt")
    check_fine_sweep(fine)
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


EDGE_DELAYS = ["clk_to_wl", "clk_to_rwl", "rwl_to_sae", "wl_to_sae", "clk_to_pre", "clk_to_clken",
               "clken_to_wl", "clken_to_sae", "sae_to_clken_fall", "sae_high", "clk_fall_to_wen", "clk_fall_to_wl",
               "clk_fall_to_rwl", "rwl_fall_to_pre", "clk_fall_to_pre"]


def edge_delays(data, cycles, supply):
    """Delays of the read's clock gates from the clock edges and the replica, mean of the reads, in s.

    Each is taken between 50 % crossings: on the rise from the CLK rise, or from the replica's
    rise for SAE; on the fall from the CLK fall, or from the replica's fall for precharge, and
    the bias enable's fall from SAE's rise, which ends it. SAE's own pulse or the CLK fall,
    whichever comes first, ends SAE, so its fall is taken as its time high (sae_high). The
    clock's fall ends WEN in the same gates, so the writes give the clock-fall delay of both.
    """
    t = data["time"]
    half = supply / 2
    for name in ("v(clk)", "v(xdut.sae)", "v(xdut.wen)", "v(xdut.pre_n)", "v(xdut.clken)", "v(xdut.rwl)"):
        if name not in data:
            raise MeasurementError(f"the short run has no {name}")
    rows = {name: [] for name in EDGE_DELAYS}
    for cycle in (cycle for cycle in cycles if cycle.op == "read"):
        line = data.get(f"v(xdut.wl{cycle.row})")
        if line is None:
            raise MeasurementError(f"no vector v(xdut.wl{cycle.row})")

        # rising edges of the read
        clock = first_crossing(t, data["v(clk)"], half, True, cycle.start, cycle.end)
        clock_fall = first_crossing(t, data["v(clk)"], half, False, clock, cycle.end)
        wl = first_crossing(t, line, half, True, clock, cycle.end)
        rwl = first_crossing(t, data["v(xdut.rwl)"], half, True, clock, cycle.end)
        sae = first_crossing(t, data["v(xdut.sae)"], half, True, clock, cycle.end)
        pre = first_crossing(t, data["v(xdut.pre_n)"], half, True, cycle.start, cycle.end)
        clken = first_crossing(t, data["v(xdut.clken)"], half, True, cycle.start, cycle.end)

        # falling edges, SAE's after its rise and the others after the clock fall
        sae_fall = first_crossing(t, data["v(xdut.sae)"], half, False, sae)
        rwl_fall = first_crossing(t, data["v(xdut.rwl)"], half, False, clock_fall)
        clken_fall = first_crossing(t, data["v(xdut.clken)"], half, False, clken, cycle.end)
        figures = {
            "clk_to_wl": wl - clock, "clk_to_rwl": rwl - clock, "rwl_to_sae": sae - rwl,
            "wl_to_sae": sae - wl, "clk_to_pre": pre - clock, "clk_to_clken": clken - clock,
            "clken_to_wl": wl - clken, "clken_to_sae": sae - clken,
            "sae_high": sae_fall - sae,
            "sae_to_clken_fall": clken_fall - sae,
            "clk_fall_to_wl": first_crossing(t, line, half, False, clock_fall) - clock_fall,
            "clk_fall_to_rwl": rwl_fall - clock_fall,
            "rwl_fall_to_pre": first_crossing(t, data["v(xdut.pre_n)"], half, False, rwl_fall) - rwl_fall,
            "clk_fall_to_pre": first_crossing(t, data["v(xdut.pre_n)"], half, False, clock_fall) - clock_fall,
        }
        for name, value in figures.items():
            rows[name].append(value)
    if not rows["clk_to_wl"]:
        raise MeasurementError("no read cycle in the short run")

    # write enable's fall after the clock fall
    for cycle in (cycle for cycle in cycles if cycle.op == "write"):
        clock = first_crossing(t, data["v(clk)"], half, True, cycle.start, cycle.end)
        clock_fall = first_crossing(t, data["v(clk)"], half, False, clock, cycle.end)
        rows["clk_fall_to_wen"].append(first_crossing(t, data["v(xdut.wen)"], half, False, clock_fall) - clock_fall)
    if not rows["clk_fall_to_wen"]:
        raise MeasurementError("no write cycle in the short run")
    return {name: float(np.mean(values)) for name, values in rows.items()}


def clken_step_text(lead, low, tail):
    """The slice deck's CLKEN step down to low (minus the run's supply), rising the macro's
    CLKEN-to-SAE lead before each SAE rise and falling the macro's SAE-to-CLKEN-fall tail
    after it; times in s, each between 50 % points."""
    if not lead > 0:
        raise MeasurementError(f"CLKEN rises {-lead / NS:.3f} ns after SAE in the short run")
    if not tail > 0:
        raise MeasurementError(f"CLKEN falls {-tail / NS:.3f} ns before SAE rises in the short run")
    rises = [rise - lead / NS - 0.04 for rise in SAE_RISES_NS]
    falls = [rise + tail / NS - 0.04 for rise in SAE_RISES_NS]
    if min(rises[0] - CLKEN_FIRST_FALL_NS, rises[1] - falls[0]) < CLKEN_LOW_MIN_NS:
        raise MeasurementError(f"CLKEN leads SAE by {lead / NS:.3f} ns and trails it by {tail / NS:.3f} ns, "
                               f"which leaves less than the slice deck's {CLKEN_LOW_MIN_NS} ns of CLKEN low")
    return CLKEN_STEP.format(low=low, rise1=f"{rises[0]:.4f}", rise1_end=f"{rises[0] + 0.08:.4f}",
                             fall1=f"{falls[0]:.4f}", fall1_end=f"{falls[0] + 0.08:.4f}",
                             rise2=f"{rises[1]:.4f}", rise2_end=f"{rises[1] + 0.08:.4f}",
                             fall2=f"{falls[1]:.4f}", fall2_end=f"{falls[1] + 0.08:.4f}")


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


# wordline to Q at five SAE timings, the drawn slice against the model

# The deck is slice_read's fixtures around the drawn slice: a wordline driver loaded as a
# full row, four columns of 16 cells with precharge, the bias and the SAE driver. Times are
# whole picoseconds. CLKEN is high first as through the macro's reset, with VBN from 0 V,
# then each read raises it the macro's CLKEN-to-wordline lead before the wordline and drops
# it as long after SAE's rise as the macro does, and VBN holds between reads as in the macro.
# Precharge lets go the macro's lead before the wordline too.
SAE_TIMINGS_PS = [0, 250, 500, 750, 1_000]
# A first read, left out of the comparison, leaves the latch and the stage nodes as a read
# does in the macro. Without it the first compared read started from the deck's initial
# condition and took 0.1 ns (tt) to 0.2 ns (ss) longer than the same read after others.
WARM_UP = (3, 1_000)
WARM_UP_READS = 1
TIMING_PERIOD = 6_500
# CLKEN's first window charges VBN from 0 V before the first read, as a reset does. It lasts
# four cycles, so that VBN has settled at every corner, where one reset cycle of the macro
# leaves it some 5 to 10 % short at tt.
TIMING_CHARGE = (300, 25_500)
TIMING_CHARGE_CYCLES = 4
TIMING_WL_IN = 1_300
TIMING_CLK_FALL = 4_200
TIMING_WL_OFF = 4_400
TIMING_PRECHARGE = 4_600
TIMING_JUDGE_BEFORE_END = 100
# Input 50 % to output 50 % of the wordline and SAE drivers with their loads, from runs of
# this deck at tt_1p20V_27C, each scaled to a short run's clock to wordline of 0.498 ns. At
# another corner both scale with the short run's clock to wordline. The deck measures the
# edges that it gets, and the model runs on those. The SAE driver's first gate is the NAND
# of its pulse, 31 ps slower than the inverter before it at tt.
WL_DRIVER_PS = 105
SAE_DRIVER_PS = 200
DRIVER_CLK_TO_WL = 0.498e-9
# An edge of the deck may land this far from its aim before the deck is refused.
TIMING_TOLERANCE = 40e-12
# VBN counts as settled at the end of the charge when it moved less than this share in its last ns.
SETTLED_DRIFT = 0.01
TIMING_SOURCES = ["model/sram_read_model.sv", "model/sae_timing_bench.sv"]
TIMING_WAVES = "model_sae_timing.txt"

TIMING_DECK = """model: drawn slice with its fixtures, wordline to Q at five SAE timings, the bias held as in the macro
.include {header}
.include {netlist}

* supply
VDD VDD 0 {{vdd}}

* bench logic through {ohms} ohm with {edge} ps edges; CLKEN {clken_lead} ps and precharge {pre_lead} ps
* before the wordline's 50 %, as in the short macro run
{stimulus}

* wordline driver loaded by the full row, unselected wordlines held low
XWLD WL_IN WL VDD 0 wl_driver
CWL WL 0 {wordline_ff}f
VWLOFF WLOFF 0 0

{array}
* tail bias with the other three slices' tails and wire
XBIAS CLKEN VBN VDD 0 bias
CVBN VBN 0 {vbn_ff}f

* sense enable with the other three slices' switches and wire
XSAED SAE_IN SAE VBN VDD 0 sae_driver
CSAE SAE 0 {sae_ff}f

* slice under test
XSLICE {bitlines} {selects} PRE_N SAE VBN WEN DIN Q VDD 0 slice
CQ Q 0 {q_ff}f

* cells, latch and VBN from their start; the latch holds the opposite of the first read
{ics}

* KLU, a fifth less CPU time than Sparse 1.3 here
.option klu

.control
tran 50p {stop}p
set wr_vecnames
set wr_singlescale
wrdata {waves} v(wl) v(sae) v(q) v(clken) v(vbn) v(pre_n)
.endc
.end
"""


def timing_plan():
    """Each read as (column, SAE timing in ps, expected bit): the warm-up read, then two reads a
    timing, the bit alternating."""
    plan = [(WARM_UP[0], WARM_UP[1], slice_read.ROW_DATA[WARM_UP[0]])]
    for index in range(2 * len(SAE_TIMINGS_PS)):
        column = index % slice_read.COLUMNS
        plan.append((column, SAE_TIMINGS_PS[index // 2], slice_read.ROW_DATA[column]))
    for before, after in zip(plan, plan[1:]):
        if before[2] == after[2]:
            raise MeasurementError("two reads of the SAE timing deck in a row expect the same bit")
    return plan


def read_start(index):
    """Start of a read's cycle in ps, after the charge's cycles."""
    return (index + TIMING_CHARGE_CYCLES) * TIMING_PERIOD


def driver_delays(clk_to_wl):
    """The wordline and SAE drivers' delays in the deck in ps, scaled from tt by the short run's clock to wordline."""
    if not (math.isfinite(clk_to_wl) and clk_to_wl > 0):
        raise MeasurementError(f"the short run's clock to wordline is {clk_to_wl}")
    scale = clk_to_wl / DRIVER_CLK_TO_WL
    return int(round(WL_DRIVER_PS * scale)), int(round(SAE_DRIVER_PS * scale))


def lead_ps(lead, name, wl_driver=WL_DRIVER_PS):
    """A lead before the wordline in s as whole ps, which must be positive and fit the cycle."""
    if not (math.isfinite(lead) and 0 < lead < (TIMING_WL_IN + wl_driver - slice_read.EDGE) * 1e-12):
        raise MeasurementError(f"{name} leads the wordline by {lead / NS:.3f} ns, outside the deck's cycle")
    return int(round(lead * 1e12))


def tail_ps(tail, wl_driver=WL_DRIVER_PS):
    """CLKEN's fall after SAE's rise in s as whole ps, which must come before the latest SAE's fall."""
    latest = TIMING_CLK_FALL - TIMING_WL_IN - wl_driver - SAE_TIMINGS_PS[-1] - slice_read.EDGE
    if not (math.isfinite(tail) and 0 < tail < latest * 1e-12):
        raise MeasurementError(f"CLKEN falls {tail / NS:.3f} ns after SAE rises, outside the deck's cycle")
    return int(round(tail * 1e12))


def timing_stimulus(plan, clken_lead, pre_lead, drivers=(WL_DRIVER_PS, SAE_DRIVER_PS), clken_tail=0):
    """PWL sources of the SAE timing deck, leads, driver delays and CLKEN's fall after SAE's
    rise in ps; every level edge's middle lands on its aim."""
    wl_driver, sae_driver = drivers
    half_edge = slice_read.EDGE // 2
    wordlines = [read_start(k) + TIMING_WL_IN for k in range(len(plan))]
    aims = [start + half_edge + wl_driver for start in wordlines]
    clken = [TIMING_CHARGE] + [(aim - clken_lead - half_edge, aim + lag + clken_tail - half_edge)
                               for aim, (_, lag, _) in zip(aims, plan)]
    precharge = [(aim - pre_lead - half_edge, read_start(k) + TIMING_PRECHARGE) for k, aim in enumerate(aims)]
    sense = [(aim + lag - sae_driver - half_edge, read_start(k) + TIMING_CLK_FALL)
             for k, (aim, (_, lag, _)) in enumerate(zip(aims, plan))]
    lines = []
    lines += slice_read.pwl("CLKEN", "CLKEN", slice_read.pulses(clken))
    lines += slice_read.pwl("PRE", "PRE_N", slice_read.pulses(precharge))
    lines += slice_read.pwl("WL", "WL_IN", slice_read.pulses([(start, start - TIMING_WL_IN + TIMING_WL_OFF)
                                                              for start in wordlines]))
    lines += slice_read.pwl("SAE", "SAE_IN", slice_read.pulses(sense))

    # column selects change at the start of each cycle, with precharge on
    for column in range(slice_read.COLUMNS):
        windows = [(read_start(k), read_start(k + 1)) for k, (chosen, _, _) in enumerate(plan) if chosen == column]
        lines += slice_read.pwl(f"CSEL{column}", f"CSEL{column}", slice_read.pulses(windows))
        high = [(0, "{vdd}")]
        for rise, fall in windows:
            high += [(rise, "{vdd}"), (rise + slice_read.EDGE, "0"), (fall, "0"), (fall + slice_read.EDGE, "{vdd}")]
        lines += slice_read.pwl(f"CSELB{column}", f"CSELB{column}", high)
    ohms = slice_read.SOURCE_OHMS
    lines += ["VWEN WEN_SRC 0 0", f"RWEN WEN_SRC WEN {ohms}", "VDIN DIN_SRC 0 0", f"RDIN DIN_SRC DIN {ohms}"]
    return lines


def timing_deck_text(header, netlist, plan, clken_lead, pre_lead, drivers=(WL_DRIVER_PS, SAE_DRIVER_PS),
                     clken_tail=0.3e-9):
    """The SAE timing deck; leads in s before the wordline's 50 %, driver delays in ps, and
    CLKEN's fall after SAE's rise in s."""
    clken_ps = lead_ps(clken_lead, "CLKEN", drivers[0])
    pre_ps = lead_ps(pre_lead, "precharge's release", drivers[0])
    columns = slice_read.COLUMNS
    array = []
    for column in range(columns):
        array.append(f"* column {column} and its precharge")
        for row in range(slice_read.ROWS):
            wordline = "WL" if row == slice_read.READ_ROW else "WLOFF"
            array.append(slice_read.cell_line(f"XC{row}_{column}", f"BL{column}", f"BLB{column}", wordline))
        array += [f"XPRE{column} BL{column} BLB{column} PRE_N VDD precharge",
                  f"CBL{column} BL{column} 0 {slice_read.BITLINE_WIRE_FF}f",
                  f"CBLB{column} BLB{column} 0 {slice_read.BITLINE_WIRE_FF}f", ""]
    array.append("* the other cells of the row, each on its own precharged bitline pair")
    for index in range(slice_read.OTHER_CELLS):
        array += [slice_read.cell_line(f"XO{index}", f"OBL{index}", f"OBLB{index}", "WL"),
                  f"XOPRE{index} OBL{index} OBLB{index} PRE_N VDD precharge",
                  f"COBL{index} OBL{index} 0 {slice_read.OTHER_BITLINE_FF}f",
                  f"COBLB{index} OBLB{index} 0 {slice_read.OTHER_BITLINE_FF}f"]
    ics = []
    for name, bit in slice_read.cell_states().items():
        q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
        net_q, net_qb = slice_read.storage_nets(name)
        ics.append(f".ic v({net_q})={q} v({net_qb})={qb}")
    q, qb = ("0", "{vdd}") if plan[0][2] else ("{vdd}", "0")
    ics += [f".ic v(q)={q} v(xslice.qb)={qb}", ".ic v(vbn)=0"]
    return TIMING_DECK.format(
        header=header, netlist=netlist, ohms=slice_read.SOURCE_OHMS, edge=slice_read.EDGE,
        clken_lead=clken_ps, pre_lead=pre_ps,
        stimulus="\n".join(timing_stimulus(plan, clken_ps, pre_ps, drivers, tail_ps(clken_tail, drivers[0]))),
        wordline_ff=slice_read.WORDLINE_WIRE_FF, array="\n".join(array), vbn_ff=slice_read.VBN_OTHER_FF,
        sae_ff=slice_read.SAE_OTHER_FF, q_ff=slice_read.Q_LOAD_FF,
        bitlines=" ".join(f"BL{c} BLB{c}" for c in range(columns)),
        selects=" ".join(f"CSEL{c}" for c in range(columns)) + " " + " ".join(f"CSELB{c}" for c in range(columns)),
        ics="\n".join(ics), stop=read_start(len(plan)), waves=TIMING_WAVES)


def bias_start(data, supply):
    """VBN's settled level and its rise from CLKEN's 50 % to 90 % of that level, in the charge."""
    t = data["time"]
    rise = first_crossing(t, data["v(clken)"], supply / 2, True, 0.0, read_start(0) * 1e-12)
    fall = first_crossing(t, data["v(clken)"], supply / 2, False, rise, read_start(0) * 1e-12)
    level = value_at(t, data["v(vbn)"], fall)
    if not 0 < level < supply:
        raise MeasurementError(f"VBN is {level:.3g} V when CLKEN falls after the charge")
    drift = abs(level - value_at(t, data["v(vbn)"], fall - NS)) / level
    if drift > SETTLED_DRIFT:
        raise MeasurementError(f"VBN still moved {100 * drift:.1f} % in the charge's last ns")
    start = value_at(t, data["v(vbn)"], rise)
    if start > 0.5 * level:
        raise MeasurementError(f"VBN is already at {start:.3g} V when CLKEN first rises")
    return level, first_crossing(t, data["v(vbn)"], 0.9 * level, True, rise, fall) - rise


def timing_reads(data, plan, supply):
    """Edges and wordline-to-Q delay of each read of the SAE timing deck, times in s.

    Each read is judged on Q at its cycle's end and timed at Q's last 50 % crossing toward
    its bit after the wordline. A read that ends wrong, or whose Q does not move, fails.
    """
    for name in ("time", "v(wl)", "v(sae)", "v(q)", "v(clken)", "v(vbn)", "v(pre_n)"):
        if name not in data:
            raise MeasurementError(f"the SAE timing run has no {name}")
    t = data["time"]
    half = supply / 2
    if t[-1] < (read_start(len(plan)) - TIMING_JUDGE_BEFORE_END) * 1e-12:
        raise MeasurementError(f"the SAE timing run stops at {t[-1]:.3e} s, before its last read is judged")
    reads = []
    for index, (_, lag, bit) in enumerate(plan):
        start = read_start(index) * 1e-12
        judge = (read_start(index + 1) - TIMING_JUDGE_BEFORE_END) * 1e-12
        edges = {}
        for name, vector in (("wl", "v(wl)"), ("sae", "v(sae)"), ("clken", "v(clken)"), ("pre_n", "v(pre_n)")):
            edges[f"{name}_rise"] = first_crossing(t, data[vector], half, True, start, judge)
            edges[f"{name}_fall"] = first_crossing(t, data[vector], half, False, edges[f"{name}_rise"])
        if abs(edges["sae_rise"] - edges["wl_rise"] - lag * 1e-12) > TIMING_TOLERANCE:
            raise MeasurementError(f"read {index + 1}: SAE rises {(edges['sae_rise'] - edges['wl_rise']) / NS:.3f} ns "
                                   f"after the wordline, not {lag / 1e3:.3f} ns")
        final = value_at(t, data["v(q)"], judge)
        if (final > half) != bool(bit):
            raise MeasurementError(f"read {index + 1} of the SAE timing deck ends at Q = {final:.3f} V, "
                                   f"not {bit}")
        crossing = last_crossing(t, data["v(q)"], half, bool(bit), edges["wl_rise"], judge)
        reads.append({**edges, "judge": judge, "bit": bit, "lag_ps": lag,
                      "wl_to_q": crossing - edges["wl_rise"],
                      "vbn_at_sae": value_at(t, data["v(vbn)"], edges["sae_rise"])})
    return reads


def check_leads(reads, clken_lead, pre_lead, clken_tail):
    """Raise unless every read of the deck raised CLKEN and let precharge go at the short run's
    leads before the wordline, and dropped CLKEN at its tail after SAE's rise."""
    for index, read in enumerate(reads, start=1):
        found = {"CLKEN's lead": read["wl_rise"] - read["clken_rise"],
                 "precharge's lead": read["wl_rise"] - read["pre_n_rise"],
                 "CLKEN's fall after SAE's rise": read["clken_fall"] - read["sae_rise"]}
        for name, aim in zip(found, (clken_lead, pre_lead, clken_tail)):
            if abs(found[name] - aim) > TIMING_TOLERANCE:
                raise MeasurementError(f"read {index}: {name} is {found[name] / NS:.3f} ns in the deck, "
                                       f"{aim / NS:.3f} ns in the short run")


def timing_sequence_text(charge, reads):
    """The model's SAE timing bench events as an include: the slice deck's edges in ns."""
    lines = ["// Events of the model's SAE timing bench, the slice deck's 50 % edges, generated by",
             "// sram_meas (python3 -m sram_meas.model_bench)", "task automatic load_events;",
             f"    charge_rise = {charge[0] / NS:.5f}; charge_fall = {charge[1] / NS:.5f};"]
    for k, read in enumerate(reads):
        fields = [f"bits[{k}] = {read['bit']};"]
        for name in ("clken", "pre_n", "wl", "sae"):
            fields.append(f"{name}_rise[{k}] = {read[name + '_rise'] / NS:.5f};")
            fields.append(f"{name}_fall[{k}] = {read[name + '_fall'] / NS:.5f};")
        fields.append(f"judge[{k}] = {read['judge'] / NS:.5f};")
        lines.append("    " + " ".join(fields))
    lines += [f"    reads = {len(reads)};", "endtask"]
    return "\n".join(lines) + "\n"


def model_timing_delays(text, count):
    """The model's wordline-to-Q delay of each read in s, from the SAE timing bench's text."""
    figures = read_figures(text)
    wrong = re.findall(r"^read (\d+) wrong", text, re.MULTILINE)
    if wrong:
        raise MeasurementError(f"the model read {len(wrong)} of the SAE timing reads wrong (read {wrong[0]})")
    delays = []
    for k in range(count):
        name = f"wl_to_q_{k + 1}_ns"
        if name not in figures:
            raise MeasurementError(f"the model's SAE timing bench printed no {name}")
        if not figures[name] > 0:
            raise MeasurementError(f"{name} = {figures[name]} is not positive")
        delays.append(figures[name] * NS)
    return delays


def run_timing_model(folder, include, charge, reads):
    """The read path model on the slice deck's edges; its wordline-to-Q delay of each read in s."""
    sequence = folder / "model_sae_timing_sequence.svh"
    sequence.write_text(timing_sequence_text(charge, reads))
    executable = folder / "model_sae_timing.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), "-I", str(include.parent.resolve()),
               "-I", str(sequence.parent.resolve()), f"-DPARAMETERS=\"{include.name}\"",
               f"-DSEQUENCE=\"{sequence.name}\"", "-s", "sae_timing_bench"] + [str(ROOT / source)
                                                                                for source in TIMING_SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the SAE timing bench: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=folder)
    (folder / "model_sae_timing_model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"\b(fatal|error)\b", ran.stdout + ran.stderr, re.IGNORECASE):
        raise MeasurementError(f"the SAE timing bench failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return model_timing_delays(ran.stdout, len(reads))


def worst_by_timing(lags, delays):
    """The longest delay at each SAE timing, in order of the timings."""
    if len(lags) != len(delays) or not lags:
        raise MeasurementError(f"{len(lags)} timings for {len(delays)} delays")
    worst = {}
    for lag, delay in zip(lags, delays):
        if not (delay is not None and delay > 0):
            raise MeasurementError(f"a read at SAE +{lag} ps has no delay")
        worst[lag] = max(worst.get(lag, 0.0), delay)
    return dict(sorted(worst.items()))


def timing_errors(slice_delays, model_delays):
    """Each timing's model error against the slice in absolute percent, and the worst of them."""
    if set(slice_delays) != set(model_delays) or not slice_delays:
        raise MeasurementError("the slice and the model were not read at the same SAE timings")
    errors = {lag: access_error(model_delays[lag], slice_delays[lag]) for lag in slice_delays}
    return errors, max(errors.values())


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


def cpu_seconds():
    """User and system time of this process and of the simulators that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = cpu_seconds()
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

    # the drawn slice with its fixtures at five SAE timings, the bias as the macro has it
    say("model: drawn slice at five SAE timings, CLKEN and precharge at the macro's leads")
    plan = timing_plan()
    clken_tail = delays["sae_to_clken_fall"]
    leads = (delays["clken_to_wl"], delays["clk_to_wl"] - delays["clk_to_pre"])
    ngspice(folder, "model_sae_timing.sp", timing_deck_text(header_path, netlist, plan, *leads,
                                                            driver_delays(delays["clk_to_wl"]), clken_tail))
    timing_data = read_wrdata(folder / TIMING_WAVES)
    bias_level, bias_rise = bias_start(timing_data, supply)
    charge = (first_crossing(timing_data["time"], timing_data["v(clken)"], supply / 2, True),)
    charge += (first_crossing(timing_data["time"], timing_data["v(clken)"], supply / 2, False, charge[0]),)
    slice_reads = timing_reads(timing_data, plan, supply)
    check_leads(slice_reads, *leads, clken_tail)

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
                                   clken_step=clken_step_text(delays["clken_to_sae"], low, clken_tail))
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
                                                           sweeps=sweeps_text(name), seed=seed))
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
        "BIAS_LEVEL": bias_level,
        "BIAS_RISE_NS": bias_rise / NS,
    }
    for name in EDGE_DELAYS:
        parameters[f"{name.upper()}_NS"] = delays[name] / NS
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

    # the model on the slice deck's edges
    say("model: the real-number model on the SAE timing deck's edges")
    model_delays = run_timing_model(folder, include, charge, slice_reads)[WARM_UP_READS:]
    compared = slice_reads[WARM_UP_READS:]
    lags = [read["lag_ps"] for read in compared]
    slice_worst = worst_by_timing(lags, [read["wl_to_q"] for read in compared])
    model_worst = worst_by_timing(lags, model_delays)
    errors, worst_error = timing_errors(slice_worst, model_worst)

    report("access_error_pct", access_error(figures["model_access_ns"], transistor_access / NS))
    report("sae_timing_error_pct", worst_error)
    for lag in slice_worst:
        report(f"slice_wl_to_q_sae{lag}ps_ns", slice_worst[lag] / NS)
        report(f"model_wl_to_q_sae{lag}ps_ns", model_worst[lag] / NS)
        report(f"sae_timing_error_sae{lag}ps_pct", errors[lag])
    report("sae_timing_lag_min_ps", min(read["sae_rise"] - read["wl_rise"] for read in compared) * 1e12)
    report("sae_timing_lag_max_ps", max(read["sae_rise"] - read["wl_rise"] for read in compared) * 1e12)
    report("sae_timing_clken_to_wl_ps", min(read["wl_rise"] - read["clken_rise"] for read in compared) * 1e12)
    report("sae_timing_vbn_at_sae_pct", 100 * min(read["vbn_at_sae"] for read in compared) / bias_level)
    report("vbn_mv", bias_level * 1e3)
    report("vbn_rise_ps", bias_rise * 1e12)
    report("transistor_access_ns", transistor_access / NS)
    report("transistor_access_rise_ns", macro.worst_access(reads, True) / NS)
    report("transistor_access_fall_ns", macro.worst_access(reads, False) / NS)
    for name, value in figures.items():
        report(name, value)
    report("cell_read_ua", currents[1] * 1e6)
    report("sense_capacitance_ff", capacitance * 1e15)
    report("split_start_ps", split_start * 1e12)
    report("clk_to_wl_ns", delays["clk_to_wl"] / NS)
    for name in EDGE_DELAYS[1:]:
        report(f"{name}_ps", delays[name] * 1e12)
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
    say(f"model: done, {cpu_seconds() - started:.1f} s of CPU in this process and its simulators")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
