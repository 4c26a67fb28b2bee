# sram64x4: 256-bit SRAM macro with a timing-insensitive sense chain

sram64x4 is a 64-word by 4-bit static RAM on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-40 to 125 C) for an automotive microcontroller. Its 16 by 16 array of 6T cells is read
through a timing-insensitive sense chain, after the thesis "Research on circuit techniques
for low power, high reliability and high speed in SRAM" (Kenichi Osada, 2004), section 5.4
"Timing-insensitive sense amplifier". Each bit slice feeds its sense line through three
low-gain NMOS-pair stages with PMOS loads and current-source tails gated by sense enable.
The third stage drives an output latch made of two small comparators with a dead band of
about 7% of the stage-3 swing, which drive Q straight, and a keeper that holds Q while
sense enable is low. Sense enable is a pulse that its driver ends 2.4 ns after it rises at
tt (1.6 to 2.9 ns over the corners, about twice the chain's slowest resolution), or the
clock's fall if that comes first, since the tails are most of a read's current. The chain follows the bitline split as it grows and never commits
early, so the read does not depend on when sense enable fires. The wordline, precharge
and sense enable are fired straight from the clock edge by clock gates on transistors,
and a small SystemVerilog sequencer latches the address and write enable and presents
levels that settle while the clock is low. Every analog block is hand-written SPICE under
`cells/`, and one bit slice is drawn by a short KLayout script (`layout/slice.py`) whose
extracted netlist every macro bench simulates.

The datasheet, `doc/datasheet.md`, tells you how to connect and operate the macro and
gives its figures over corners and mismatch.

## Block diagram

```
 CLK A[5:0] WE D[3:0] RST_N
   |     |    |    |     |
 [inbuf]  two inverters a pin
   |
 [sram_seq]  rtl/sram_seq.sv, routed, in d_cosim: A and WE in latches open while CLK and
   |         RWL are low, D in flip-flops on CLK rise; RA CA DIN and the levels ACC RD WR
 [ctrl]      clock gates: CLK_I AND ACC fires WLEN_B and releases PRE_N; SAE = CLK_I RD RWL,
   |         WEN = CLK_I WR RWL (one long inverter later), CLKEN = RD CLK_I until SAE_IN; the
   |         SAE driver ends SAE's pulse after a delay of five inverters; on CLK fall SAE and WEN, then
   |         WL, then RWL, then precharge; RWL is the far-end row replica
 [rowdec] NAND2 predecode, NOR3 with WLEN_B, wl_driver  ->  WL[15:0]
 [coldec] CA[1:0] -> CSEL[3:0], CSELB[3:0]
 [array]  256 bitcells, BL/BLB[15:0], [precharge] on every column
 [bias]   replica load into a diode under a source switch, VBN held between reads on a
          0.4 pF hold capacitor and through any standby by a keeper, the replica and diode
          scaled down 80 times; the SAE driver takes back SAE's kick on VBN
 [slice] x4, drawn: colmux + write driver -> SBL/SBLB (+ precharge) -> sa_stage1
   |         -> sa_stage -> sa_stage -> outlatch (two comparators, keeper) -> Q[i] (10 fF)
 [decap]  33 ohm in series with 8.1 pF MIM on VDD
 VDD pin <- 1 nH <- 1 ohm <- supply
```

Bit i of a word lives in columns 4i to 4i+3. A[5:2] selects the row and A[1:0] the column
within each group of four.

The sequencer's latches pass A and WE while CLK and the row replica are both low, so a new
row reaches the predecoders only once every wordline is off, and the rising edge takes
the pins (setup 1.5 ns, hold 0.3 ns, `doc/datasheet.md`). No edge that times the array
passes through the sequencer. CLKEN, which enables the sense bias and nothing else, rises
with the clock on reads only and stays on until the SAE driver's input rises. The bias
holds VBN between reads and its keeper through a standby of any length, so a read finds
the tails biased, and it charges VBN through reset.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit
aeba536 with an empty HOME (`signoff run` on the three configurations; its CPU time is
under "CPU time"). Every macro, ripple, reset, standby, tank, pins and wake figure
simulates the extracted array, slice, precharge and bias with the routed sequencer, and the
wordline and SAE drivers as schematics (see "Drawn blocks"); slice_read, cell and snm
figures simulate every cell they use extracted; stage and decoder figures are schematic. A
value is the worst over the corners that the row names. The bitcell and slice
configurations ended SIGNOFF PASS, and sram64x4 SIGNOFF OPEN on the fault of
`signoff/pending`.

| Row | Limit | Value | Worst at |
|---|---|---|---|
| function_typical | 128 bits | 128 | tt_1p20V_27C |
| checkerboard, checkerboard_ss_cold | 128 bits | 128, 128 | every corner, ss at -40 C |
| access | <= 3.5 ns | 2.251 ns | ss_1p08V_125C |
| access_ss_cold | <= 3.5 ns | 2.000 ns | ss, 1.08 V, -40 C |
| read_current, checkerboard read pass, one row a cycle | <= 0.3 mA | 0.2271 mA | tt_1p20V_27C |
| read_current_toggling (own row), every address pin and every Q toggling on each read | <= 0.3 mA | 0.2498 mA | tt_1p20V_27C |
| sense_timing, sense_timing_ss_cold | 10 reads | 10, 10 | every corner |
| sense_timing_mismatch | 10 reads, 30 samples | 10 | tt_1p20V_27C |
| ripple_reads | 64 bits | 64 | every corner |
| ripple_access, 16 reads at 16 phases of the ripple, clock period 10.3125 ns, against the 16 reads after it | <= 15 % | 11.02 % | sf_1p08V_m40C |
| read_snm | >= 120 mV, 30 samples | 153 mV | fs_1p08V_125C |
| read_snm_drawn (bitcell configuration) | >= 120 mV, 30 samples | 226.3 mV | tt_1p20V_27C |
| read_snm_drawn_corners (own row, bitcell configuration) | >= 120 mV, 30 samples | 153 mV | fs_1p08V_125C |
| slice_sense_timing (slice configuration) | 10 reads | 10 | every corner |
| model_agreement | <= 10 % | 1.238 % | tt_1p20V_27C |
| logic_bench | 0 failures | 0 | Icarus |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | 0, 0.0775 ns, 0.074 ns | slow Liberty |

Reads straight after a standby (wake bench, own rows):

| Own row | Limit | Value | Worst at |
|---|---|---|---|
| wake_reads, wake_reads_ss_cold | 40 bits | 40, 40 | every corner, ss at -40 C |
| wake_access, wake_access_ss_cold | <= 3.5 ns | 2.253 ns, 2.081 ns | ss_1p08V_125C, ss at -40 C |
| wake_disturb | 0 | 0 | every corner |

The first read after the standby takes 1.402 ns at tt and 2.253 ns at ss_1p08V_125C, as
long as the later ones, since the keeper leaves VBN within 3.1 % of its enabled level
(the bench's vbn_standby_pct, -0.5 to -3.1 %, VBN above that level).

Own rows of the front end (revision 2):

| Own row | Limit | Value |
|---|---|---|
| clk_to_wl, clk_to_wl_cold | <= 1.0 ns at ss | 0.7963 ns, 0.8047 ns |
| late_sae_access_ns (goal) | <= 3.5 ns | 2.973 ns |
| precharge_release, _cold | >= 0 ns | 0.05515 ns (ff_1p32V_m40C), 0.1818 ns |
| bias_at_wordline, _cold | <= 10 % | 6.669 % (fs_1p08V_125C), 3.544 % |
| din_before_wen, _cold | >= 0.1 ns | 0.1835 ns (ff_1p32V_m40C), 0.4860 ns |
| read_current_margin | <= 0.285 mA | 0.2271 mA |
| pins_reads, pins_disturb, pins_wl_glitch, pins_setup | 16 bits, 0, <= 100 mV, 1.5 ns | 16, 0, 16.63 mV, 1.5 ns |
| pin_hold | <= 0.3 ns | 0.226 ns |
| sae_timing_agreement | <= 10 % | 3.999 % |
| clken_lead, slice_clken_lead | >= 0.2 ns, <= 0.2 ns | 0.2074 ns (ff_1p32V_m40C), 0.1916 ns |

Other own rows:

| Own row | Limit | Value |
|---|---|---|
| model_stage1_offset | <= 10 mV | 7.04 mV |
| latch_hysteresis, _low_supply, _floor | <= 40 %, >= 20 mV | 8.220 %, 8.565 %, 111.3 mV |
| same_reads, _ss_cold, _mismatch | 2 reads | 2, 2, 2 |
| wlen_after_predecode, _cold | >= 0 ns | 1.403 ns, 1.397 ns |
| wl_glitch, read_droop | <= 100 mV, <= 60 mV | 16.76 mV, 42.69 mV |
| write_disturb, reset_reads, reset_disturb | 0, 8, 0 | 0, 8, 0 |
| cell_read_current, cell_write | >= 15 uA, <= 1.5 ns | 33.93 uA, 0.5778 ns |
| stage gains, headroom at 0.95 V, tail at ss | 3 to 6, >= 200 mV, >= 12 uA | 3.137 to 3.420 (lowest of each row), 216 mV, 14.36 uA |
| decap_leak | <= 0.3 uA | 1e-06 uA |
| tank_q | <= 1.5 | 0.817 |

Stretch rows, printed and gating nothing: standby current 6.185 uA against 2 uA, with
the bias's standby keeper (5.832 uA before it, in the CI check run of 40e0eb7), and
late_sense_delay 2.168 ns at 125 C and 1.875 ns at -40 C against 2.1 ns (the slice's
wordline to Q with SAE 1 ns late at ss). Listed misses that do not fail CI: the decoder
bench's early passes (WLEN_B before the predecode settles), which the new front end no
longer runs, since WLEN_B falls long after the predecode has settled in the low phase
(wlen_after_predecode).

Read current fell from 0.2886 mA (checkerboard read pass) and 0.311 mA (every address
pin and Q toggling) once the SAE driver ends its pulse before the clock's fall, since the
sense tails drew most of a read's current through the whole clock-high phase
(`doc/failures.rst`).

## Drawn blocks

The array and every block of the slice's bench are drawn by short KLayout scripts under
`layout/` that place the kit's SG13_dev PCells (the bitcell in plain layers) and wire them
with straight segments. `make layout` writes them into `build/gds/`, which is never
committed. Each passes the kit's KLayout DRC with no error and LVS against its schematic,
and every bench that instantiates it simulates its extracted netlist (coupling capacitors
only) through its layout key in `signoff/sram64x4.toml` and `signoff/slice.toml`.

| Block | Script | Size (um) | Area (um2) |
|---|---|---|---|
| bitcell | `layout/bitcell.py` | 3.59 x 1.36 pitch | 4.88 at its pitch (8.87 as LVS counts its drawn box) |
| array, 16 x 16 cells | `layout/array.py` | 57.44 x 21.76 | 1250 |
| slice, four columns | `layout/slice.py` | 14.36 x 45.14 | 648.2 |
| precharge, one column | `layout/fixtures.py` | 3.59 x 3.99 | 14.32 |
| wl_driver, one row | `layout/fixtures.py` | 19.56 x 1.86 (1.36 row pitch) | 36.38 |
| sae_driver | `layout/fixtures.py` | 21.50 x 6.98 | 150.1 |
| bias | `layout/fixtures.py` | 19.32 x 11.57 | 223.5 |

Areas are `signoff run`'s `CELL.area_um2` figures; sizes are the GDS bounding boxes.

The bitcell is a thin cell under the kit's logic rules, both inverters side by side along
the wordline with the NWell in the middle. BL and BLB run on Metal2 along the column, the
wordline on Metal3 along the row. Q and QB are pins of the drawn cell, so that the
butterfly of `benches/snm.sp` forces one and reads the other on the extracted netlist; in
the array each cell's Q and QB are nets of their own. The array places the cell with
mirrored neighbours, so wells, supplies and contacts are shared, and its schematic
`cells/array.spice` has no wire capacitors, since the extraction carries them. Extracted,
each bitline carries 7.05 to 7.59 fF of wire and each wordline 21.4 to 21.8 fF, against
the 10 fF that the schematic array estimated for each.

The slice is four bitcells wide, with the column mux at the edge that abuts the array's
bitlines, then the sense line precharge, the write driver, the three stages, the latch and
the Q driver. Each stage's input pair is an ABBA common centroid with a dummy at each end,
and its loads and tail are mirrored pairs with dummies. Every stage and comparator node is
inside its wire budget (`python3 -m sram_meas.wiring build/extracted/slice.spice`, after
`signoff extract signoff/slice.toml slice`):

| Node | Wire (fF) | Before the redraw (fF) | Budget (fF) |
|---|---|---|---|
| S1P, S1N | 2.80, 1.77 | 2.67, 3.81 | 3 |
| S2P, S2N | 1.63, 2.57 | 2.54, 4.04 | 3 |
| S3P, S3N | 2.68, 2.14 | 4.83, 7.17 | 3 |
| OUT1, OUT2, O2B | 1.16, 1.46, 1.04 | 2.34, 2.93, 1.34 | 1.5 |

With SAE 1 ns late at ss_1p08V_125C the slice took 2.243 ns from wordline to Q as first
drawn and 2.055 ns redrawn (1.954 and 1.787 ns at -40 C), both with the fixtures as
schematics (`signoff sim` of `slice_read`). With every fixture extracted and the larger
kick capacitor of the SAE driver, the CI check run of 40e0eb7 read 2.194 ns at 125 C and
1.892 ns at -40 C, and with the SAE driver's pulse the CI check run of aeba536 reads 2.168
and 1.875 ns, against the stretch row's 2.1 ns.

The bias draws its standby keeper's sixty 0.3 by 0.2 um NMOS in plain layers, one active
strip folded into six rows of ten gates, centred under the main diode so that the two
diodes see the same gradients, and the keeper's four 13 um PMOS above the VDD rail. The
SAE driver places its last inverter, the NAND and the pulse delay in one row, each long
NMOS of the delay beside its 1 by 1 um gate capacitor.

`ctrl` and `rowdec` bring their own copies of `wl_driver` and `sae_driver` into the
whole-macro decks, so those decks simulate these two cells as schematics; `slice_read`
and the cell and snm benches simulate every drawn cell extracted. The picture below places
the array with the precharge row above it and the four slices under it; the assembly is a
picture only, and is not checked as one cell.

![Drawn slice](doc/slice_layout.png)

![Array with the precharge row and four slices](doc/array_layout.png)

## Crossings

`make crossings` runs the stage, slice_read, decoder, cell, reset and macro benches once at
each crossing of the specification's ranges, outside CI, through
`crossings/sram64x4_crossings.toml`, and 30 mismatch samples of slice_read at ss and at sf,
both at -40 C. `doc/crossings.md` holds every figure of that run. It ran on commit e9fbaa8,
which has the design of the CI run of ca2dfc5 and the stage bench's solver option (the
later commits change the model bench, which these runs do not use). It took 26 minutes of
wall time and 123 CPU-minutes with eight runs at a time. The benches that hold the slice
simulated its extracted netlist. The crossings were not rerun on the front end of revision
2, nor on the bias's keeper and the SAE driver's pulse, so the table below is of the design
before them.

| Crossing | What was run | Result |
|---|---|---|
| ff, 1.08 V, 125 C (bcs passives) | all six benches | every read right, access 2.315 ns; stage1_gain 2.795, missed (pending, three attempts); stretch clk_to_wl 1.404 ns, missed |
| tt, 1.2 V, 27 C, wcs passives | all six benches | every read right, access 1.844 ns; read_current 0.2949 mA, met |
| tt, 1.2 V, 27 C, bcs passives | all six benches | every read right, access 1.841 ns; read_current 0.2948 mA, met |
| ss, 1.08 V, -40 C, 30 samples | slice_read | 10 of 10 and both same-data reads in every sample; worst wordline to Q 2.22 ns |
| sf, 1.08 V, -40 C, 30 samples | slice_read | 10 of 10 and both same-data reads in every sample; worst wordline to Q 1.87 ns |

The macro bench also runs each tt crossing at -40 C, where it reads 0.316 mA; the
specification states read current at 27 C only. In the ss mismatch run some samples
take longer than the stretch row late_sense_delay's 2.1 ns from wordline to Q (it judges
the nominal run, 1.893 ns); every reads row holds in every sample. `sram_meas.crossings`
first listed both mismatch summaries as failed, since it could not read their spreads
("low..high(sigma s)"); it now reads them as _min, _max and _sigma figures, and the
table was rewritten from the same logs.

## Using it

You need ngspice 45 with the Icarus bridge (`ivlng`), Icarus Verilog, KLayout with the
kit's PCells, GNU make, `patch`, Python 3 with numpy, scipy, matplotlib and pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which the project needs and
does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that what fails is on the list in `signoff/pending`.

Run the main job, the whole-macro bench at the typical corner, which prints its figures:

    make macro

On a fresh clone it first builds the sequencer through the flow (about a minute) and
draws the slice (a few seconds). It then runs the macro twice side by side, at the corner
and at the corner at -40 C (for the cold rows), each about 15 to 20 CPU-minutes, so
about 20 minutes on two cores. It prints the two runs' figures and each row's verdict
when both have ended, and nothing while they run. It exits with 1 if a row that it runs
is missed. On a fresh clone of aeba536 with an empty HOME, beside a CI run, it took 19.9
minutes of wall time and 31 CPU-minutes, exited with 0, and read all 128 bits at tt in
both runs, with access 1.408 ns and read current 0.2271 mA at 27 C.

Pass the tests as CI does (build, measurement tests, the slice layout, `signoff run` on
every configuration, then the pending list):

    make check

`make bench BENCH=slice_read CORNER=ss_1p08V_125C` runs any one bench at one corner.
`make layout` draws the slice and `make layout-png` redraws its picture. `make crossings`
runs the crossings outside CI (about 140 CPU-minutes) and rewrites `doc/crossings.md`.
`python3 -m sram_meas.runtimes build/signoff/sram64x4 build/signoff/slice` prints the
run-time table below from a sign-off run's folders.

## Benches

Each bench is a plain ngspice deck under `benches/` whose post script in `sram_meas/`
prints its figures.

| Bench | What it runs |
|---|---|
| macro | whole macro, reset, checkerboard written and read, inverse written and read in reverse order, 66 cycles at 100 MHz, routed sequencer in d_cosim |
| ripple | 16 reads at 16 phases of a 100 mV, 200 MHz supply square, then 16 without |
| reset | reset falling late in a read and in a write, then reads |
| standby | macro idle with the clock low after writes |
| wake | whole macro from its standby operating point (CLK low, RST_N high, CLKEN low, VBN where the bias holds it), two writes and ten reads alternating between addresses 0x00 and 0x3F, so that every address pin and every Q toggles |
| tank | whole macro idle behind the package, a 20 fC current pulse into VDD, impedance from 300 MHz to 10 GHz by Fourier integrals |
| decap | the decap alone behind the package, its DC leakage from a 2 ns transient |
| slice_read | one slice, 64 cells, two cycles with the bias enabled from its settled level, ten reads with SAE 0 to 1 ns after the wordline, then three with SAE at it (two of them same-data reads), CLKEN from 40 ps before the wordline driver input until SAE rises |
| pins | whole macro, nine cycles: A, WE and D changing exactly 1.5 ns before the CLK rise through writes and reads, and an address change 0.1 ns after a write's CLK fall to a read of another row |
| decoder | row and column decoders, every address, in five passes with WLEN_B falling from 0.2 ns before to 0.2 ns after the predecode settles |
| stage | the three stages at their input common mode, latch hysteresis |
| snm | read butterfly by DC sweeps |
| cell | cell read current and write time |
| model | command bench: the model's parameters measured on transistors, a short macro run, then the real-number model on the same reads, and the model against the extracted slice at five SAE timings |
| logic | command bench, no corners: sequencer testbench, Icarus reset test from unknown inputs, macro model testbench, routed sequencer with SDF at slow and fast (glitches); failures summed |
| flow | command bench, no corners: the sequencer through the kit's OpenROAD flow, route violations, slacks and the pins' hold |

### CPU time

The CI check run of aeba536 took 41.2 minutes of wall time and 212.5 CPU-minutes (user
plus system time of `.ci/run`, 12752 s, `/usr/bin/time -v`) on eight cores, with a `make
macro` of two runs beside it for its first 20 minutes. That misses the budget of 150
CPU-minutes on this machine by some 63 minutes, and the 180 core-minutes of the slowest CI
machine that the kit notes allow as well. The whole-macro runs take most of it: each is
bound by the PSP devices' evaluation at some 11,000 to 12,400 time points for 665 ns, with
the 0.1 ns step ceiling that the SAE driver's pulse delay needs (`doc/failures.rst`), and
the wake bench's six runs came in with the bias's keeper. Their starts converge without
gmin stepping from `tests/cases/macro_start.spice` and `tests/cases/biasref_start.spice`,
except in the macro, ripple and wake runs at sf_1p08V_m40C and the wake run at ss at
-40 C, which still step gmin, about 40 s of CPU each (a scratch copy of the macro deck at
sf, cut to 0.5 ns). The bench run times of the ngspice decks in the run of aeba536, from `python3 -m sram_meas.runtimes` on its folders (wall times of each run, so
inflated by the other runs on the machine; command benches and faults not included):

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| macro | 6 | 110.9 | 19.5 |
| ripple | 5 | 42.7 | 10.1 |
| slice_read | 41 | 25.5 | 0.8 |
| wake | 6 | 20.3 | 5.0 |
| pins | 2 | 3.8 | 2.0 |
| decoder | 2 | 3.5 | 1.9 |
| reset | 2 | 2.9 | 1.5 |
| stage | 13 | 2.9 | 0.3 |
| others (tank, standby, snm, cell, decap) | 159 | 2.5 | |
| all | 236 | 215.0 | |

The model bench runs twice, once for its rows and once for the planted fault on stage 1's
pair, 547 and 569 s of CPU (its own count of CPU time in the run of aeba536).

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `array.spice` is written by `scripts/array_gen.py` |
| `layout/` | the KLayout scripts of the drawn blocks and the picture script |
| `rtl/` | the sequencer and the wrapper of its routed netlist |
| `model/` | the real-number model of the read path and of the macro, its benches and parameter files |
| `tb/` | Icarus testbenches of the sequencer and the model |
| `flow/` | the OpenROAD flow script, its configuration, constraints and report scripts |
| `benches/` | ngspice decks |
| `sram_meas/` | measurement package, post scripts and the stimulus generator (`python3 -m sram_meas.pattern`) |
| `tests/` | pytest tests; `tests/cases/` holds the generated bench inputs, `tests/faults/` the planted faults |
| `signoff/` | both configurations, the copies of the locked limits and the pending list |
| `crossings/` | the crossings configuration, outside CI |
| `doc/` | the datasheet, the design review record, the design failures, the crossings table, the pictures, and `records/` (the long runs on the model and the access sweep) |

## Model

`model/sram_read_model.sv` is a real-number SystemVerilog model of one bit's read path, and
`model/sram64x4_model.sv` is the whole macro on it: the sequencer's RTL unchanged, a
behavioural 16 by 16 array with the address map above, the ordering delays measured from the
clock pin and four read path models. Both run in Icarus (`iverilog -g2012`). In the read path
model the bitline split grows with the cell current into the bitline and sense line
capacitance after the wordline rises, each stage is a gain with a single pole, a saturating
swing, an input offset and an enable delay after SAE, and the latch is a comparator with two
trip points and a delay.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock pin, as on the macro |
| rst_n | input | reset, active low |
| a[5:0] | input | address, A[5:2] the row and A[1:0] the column |
| we | input | write enable |
| d[3:0] | input | write data |
| q[3:0] | output | read data, starting at 0 |

Every parameter comes from the `model` command bench, which measures it on transistors at the
corner it is given and writes it to `model_parameters_CORNER.svh` in its run folder.
`make model-parameters` runs the bench at tt_1p20V_27C and ss_1p08V_125C and copies those files
to `model/parameters/`, which `sram64x4_model` includes (`-DPARAMETERS="FILE"` picks one, and
the default is the tt file, found from the project's root).

| Parameter | Where the model bench measures it |
|---|---|
| cell read current and its supply sensitivity | bitcell at DC with bitlines and wordline at the supply, schematic |
| bitline plus sense line capacitance | cell current over the slope of SBL - SBLB from 20 to 120 mV in the short macro run, extracted slice |
| clock to wordline, wordline to SAE, SAE's time high, clock fall to WEN, wordline and precharge | short macro run |
| stage gains, swings, poles and enable delays, latch trip points and delay | the drawn slice's extracted netlist: DC sweeps, AC at balance, SAE steps on the split that the short run meets at SAE |
| stage and latch offset sigmas | the schematic sense chain (`cells/sa_stage1.spice` and the others), 60 fixed seeds with the kit's `_mismatch` sections |

The short macro run is a reset, one write of ones and reads of the ones and of a word of zeros
set by the cells' start. The bench runs the model on the same reads and prints
`access_error_pct`, the worst access of the model against that of the transistors.

| Run | Transistors | Model | access_error_pct | stage1_offset_sigma_mv | Wall time |
|---|---|---|---|---|---|
| tt_1p20V_27C, `signoff sim ... model` at 098eb79 | 1.973 ns | 1.985 ns | 0.61 | 8.86 | 5.2 min |
| ss_1p08V_125C, `signoff sim ... model` at 098eb79 | 2.873 ns | 2.980 ns | 3.72 | 8.86 | 3.3 min |
| tt_1p20V_27C, CI run of ca2dfc5 | 1.799 ns | 1.920 ns | 6.74 | 7.39 | about 3 min |
| tt_1p20V_27C, `make model-parameters` on cf72658 | 1.799 ns | 1.780 ns | 1.04 | 7.39 | about 3 min |
| ss_1p08V_125C, `make model-parameters` on cf72658 | 2.883 ns | 2.820 ns | 2.19 | 7.76 | about 3 min |
| tt_1p20V_27C, CI run of 3b0db1d | 1.799 ns | 1.780 ns | 1.04 | 7.39 | about 3 min |
| tt_1p20V_27C, CI run of 3b9d64f | 1.397 ns | 1.435 ns | 2.728 | 8.31 | about 6 min |
| tt_1p20V_27C, `make model-parameters` on 7f6edcc | 1.4175 ns | 1.435 ns | 1.238 | 7.04 | about 12 min |
| ss_1p08V_125C, `make model-parameters` on 7f6edcc | 2.311 ns | 2.275 ns | 1.575 | 7.21 | about 12 min |

With revision 2 the model carries the bias as the front end has it. VBN is a level
(`BIAS_LEVEL`, the settled VBN of the short macro run) that moves toward its settled value
with the rise time that the bench measures on the bias with its hold capacitor
(`BIAS_RISE_NS`) while CLKEN is high, and holds while CLKEN is low, as the bias's keeper
holds it, and a stage's tail counts as on only once VBN is within 10 % of its level. The
whole-macro model starts with VBN settled, as the operating point in reset leaves it. The
clock gates are delays from the clock edges measured in the short run (`CLK_TO_WL_NS`,
`CLK_TO_RWL_NS`, `RWL_TO_SAE_NS`, `CLK_TO_CLKEN_NS` and the fall order), SAE stays high
for `SAE_HIGH_NS` (its pulse, or the clock's fall where that comes first), and a
behavioural row replica feeds the sequencer's latches as RWL does in the macro.

The bench also writes a slice deck with its fixtures (the drawn slice's extracted netlist,
a wordline driver loaded as a full row, four columns of 16 cells, precharge, the bias and
the SAE driver), charges the bias from 0 V for four cycles and then reads at the five SAE
timings,
0 to 1 ns after the wordline's 50 %, with CLKEN and precharge at the short run's leads.
It runs the model on the same timings and prints each timing's two delays and
`sae_timing_error_pct`, the worst relative error, which the own row
`sae_timing_agreement` holds to 10 % at tt (3.999 % in the CI check run of aeba536).
This is the comparison that showed the old model 0.47 ns short at early SAE, when it left
out VBN's rise after CLKEN.

The own row `model_stage1_offset` holds the stage-1 offset sigma to 10 mV at tt. The planted
fault `tests/faults/stage1_pair_narrow.patch` draws stage 1's input pair at a tenth of its
width in the schematic, which the offset sweep simulates, and must fail that row. The drawn
slice is not patched, so the macro run does not change.

### Records on the model

| Target | Record | What it runs |
|---|---|---|
| `make offset-yield` | `doc/records/offset_yield.md`, `.csv`, `.png` | 10,000 offset draws at tt and ss, a 1 and a 0 at each of five SAE timings from the wordline rise to 1 ns after it |
| `make ripple-sweep` | `doc/records/ripple_sweep.md`, `.csv`, `.png` | 100 mV p-p square ripple from 10 MHz to 1 GHz at tt and ss, 16 phases, against the same reads without it |
| `make march` | `doc/records/march.md` | March C- over all 64 addresses of `sram64x4_model`, zeros and ones, at tt and ss |

Each record names the commit of its run and that of the parameters: the offset yield ran
on 964a2ef, the ripple sweep on 84094ee and the march on e1ccf5a, all with the parameters
that `make model-parameters` measured on cf72658 (the bias started as in the macro). They
were not rerun on the parameters of 7f6edcc, with SAE's pulse and the bias's keeper. The
offset-yield bench steps the model in 10 ps (the others in 5 ps), which shows as gaps in
its histograms. Over the 100,000 reads at each corner no read was wrong, and the worst
wordline to Q was 1.51 ns at tt and 1.86 ns at ss with SAE 1 ns late. The march read all
1280 bits right at both corners, and the ripple record grew the access by 1.4 to 1.7 % at
tt and 2.0 % at ss, with no error at any frequency. The ripple record moves the cell
current, the stage poles and the latch delay with the supply, but holds the clock to
wordline delay at its measured value, so it leaves out the decoder's share of the growth.
The model's wordline to Q is shorter than the extracted slice's in `slice_read` (1.59 ns
at tt with SAE 1 ns late), whose bench starts the bias 0.14 ns before the wordline where
the macro starts it 0.41 ns before; the two were not compared further.

## The sequencer through the OpenROAD flow

`flow/run_flow.sh` takes `rtl/sram_seq.sv` through the kit's stock OpenROAD flow
(`$FLOW_HOME`, platform ihp-sg13g2, configuration `flow/config.mk`) into `build/flow`.
The flow repairs and times the slow and fast Liberty corners together, at the macro's
100 MHz clock with a 5 % derate (`flow/constraint.sdc`). After the flow, the script reads
the routed design with its extracted parasitics at the slow, typical and fast Liberty and
writes `slacks.rpt`, `holds.rpt` and `outputs.rpt` beside it. `make build` runs it (about
a minute, and one CPU-minute), and nothing it writes is committed.

The SDC gives each output its role. RA, CA, ACC, RD and WR are levels that latches pass
from the pins while CLK and the row replica are both low. Each must settle 0.5 ns before
the next CLK rise, the share of ctrl's buffers and the predecode, and the pins settle
1.5 ns before that rise, so a pin that changes with the latches open has 1.0 ns through
the sequencer. The replica is timed as a second clock, so that its fall, which reopens
the latches after an access, has a path to the outputs with the same 1.0 ns. DIN leaves
four flip-flops at the rise and keeps the 0.55 ns it had, inside the write's share (WEN
rises about 1.05 ns after the CLK pin at sf_1p08V_m40C, the earliest of the corners at
1.08 V, and the own row `din_before_wen` wants DIN settled 0.1 ns before it). Every pin may change again 0.18 ns after the
rise at the sequencer, the macro's stated hold of 0.3 ns less 0.12 ns for the clock's
input buffer, so the flow's hold check, with the clock's insertion delay to the latches,
holds the routed design to the stated hold. The kit's latch map has no latch with a
reset, so `flow/canonicalize.tcl` and `flow/cells_latch.v` map the access latch onto the
kit's reset latch, and `flow/post_cts.tcl` gives each clock tree's loads back to the net
that fed it before it puts one `sg13g2_buf_4` on the clock pin.

The figures below come from `signoff sim signoff/sram64x4.toml flow` on commit d232f4b
(about a CPU-minute); the flow's inputs have not changed since, and the CI run gave the
same slacks.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| setup slack, 5 % derate | 0.0775 ns | 0.2552 ns | 0.3533 ns |
| hold slack, 5 % derate | 0.074 ns | 0.1176 ns | 0.1405 ns |
| pin to latched output, latch open | 0.635 ns | 0.398 ns | 0.266 ns |
| latch opening (clock or replica fall) to output | 0.990 ns | 0.624 ns | 0.402 ns |
| clock rise to DIN | 0.445 ns | 0.281 ns | 0.187 ns |
| hold needed at the macro pin, A / WE / D / RST_N | 0.225 / 0.218 / 0.126 / 0.226 ns | | 0.160 / 0.156 / 0.121 / 0.157 ns |

The routed sequencer has 33 cells (five of them ties) in 640.5 um2, and no route
violation. The own row `pin_hold` holds the worst needed hold to the stated 0.3 ns.

Every whole-macro deck (macro, ripple, reset, standby, tank, pins, wake) runs the routed
netlist on the kit's cell models in d_cosim, compiled by `make build` into
`build/seq/sram_seq_gate.vvp`. Icarus runs it at zero delay. The decks run by trap at
reltol 1e-3 with KLU, and those that read cap the time step at 0.1 ns (tran's TMAX). Do
not run the netlist with a finer ceiling or a tighter reltol while its pins change: with a
10 ps ceiling at ss_1p08V_125C the co-simulated sequencer missed pin changes (a reported
case, not rerun here), and at
reltol 1e-4 it can miss an input change, so a write lands in the wrong row. d_cosim adds the flow's
clock-to-DIN delay at the Liberty of the supply (0.45, 0.28 and 0.19 ns at slow, typical
and fast), and a digital buffer gives the latched levels the rest of their latest delay,
the latch opening's (0.99, 0.62 and 0.40 ns in all), as `cells/sram64x4.spice` states;
`make build` checks both against the flow's report. Since the latched levels take the
latch opening's delay, the pins reach the predecode 0.35 ns later than they would: the
pins bench's 1.56 ns from the pins to the settled levels at ss is that pessimistic figure
(the routed path is about 1.2 ns against the 1.5 ns budget). No edge that times the array
passes through the sequencer, so clock to wordline does not depend on this delay. A latch
in d_cosim closes at the clock bridge's edge, without the clock's insertion delay, so no
hold failure can show there; the hold comes from the flow's timing above.
