# sram64x4 datasheet

sram64x4 is a 256-bit single-port static RAM macro, 64 words of 4 bits, on IHP SG13G2
with the kit's 1.2 V sg13_lv devices. You clock it at up to 100 MHz from a supply of 1.08
to 1.32 V, between -40 and 125 C. It reads through a timing-insensitive sense chain: three
low-gain differential stages follow the bitline split as it grows and a static latch with
hysteresis commits the result, so a read does not depend on when sense enable fires and no
margin for the sense amplifier's offset is waited out. There is no trim.

This page tells you how to connect and operate the macro, under which conditions its
figures hold, and what was measured. Each figure names the run that made it and says
whether it came from the real-number model, from the schematic, or from the schematic with
the drawn bit slice's extracted netlist ("extracted").

## Features

| Item | Value |
|---|---|
| Organisation | 64 words x 4 bits, one 16 x 16 array of 6T cells |
| Access | one read or one write per clock cycle, read on every cycle that is not a write |
| Clock | up to 100 MHz, 50 % duty, all inputs registered on the rising edge |
| Supply | 1.08 to 1.32 V at the source, through 1 ohm and 1 nH |
| Temperature | -40 to 125 C |
| Output load | 10 fF on each Q |
| Sense path | three gain stages and a hysteretic latch, no sense timing to trim |
| On-macro decoupling | 8.1 pF MIM in series with 33 ohm (damped supply tank) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | Clock. A, WE and D are registered on its rising edge; the access runs while CLK is high and ends at its falling edge. |
| A[5:0] | input | Word address. A[5:2] selects the row and A[1:0] the column within each group of four columns. |
| WE | input | Write enable, high for a write. Every cycle with WE low is a read. |
| D[3:0] | input | Write data, registered on the rising edge of CLK. |
| RST_N | input | Reset, active low. While it is low, precharge stays on and every enable stays low. |
| Q[3:0] | output | Read data. Q changes only on a read and holds its value through writes, idle cycles and reset. |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

Each input pin sees two inverters of the macro (inbuf), about 3 fF of gate and wire.
Bit i of a word lives in columns 4i to 4i+3 of the array.

## Operation

### Read

You set A and WE low before the rising edge of CLK. On the rising edge the sequencer
registers them, lifts precharge, enables the bias (CLKEN), and raises the word line enable.
The control block waits until the row predecode has settled before it lets the addressed
word line rise, then raises sense enable (SAE) after the far-end word line of a row
replica. The selected cells pull one line of each column pair, the column multiplexer
passes the addressed column to the sense line pair, and the three stages amplify the split
until the latch trips. Q is valid the access time after the rising edge of CLK. On the
falling edge SAE falls first, then the word line, then precharge turns back on. Q holds.

### Write

You set A, D and WE high before the rising edge. The sequencer raises the write enable
(WEN) instead of SAE, the write driver pulls the bitline of the addressed column low
through the multiplexer, and the cell flips while CLK is high. Q keeps the value of the
last read.

### Reset

Hold RST_N low for at least one rising edge of CLK. The enables go low at once, precharge
turns on, and the address and data registers clear on the next rising edge. A reset that
falls in the middle of a read or a write ends it cleanly: the cells outside an aborted
write keep their data (rows reset_reads and reset_disturb).

### Standby

Hold CLK low. Precharge stays on, the bias and the sense stages draw no current, and the
cells and Q keep their values.

### Timing

```
            rise                    fall                    rise
CLK     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾
A,WE,D  ==X=======================================X=================   change 2.5 ns before the rise
PRE_N   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾   precharge off while high
WL      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾   after the predecode settles
SAE     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/   read only, after the far-end WL
WEN     _________________________________________________________   write only, in place of SAE
Q       ======================X==================================   valid the access time after the rise
```

The benches drive every input through 100 ohm with 100 ps edges, change A, WE and D 2.5 ns
before the rising edge of CLK, and keep them until 2.5 ns before the next one. The pins'
setup and hold times are not characterised beyond that.

## Conditions

| Condition | Value |
|---|---|
| Supply at the source | 1.08, 1.20 and 1.32 V, through 1 ohm and 1 nH in series |
| Supply ripple (ripple bench) | 100 mV peak to peak square wave at 200 MHz with 100 ps edges, centred on the supply |
| Temperature | -40, 27 and 125 C |
| Corners | tt_1p20V_27C, ss_1p08V_125C (also at -40 C), ff_1p32V_m40C (standby also at 125 C), sf_1p08V_m40C, fs_1p08V_125C |
| Mismatch | the kit's mismatch models, 30 fixed-seed samples where a row names them |
| Clock | 100 MHz, 50 % duty, 100 ps edges |
| Inputs | 100 ohm source, 100 ps edges |
| Output load | 10 fF on each Q |

## Results

Every figure in this table comes from one run of `.ci/run` on a clean clone of commit
3b0db1d with an empty HOME (`signoff run` on both configurations), unless the row names
another run. "Extracted" means the macro with the drawn slice's extracted netlist and
every other block as schematic with estimated wire loads; "schematic" means a block bench
on the schematic; "model" means the real-number model. A worst value is the worst over
the corners that the row names; mismatch rows use 30 fixed-seed samples.

| Figure | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Read access, clock 50 % to Q 50 % | worst over the five corners, ss_1p08V_125C | 2.978 ns | at most 3.5 ns | extracted |
| Read access | tt_1p20V_27C | 1.847 ns (1.211 ns at ff_1p32V_m40C) | | extracted |
| Read access | ss, 1.08 V, -40 C | 2.787 ns | at most 3.5 ns | extracted |
| Read access with SAE 1 ns late | ss_1p08V_125C, clock to wordline plus wordline to Q | 3.741 ns | goal 3.5 ns, missed | extracted |
| Bits read right, checkerboard and inverse | every corner and ss at -40 C | 128 of 128 | 128 | extracted |
| Reads right at five SAE timings | every corner, and 30 mismatch samples at tt | 10 of 10 | 10 | extracted |
| Read current, continuous reads at 100 MHz | tt_1p20V_27C, sequencer excluded | 0.2948 mA | at most 0.3 mA | extracted |
| Standby current | ff_1p32V_m40C at 125 C | 5.49 uA | stretch 2 uA, missed | extracted |
| Reads right under 100 mV, 200 MHz supply ripple | every corner | 64 of 64 | 64 | extracted |
| Access growth under that ripple | worst, sf_1p08V_m40C | 8.41 % | at most 15 % | extracted |
| Read static noise margin | worst of 30 samples, fs_1p08V_125C | 169.8 mV | at least 120 mV | schematic |
| Cell read current | ss_1p08V_125C | 33.9 uA | at least 15 uA | schematic |
| Write time, wordline rise to cell flip | worst, ss_1p08V_125C | 0.567 ns | at most 1.5 ns | schematic |
| Sense stage gains | worst over corners | 3.12 to 4.31 | 3 to 6 | schematic |
| Stage 1 input offset sigma | tt_1p20V_27C, 30 seeds | 7.39 mV | at most 10 mV | schematic (model bench) |
| Latch hysteresis against the stage-3 swing | worst corner | 8.4 % | at most 40 % | schematic |
| Supply tank Q | tt and ff_1p32V_m40C | 0.699 | at most 1.5 | extracted |
| Supply droop during reads | worst, ff_1p32V_m40C | 43.9 mV | at most 60 mV | extracted |
| Largest unselected wordline excursion | worst, ff_1p32V_m40C | 5.4 mV | at most 100 mV | extracted |
| Reads right after a reset late in an access | ss and ff | 8 of 8, no other cell disturbed | 8 | extracted |
| Model access against transistor access | tt_1p20V_27C | 1.04 % | at most 10 % | model and extracted |
| Sequencer benches, reset test, glitch check | Icarus | 0 failures | 0 | logic |
| Sequencer routed, setup slack | slow Liberty, 5 % derate | -0.234 ns | at least 0, missed | flow |
| Sequencer routed, hold slack, route violations | slow, typical and fast | 1.989 ns, 0 | at least 0, 0 | flow |

The misses are in `signoff/pending` with their causes: the late-SAE goal and the
sequencer's setup slack both stand after four recorded attempts each
(`doc/failures.rst`). The setup slack is the flow's figure with an ideal clock edge on
the sequencer's pin; the sequencer's root clock buffer costs 0.14 ns of it and keeps
the macro's clock input buffer at 11 fF, which frees some 7 uA of read current and
makes the macro's clock to wordline sooner.

## Curves

Each curve names its run. The butterfly and the delay against SAE timing are drawn by
`scripts/plots.py` from the run folders of the CI run of ca2dfc5, whose figures are those
of the results table but for the model's agreement.

### Access against supply and temperature

![Access against supply and temperature](access_sweep.png)

`make access-sweep` on commit 9046f52 ran the macro bench at tt transistors at 1.08, 1.20
and 1.32 V and at -40, 27 and 125 C, with the slice extracted and the sequencer as RTL
(`doc/records/access_sweep.md`). Access runs from 1.64 ns (1.32 V, -40 C) to 2.62 ns
(1.08 V, 125 C), and every one of the 128 bits of each run was read right. The slow corner
adds about 0.7 ns to the tt figure at 1.08 V and 125 C (results table), of which the routed
sequencer, not yet in that sweep, brings some 0.3 ns.

### Read butterfly

![Read butterfly](snm_butterfly.png)

The butterfly of one mismatch sample at fs_1p08V_125C, the corner of the read SNM row, from
the `snm` bench (schematic cell).

### Read delay against sense enable timing

![Slice delay against SAE timing](sense_delay.png)

The `slice_read` bench fires SAE at 0, 0.25, 0.5, 0.75 and 1 ns after the wordline and
reads a 0 and a 1 at each, on the extracted slice. The plot shows the slower of the two
reads at each timing and corner. The delay stays within about 0.2 ns while SAE fires up to
0.5 ns late, and then grows by less than the lag, since the split that SAE meets is
larger. This bench enables the bias 0.12 to 0.19 ns before the wordline, closer than the
macro's own spacing of 0.27 ns or more, so its delays are longer than the macro's.

### Offset yield on the model

![Offset yield](records/offset_yield.png)

`make offset-yield` on commit 964a2ef, with model parameters from the model bench on
cf72658 (`make model-parameters`, the design of the results table), reads a 1 and a 0 at five SAE timings for each of 10,000 offset draws
from the sigmas that the model bench measured, at tt and at ss (`doc/records/offset_yield.md`).
No read of the 100,000 at either corner was wrong. These figures come from the model, whose
stage offsets are those of the schematic sense chain.

### Ripple frequency on the model

![Ripple sweep](records/ripple_sweep.png)

`make ripple-sweep` on commit 84094ee (the same parameters) puts a 100 mV peak-to-peak square ripple from 10 MHz to 1 GHz on the
model's read path (`doc/records/ripple_sweep.md`). No read was wrong, and access grew by
1.4 to 1.7 % at tt and 2.0 % at ss. The model holds the clock-to-wordline delay
at its measured value, so these figures leave out the decoder's share. The transistor
`ripple` bench at 200 MHz, which includes it, measured up to 8.41 % (results table).

### March C-

`make march` on commit e1ccf5a (the same parameters) runs the full March C- over all 64 addresses on the model of the whole macro
(`doc/records/march.md`): 1280 of 1280 bits right at tt and at ss. The same march was not
run on transistors. At about 640 cycles it would take some ten times the macro bench's
66 cycles, well over an hour of CPU at one corner.

### Layout of the bit slice

![Drawn slice](slice_layout.png)

One bit slice drawn by `layout/slice.py`, 47.1 by 24.1 um. Each stage's input pair is an
ABBA common centroid with dummies at its ends.

## What is not covered

These are the limits of what this page tells you. Each stands in `signoff/pending` or is
written down in the README.

- Read access with SAE 1 ns late (the goal `late_sae_access_ns`) is over 3.5 ns at the slow
  corner. The chain reads right at every SAE timing, but a late SAE costs access time.
- The sequencer's setup slack at the slow Liberty is negative against its 0.55 ns share of
  the access budget (row flow_setup), although the whole access still meets 3.5 ns.
- The bit slice's own sign-off row runs through a stand-in item, since the sign-off tool
  asks for layouts of the bench's fixtures (README).
- Stage 1's gain is 2.80 at ff transistors with 1.08 V and 125 C, below its own row of 3,
  a crossing outside the locked corners. The chain still reads there.
- Standby current, a stretch figure of 2 uA at ff and 125 C, is missed.
- Pin setup and hold times, noise, and the full March C- on transistors are not
  characterised. The whole-macro benches run the routed sequencer at zero delay with the
  flow's clock-to-output delay, so a glitch shows only in the logic bench's gate-level run.
- The model's figures hold the clock-to-wordline delay fixed under ripple, and its worst
  read edge (Q falling) is not the transistors' (Q rising).
