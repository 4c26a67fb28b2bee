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
| Clock | up to 100 MHz at 50 % duty, with A, WE and D taken at the rising edge (setup 1.5 ns, hold 0.3 ns) |
| Supply | 1.08 to 1.32 V at the source, through 1 ohm and 1 nH |
| Temperature | -40 to 125 C |
| Output load | 10 fF on each Q |
| Sense path | three gain stages and a hysteretic latch, no sense timing to trim |
| On-macro decoupling | 8.1 pF MIM in series with 33 ohm (damped supply tank) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | Clock. Its rising edge takes A, WE and D and starts the access. Clock gates inside the macro fire the wordline, release precharge and, on a read, enable the sense bias from this edge. The access ends at the falling edge. CLK held low is standby. |
| A[5:0] | input | Word address, taken at the rising edge of CLK. A[5:2] selects the row and A[1:0] the column within each group of four columns. A latch passes it while CLK is low and every wordline is off, and closes at the rising edge. |
| WE | input | Write enable, high for a write, latched as A is. Every access with WE low is a read. |
| D[3:0] | input | Write data, registered on the rising edge of CLK. |
| RST_N | input | Reset, active low. Its fall ends an access at once, in the order of a falling edge of CLK. While it is low no access starts, precharge stays on and the sense bias is on. Its rise is timed against the rising edge of CLK as A is. |
| Q[3:0] | output | Read data. Q changes only on a read and holds its value through writes, idle cycles and reset. |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

Each input pin sees two inverters of the macro (inbuf), about 3 fF of gate and wire.
Bit i of a word lives in columns 4i to 4i+3 of the array.

## Operation

### Read

You set A and WE low at least 1.5 ns before the rising edge of CLK and hold them for
0.3 ns after it. While CLK is low and every wordline is off, the sequencer's latches pass
A and WE, so the row predecode, the column select and the read level settle during the
low phase. The rising edge closes the latches. In the control block a clock gate ANDs
the clock with the access level, and the edge of that gate both lowers the wordline enable
(WLEN_B) and releases precharge, which lets go of the bitlines before any wordline reaches
10 % of the supply. On a read the clock also raises the bias enable (CLKEN). The bias has
held its output VBN on the stage tails' gates since the last read, so the tails are biased
when sense enable (SAE) rises, once the far-end wordline of a row replica (RWL) is high.
The selected cells pull one line of each column pair, the column multiplexer passes the
addressed column to the sense line pair, and the three stages amplify the split until the
latch trips. Q is valid the access time after the rising edge of CLK.

The bias enable (CLKEN) is on from the rising edge until the SAE driver's input rises,
just before SAE, so that the bias tops VBN up before each read and then leaves it to hold.
The SAE driver takes back the charge that SAE's edges put on VBN through the tails.

SAE is a pulse. Its driver ends it 2.4 ns after it rises at tt, 1.6 ns at ff_1p32V_m40C,
2.4 ns at sf_1p08V_m40C and 2.9 ns at ss, 1.08 V, -40 C, about twice the chain's slowest
time from SAE to a settled Q, or the falling edge ends it first. The latch's keeper then
holds Q, and the tails, most of a read's current, are off for the rest of the cycle.

On the falling edge SAE falls first, where its pulse has not already ended it. The
wordline enable waits until SAE is low, and the wordline and then RWL fall. Then precharge turns back on and the latches open for the
next address. Q holds.

### Write

You set A and D with WE high at least 1.5 ns before the rising edge and hold them for
0.3 ns after it. The sequencer registers D on the rising edge. The same gated clock edge
fires the wordline and releases precharge, and the write enable (WEN) rises in place of
SAE once RWL is high and one long inverter after it has switched, by which time the column
select and the registered data have settled. The
write driver pulls the bitline of the addressed column low through the multiplexer, and
the cell flips while CLK is high. On the falling edge WEN falls first, then the
wordline, then precharge turns on. CLKEN stays low on a write, and Q keeps the value of
the last read.

### Reset

RST_N low clears the sequencer's access level at once, so SAE and WEN fall, then the
wordline, then precharge turns on, in the order of a falling clock edge. A reset that
falls in the middle of a read or a write ends it cleanly, and the cells outside an aborted
write keep their data. The reset bench pulls RST_N low 3.5 ns into a read and into a write
(rows reset_reads and reset_disturb). The row and column latches keep their value while a
wordline may still be high and clear once they open with CLK and RWL low. The data
registers clear on the next rising edge. While RST_N is low no access starts, precharge
stays on, and CLKEN is high, so the bias charges VBN for the first read.

Hold RST_N low for at least two whole clock cycles (20 ns at 100 MHz) after power-up. The bias charges VBN and its hold capacitor from VSS in about 8 ns at tt and 14 ns at ss (90 %, the model bench's BIAS_RISE_NS), and every macro bench starts with two reset cycles. Release it at least 1.5 ns before a
rising edge of CLK and not within 0.3 ns after one. The first access is the first
rising edge that follows the release by the setup time.

### Standby

Hold CLK low. Precharge stays on and CLKEN is low, so the sense stages draw no current,
and the cells and Q keep their values. The bias's keeper, its replica and diode scaled down
80 times, holds VBN on the tails' gates within 3.1 % of its enabled level for as long as
the standby lasts, for 0.13 to 0.40 uA, so the first read after a standby of any length,
or after any run of writes, is an ordinary read. The wake bench starts the whole macro
from its standby operating point, writes two words and reads them back alternately: every
bit was right at every corner and at ss, 1.08 V, -40 C, and the first read took 1.402 ns
at tt and 2.253 ns at ss_1p08V_125C, as long as the later ones (CI check run of aeba536,
extracted). Standby current is 6.185 uA at ff_1p32V_m40C and 125 C in the same run. Hold
CLK low rather than high, since CLK held high after a read keeps the wordline on.

### Timing

```
                        rise                    fall                    rise
CLK     ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾
A,WE,D  ~~~~~~~~~~X=======X~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~X===========   held from the setup time to the hold time
latches ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____   A and WE pass while CLK and RWL are low
PRE_N   _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________/‾‾‾‾   precharge off from the gated edge until RWL falls
CLKEN   _________________/‾‾‾‾‾‾\_________________________________________/‾‾‾‾   read only, until SAE rises
WL      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾   from the same gated edge
RWL     _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/   far-end row replica
SAE     _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________   read only, once RWL is high, a pulse
WEN     ______________________________________________________________________   write only, in place of SAE
Q       ==============================X=======================================   valid the access time after the rise
```

In the line of A, WE and D, = marks where the pins must be steady and ~ where they may
change.

No edge that times the array passes through the sequencer. The sequencer presents the row,
the column and three levels (access, read and write) that settle while CLK is low, and the
write data, which it registers on the rising edge. Clock gates on transistors in the
control block AND the clock with those levels. One gated edge lowers WLEN_B and releases
precharge, and SAE and WEN are the clock ANDed with the read or write level and RWL. Apart
from a reset, which ends an access at once, a level changes only while CLK is low, so no
gate can glitch. Clock to far-end wordline is 0.7963 ns at ss_1p08V_125C and
0.8047 ns at ss, 1.08 V, -40 C (CI check run of aeba536, extracted).

The falling edge always ends an access in the same order: SAE and WEN, then the wordline,
then RWL, then precharge. The latches reopen only once RWL is low,
so a new address reaches the decoders only when every wordline is off.

### Pin timing

You must hold A, WE and D steady from the setup time before the rising edge of CLK until
the hold time after it. Between the hold time and the next setup time you may change them
at any time. You may change A, WE and D 0.1 ns after the CLK fall that ends an access,
since the latches stay closed until RWL is low and the new address reaches the decoders
only once every wordline is off. The pins bench changes them 0.1 ns after the CLK fall
that ends a write and then reads another row, with no cell disturbed and no unselected
wordline above 100 mV (rows pins_disturb and pins_wl_glitch). RST_N's rise has the same
setup and hold as A, and its fall ends an access at once (see Reset).

| Pin | Setup before the CLK rise | Hold after the CLK rise |
|---|---|---|
| A[5:0] | 1.5 ns | 0.3 ns |
| WE | 1.5 ns | 0.3 ns |
| D[3:0] | 1.5 ns | 0.3 ns |
| RST_N, rising | 1.5 ns | 0.3 ns |

Times run between the 50 % points of the pin and of CLK, and are stated for every
corner. The pins bench runs at ss_1p08V_125C, which has the slowest path from the pins,
and at ff_1p32V_m40C, which has the fastest clock gates and row replica. The other corners
lie between them. The figures behind the table are these:

| Figure | ss_1p08V_125C or slow Liberty | ff_1p32V_m40C or fast Liberty | Limit | Source |
|---|---|---|---|---|
| Smallest setup of A, WE and D in the pins bench | 1.5 ns | 1.5 ns | at most 1.5 ns | extracted |
| Bits read right in four reads after three writes | 16 of 16 | 16 of 16 | 16 | extracted |
| Cells disturbed | 0 | 0 | 0 | extracted |
| Largest unselected wordline excursion | 4.33 mV | 5.463 mV | at most 100 mV | extracted |
| Pin change to settled predecode, column and read or write level | 1.557 ns | 0.6808 ns | | extracted |
| Settled levels ahead of the fall of WLEN_B | 0.4222 ns | 1.038 ns | | extracted |
| Hold that A needs | 0.225 ns | 0.160 ns | at most 0.3 ns | flow |
| Hold that WE needs | 0.218 ns | 0.156 ns | at most 0.3 ns | flow |
| Hold that D needs | 0.126 ns | 0.121 ns | at most 0.3 ns | flow |
| Hold that the rise of RST_N needs | 0.226 ns | 0.157 ns | at most 0.3 ns | flow |

Setup comes from the `pins` bench, which runs the whole macro with the drawn slice's
extracted netlist and the routed sequencer in d_cosim at the flow's delay. Every change of
A, WE and D before an access comes exactly 1.5 ns before the CLK rise, but for the one 0.1
ns after a write's CLK fall, and each pin rises and falls at that limit at least once. The
flow also times the pins at 1.5 ns, RST_N among them, and every latched level must settle
within 1.0 ns of a pin change (row flow_setup). RST_N's setup comes from that timing
alone, since no transistor bench releases it at the limit.

Hold comes from the flow's timing of the routed latches and flip-flops at the slow and
fast Liberty with the 5 % derate, plus 0.12 ns for the clock's input buffer, which drives
the clock gates and the sequencer's root buffer and so lags the buffer of any other pin.
For RST_N it is the removal of the access latch's reset. The whole-macro benches cannot
show a hold failure, since the sequencer runs at zero delay in d_cosim and closes its
latches at the bridge's edge. The figures come from `signoff sim signoff/sram64x4.toml
flow` on commit d232f4b, and the worst of them, 0.226 ns, leaves 0.074 ns against the
stated 0.3 ns (row pin_hold).

The other whole-macro benches drive every input through 100 ohm with 100 ps edges and
change A, WE and D 2.5 ns before the rising edge of CLK.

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
| Simulator | ngspice 45, method=trap, reltol=1e-3, KLU; a time-step ceiling (tran's TMAX) of 0.1 ns in the whole-macro decks that read. Run the netlist with neither a finer ceiling nor a tighter reltol while its pins change: with a 10 ps ceiling at ss_1p08V_125C the co-simulated sequencer missed pin changes (a reported case, not rerun here), and at reltol=1e-4 it can miss an input change, so a write lands in the wrong row. |

## Results

Every figure in this table comes from one run of `.ci/run` on a clean clone of commit
aeba536 with an empty HOME (`signoff run` on the three configurations), unless
the row names another run.
"Extracted" means the macro with the extracted netlists of the drawn array, slice,
precharge and bias, and the other blocks as schematics (the cell and snm benches simulate
the extracted bitcell); "schematic" means a block bench on the schematic;
"model" means the real-number model. A worst value is the worst over the corners that the
row names; mismatch rows use 30 fixed-seed samples.

| Figure | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Read access, clock 50 % to Q 50 % | worst over the five corners | 2.251 ns | at most 3.5 ns | extracted |
| Read access | tt_1p20V_27C | 1.408 ns (0.9512 ns at ff_1p32V_m40C) | | extracted |
| Read access | ss, 1.08 V, -40 C | 2.000 ns | at most 3.5 ns | extracted |
| Bits read right, two writes and ten reads straight after a standby of any length | every corner and ss at -40 C | 40 of 40 | 40 | extracted |
| Read access after a standby, the first read included | worst, ss_1p08V_125C, and ss at -40 C | 2.253 ns, 2.081 ns | at most 3.5 ns | extracted |
| Clock 50 % to far-end read wordline 50 % | ss_1p08V_125C, and ss at -40 C | 0.7963 ns, 0.8047 ns | at most 1.0 ns | extracted |
| Read access with SAE 1 ns late | ss at 125 C and -40 C, worst clock to wordline plus worst wordline to Q | 2.973 ns | goal 3.5 ns | extracted |
| Bits read right, checkerboard and inverse | every corner and ss at -40 C | 128 of 128 | 128 | extracted |
| Reads right at five SAE timings | every corner, and 30 mismatch samples at tt | 10 of 10 | 10 | extracted |
| Read current, continuous reads at 100 MHz | tt_1p20V_27C, sequencer excluded, checkerboard read pass, one row a cycle | 0.2271 mA | at most 0.3 mA (own row 0.285 mA) | extracted |
| Read current, continuous reads at 100 MHz | tt_1p20V_27C, sequencer excluded, every address pin and every Q toggling on each read (0x00 and 0x3F in turn) | 0.2498 mA | at most 0.3 mA | extracted |
| Precharge off before the accessed wordline reaches 10 % | every access, every corner and ss at -40 C | 0.05515 ns (ff_1p32V_m40C), 0.1818 ns ahead | at least 0 ns | extracted |
| Write data settled before WEN rises | every write that changes them, every corner and ss at -40 C | 0.1835 ns (ff_1p32V_m40C), 0.4860 ns | at least 0.1 ns | extracted |
| VBN at each read's wordline against the bias's settled level | every corner and ss at -40 C | 6.669 % (fs_1p08V_125C), 3.544 % | within 10 % | extracted |
| Standby current | ff_1p32V_m40C at 125 C | 6.185 uA | stretch 2 uA | extracted |
| Reads right under 100 mV, 200 MHz supply ripple | every corner | 64 of 64 | 64 | extracted |
| Access growth under that ripple | worst, sf_1p08V_m40C; 16 reads at 16 phases of the ripple, clock period 10.3125 ns, against the 16 reads after it | 11.02 % | at most 15 % | extracted |
| Read static noise margin | worst of 30 samples, fs_1p08V_125C | 153 mV | at least 120 mV | extracted cell |
| Cell read current | ss_1p08V_125C | 33.93 uA | at least 15 uA | extracted cell |
| Write time, wordline rise to cell flip | worst, ss_1p08V_125C | 0.5778 ns | at most 1.5 ns | extracted cell |
| Sense stage gains | worst over corners, rows stage1_gain to stage3_gain | 3.137 to 4.424 | 3 to 6 | schematic |
| Stage 1 input offset sigma | tt_1p20V_27C, 60 seeds | 7.04 mV | at most 10 mV | schematic (model bench) |
| Latch hysteresis against the stage-3 swing | worst corner | 8.220 % | at most 40 % | schematic |
| Supply tank Q | tt and ff_1p32V_m40C | 0.817 | at most 1.5 | extracted |
| Supply droop during reads | worst | 42.69 mV | at most 60 mV | extracted |
| Largest unselected wordline excursion | worst | 16.76 mV | at most 100 mV | extracted |
| Reads right after a reset late in an access | ss and ff | 8 of 8, 0 other cells disturbed | 8, 0 | extracted |
| Pins at the setup limit: bits read right, cells disturbed, unselected wordline | ss and ff | 16 of 16, 0, 16.63 mV | 16, 0, at most 100 mV | extracted |
| Setup of A, WE and D in the pins bench | ss and ff | 1.5 ns | at most 1.5 ns | extracted |
| Hold that A, WE, D and RST_N need at the pins | slow and fast Liberty, 5 % derate, plus the clock's input buffer | 0.226 ns | at most 0.3 ns | flow |
| Model access against transistor access | tt_1p20V_27C | 1.238 % | at most 10 % | model and extracted |
| Model wordline to Q against the slice's, five SAE timings | tt_1p20V_27C | 3.999 % | at most 10 % | model and extracted |
| Sequencer benches, reset test, glitch check | Icarus | 0 failures | 0 | logic |
| Sequencer routed, setup slack | slow and fast Liberty, 5 % derate | 0.0775 ns | at least 0 | flow |
| Sequencer routed, hold slack, route violations | slow and fast Liberty, 5 % derate | 0.074 ns, 0 | at least 0, 0 | flow |

What the run leaves open stands in `signoff/pending` with its cause and its recorded
attempts (`doc/failures.rst`). The sequencer lies on no path from the clock edge to the
array. Its setup row times the pins to the latched levels within 1.0 ns and the write
data within 0.55 ns of the clock's rise (`flow/constraint.sdc`).

## Curves

Each curve names its run. The butterfly, the macro's reads and the delay against SAE
timing are drawn by `scripts/plots.py` from the run folders of the CI check run of
3b9d64f, the front end of revision 2 with the bias held at its settled level (slice
extracted). The slice_read bench raises CLKEN 40 ps before its wordline driver and drops
it as SAE rises, and starts with the bias at its settled level; its delays at
ss_1p08V_125C run from 1.2 ns with SAE at the wordline to 2.24 ns with SAE 1 ns late.

### Access against supply and temperature

![Access against supply and temperature](access_sweep.png)

`make access-sweep` on commit 566b94e ran the macro bench at tt transistors at 1.08, 1.20
and 1.32 V and at -40, 27 and 125 C, with the slice extracted and the routed sequencer
(`doc/records/access_sweep.md`). Every one of the 128 bits of each run was read right.
Read current passes 0.3 mA at 1.32 V and at -40 C, where the specification does not state
it. VBN at a read's wordline stays within 10 % of the bias's settled level at eight of
the nine points (4.9 to 8.9 %) and misses at 1.32 V and -40 C with 10.5 %, a point that no
signed corner holds (every corner, ff_1p32V_m40C with it, reads at most 7.5 % in the CI
check run of 3b9d64f); the sweep's log, not the record, holds these figures.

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
larger. In that run the bench enabled the bias 0.12 to 0.19 ns before the wordline,
closer than the macro's spacing of 0.27 ns or more at the time, and the bias started from
VSS, so its delays were longer than the macro's. The revised bias holds VBN between reads.
The bench now charges VBN once at its start and still raises CLKEN 40 ps before the
wordline driver's input in each read.

### Offset yield on the model

![Offset yield](records/offset_yield.png)

`make offset-yield` on commit 964a2ef, with model parameters from the model bench on
cf72658 (`make model-parameters`, the design before the front end's revision), reads a 1 and a 0 at five SAE timings for each of 10,000 offset draws
from the sigmas that the model bench measured, at tt and at ss (`doc/records/offset_yield.md`).
No read of the 100,000 at either corner was wrong. These figures come from the model, whose
stage offsets are those of the schematic sense chain.

### Ripple frequency on the model

![Ripple sweep](records/ripple_sweep.png)

`make ripple-sweep` on commit 84094ee (the same parameters) puts a 100 mV peak-to-peak square ripple from 10 MHz to 1 GHz on the
model's read path (`doc/records/ripple_sweep.md`). No read was wrong, and access grew by
1.4 to 1.7 % at tt and 2.0 % at ss. The model holds the clock-to-wordline delay
at its measured value, so these figures leave out the decoder's share. The transistor
`ripple` bench at 200 MHz, which includes it, measured up to 8.41 % in the run of 3b0db1d.

### March C-

`make march` on commit e1ccf5a (the same parameters) runs the full March C- over all 64 addresses on the model of the whole macro
(`doc/records/march.md`): 1280 of 1280 bits right at tt and at ss. The same march was not
run on transistors. At about 640 cycles it would take some ten times the macro bench's
66 cycles, well over an hour of CPU at one corner.

### Layout of the bit slice

![Drawn slice](slice_layout.png)

One bit slice drawn by `layout/slice.py`, 14.36 by 45.14 um, four bitcells wide. Each
stage's input pair is an ABBA common centroid with dummies at its ends. The array, the
bitcell and the slice's fixtures are drawn too; the README's "Drawn blocks" gives their
sizes.

![Array with the precharge row and four slices](array_layout.png)

## What is not covered

These are the limits of what this page tells you. A row that the run leaves open stands
in `signoff/pending`.

- The figure for read access with SAE 1 ns late is not a run of the whole macro. The goal
  `late_sae_access_ns` sums the macro's worst clock to wordline and the slice's worst
  wordline to Q over SAE timings up to 1 ns late, at ss and both temperatures, which can
  only overstate it (2.973 ns against 3.5 ns).
- Stage 1's gain is 2.80 at ff transistors with 1.08 V and 125 C, below its own row of 3,
  a crossing outside the locked corners. The chain still reads there.
- Standby current is a stretch row that gates nothing, 6.185 uA against
  2 uA at ff and 125 C.
- Pin setup is run on transistors for A, WE and D at ss and ff only. The setup of RST_N's
  rise and every hold come from the flow's timing of the sequencer.
- The time that reset needs to charge VBN after power-up was not run, since every bench
  starts from an operating point, with RST_N low or in a standby, where VBN has settled.
- Noise and the full March C- on transistors are not characterised. The whole-macro
  benches run the routed sequencer at zero delay with the flow's latest delay of each
  output's role, so a glitch of its outputs shows only in the logic bench's gate-level run.
- A ripple locked to the 100 MHz clock, which meets every read at the same phase, was not
  run.
- The model's figures hold the clock-to-wordline delay fixed under ripple, and its worst
  read edge (Q falling) is not the transistors' (Q rising).
