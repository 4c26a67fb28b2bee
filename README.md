# sram64x4: 256-bit SRAM macro with a timing-insensitive sense chain

sram64x4 is a 64-word by 4-bit static RAM on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-40 to 125 C) for an automotive microcontroller. Its 16 by 16 array of 6T cells is read
through a timing-insensitive sense chain, after the thesis "Research on circuit techniques
for low power, high reliability and high speed in SRAM" (Kenichi Osada, 2004), section 5.4
"Timing-insensitive sense amplifier". Each bit slice feeds its sense line through three
low-gain NMOS-pair stages with PMOS loads and current-source tails gated by sense enable,
then a static latch with hysteresis. The chain follows the bitline split as it grows and
never commits early, so the read does not depend on when sense enable fires. A small
SystemVerilog sequencer makes precharge, wordline and sense enable from the two clock
edges. Every analog block is hand-written SPICE under `cells/`.

## Block diagram

```
 CLK A[5:0] WE D[3:0] RST_N
   |     |    |    |     |
 [inbuf]  two inverters a pin
   |
 [sram_seq]  rtl/sram_seq.sv in d_cosim: A, WE, D registered on CLK rise;
   |         PRE_N CLKEN WLEN SAE WEN from the two clock edges
 [ctrl]      drivers and ordering: WLEN after the predecode, SAE and WEN after the
   |         far-end row replica, on CLK fall SAE and WEN, then WL, then precharge
 [rowdec] NAND2 predecode, NOR3 with WLEN_B, wl_driver  ->  WL[15:0]
 [coldec] CA[1:0] -> CSEL[3:0], CSELB[3:0]
 [array]  256 bitcells, BL/BLB[15:0], [precharge] on every column
 [bias]   replica load into a diode, VBN for the stage tails
 [slice] x4: colmux + write driver -> SBL/SBLB (+ precharge) -> sa_stage1 -> sa_stage
   |         -> sa_stage -> outlatch -> Q[i] (10 fF)
 [decap]  33 ohm in series with 8.1 pF MIM on VDD
 VDD pin <- 1 nH <- 1 ohm <- supply
```

Bit i of a word lives in columns 4i to 4i+3. A[5:2] selects the row and A[1:0] the column
within each group of four.

## Results

Every figure below comes from the sign-off run that `make check` made on a clean clone
of commit c42c94b (`signoff run signoff/sram64x4.toml`), on the schematic with estimated
wire loads. Nothing is extracted yet, and the read-path model is not built yet. A value
is the worst over the corners that the row names (all five corners where it names none).

| Row | Limit | Value | Worst at | Source |
|---|---|---|---|---|
| function_typical | 128 bits | 128 | tt_1p20V_27C | schematic |
| checkerboard | 128 bits | 128 | every corner | schematic |
| checkerboard_ss_cold | 128 bits | 128 | ss, 1.08 V, -40 C | schematic |
| access | <= 3.5 ns | 2.62 ns | ss_1p08V_125C | schematic (the row asks for the slice extracted: not drawn yet) |
| access_ss_cold | <= 3.5 ns | 2.70 ns | ss, 1.08 V, -40 C | schematic |
| read_current | <= 0.3 mA | 0.260 mA | tt_1p20V_27C | schematic |
| sense_timing | 10 reads | 10 | every corner | schematic |
| sense_timing_mismatch | 10 reads, 30 samples | 10 in every sample | tt_1p20V_27C | schematic |
| sense_timing_ss_cold | 10 reads | 10 | ss, 1.08 V, -40 C | schematic |
| ripple_reads | 64 bits | 64 | every corner | schematic |
| ripple_access | <= 15 % | 11.7 % | sf_1p08V_m40C | schematic |
| read_snm | >= 120 mV, 30 samples | 169.8 mV | fs_1p08V_125C | schematic |
| standby_current (stretch) | <= 2 uA | 5.49 uA, missed | ff, 1.32 V, 125 C | schematic |
| model_agreement | <= 10 % | not built | | pending |
| logic_bench, flow_routed, flow_setup, flow_hold | | not built | | pending |

The project adds rows of its own for the review findings and the block budgets. All are
met but the goal on late sense enable, which is on the pending list.

| Own row | Limit | Value | Source |
|---|---|---|---|
| late_sae_access_ns (goal) | <= 3.5 ns | 3.553 ns, missed | schematic: clk_to_wl 1.414 ns (ss, -40 C) plus late_sense_delay 2.139 ns (ss, -40 C) |
| write_disturb | 0 nodes | 0 | schematic, every corner |
| reset_reads, reset_disturb | 8 bits, 0 nodes | 8, 0 | schematic, every corner |
| decoder_one_hot, column_select | 0 | 0, 0 | schematic |
| decoder_glitch | <= 100 mV | 0.22 mV | schematic |
| decoder_delay, decoder_rise | <= 0.45 ns, <= 150 ps | 0.301 ns, 117 ps | schematic, ss |
| cell_read_current, cell_write | >= 15 uA, <= 1.5 ns | 33.9 uA, 0.567 ns | schematic |
| stage1_gain to stage3_gain | 3 to 6 | 3.12 to 4.31 | schematic |
| stage_headroom, stage_headroom_low_supply | >= 200 mV | 278 mV, 227 mV at 0.95 V | schematic |
| stage_tail_slow | >= 12 uA | 14.0 uA | schematic, ss |

![Reads at ss](doc/macro_reads.png)
![Read butterfly](doc/snm_butterfly.png)

The plots are drawn by `scripts/plots.py` from the same run.

## Using it

You need ngspice 45 with the Icarus bridge (`ivlng`), Icarus Verilog, GNU make, Python 3
with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the
sign-off tool `signoff`, which the project needs and does not contain. Only a `signoff
run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails
is on the list in `signoff/pending`.

Run the main job, the whole-macro bench at the typical corner, which prints its figures:

    make macro

Pass the tests as CI does (build, measurement tests, `signoff run` on every configuration,
then the pending list):

    make check

`make bench BENCH=slice_read CORNER=ss_1p08V_125C` runs any one bench at one corner.

## Benches

Each bench is a plain ngspice deck under `benches/` whose post script in `sram_meas/`
prints its figures. The times are the wall time of one run in the sign-off run above,
with eight runs sharing the eight cores, so a run alone takes less.

| Bench | What it runs | Time of one run |
|---|---|---|
| macro | whole macro, reset, checkerboard written and read, inverse written and read in reverse order, 66 cycles at 100 MHz, sequencer in d_cosim | 19 to 20 min |
| ripple | 16 reads at 16 phases of a 100 mV, 200 MHz supply square, then 16 without | 10 to 12 min |
| reset | reset falling late in a read and in a write, then reads | 2.5 to 5.5 min |
| standby | macro idle with the clock low after writes | 2.2 min |
| slice_read | one slice, 64 cells, ten reads with SAE 0 to 1 ns after the wordline, then three with SAE at it (two of them same-data reads), CLKEN 40 ps before the wordline driver input | about 1.5 min (36 runs) |
| decoder | row and column decoders, every address, in five passes with WLEN_B falling from 0.2 ns before to 0.2 ns after the predecode settles | about 1.5 min |
| stage | the three stages at their input common mode, latch hysteresis | under 10 s |
| snm | read butterfly by DC sweeps | about 1 s (150 runs) |
| cell | cell read current and write time | about 1 s |

That whole CI run took 32 minutes of wall time and 228 minutes of CPU on eight cores.
In an earlier run on a busier machine the macro runs took up to 26 minutes, past the
25-minute mark of the plan, so the configuration doubles every time-out (`patience = 2`). You could halve the wall time by splitting the macro bench
into its two passes, run side by side, the second starting from the checkerboard by
`.ic` as the ripple bench does.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `array.spice` is written by `scripts/array_gen.py` |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks |
| `sram_meas/` | measurement package, post scripts and the stimulus generator (`python3 -m sram_meas.pattern`) |
| `tests/` | pytest tests; `tests/cases/` holds the generated bench inputs |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review record and the design failures |
