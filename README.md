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

RESULTS_TABLE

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

BENCH_TABLE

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
