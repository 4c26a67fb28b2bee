macro: sram64x4 writes and reads the checkerboard at 100 MHz

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* pins from the bench, 100 ohm sources with 100 ps edges
.include tests/cases/macro_stimulus.spice

* macro
* The sequencer inside runs as the flow's routed netlist with the flow's delay at the
* Liberty of the supply (cells/sram64x4.spice).
XDUT CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RST_N Q0 Q1 Q2 Q3 VDD 0 sram64x4
.include cells/sram64x4.spice
.include cells/array.spice
.include cells/slice.spice

* output loads
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

* the bias's settled level, from a copy that is always enabled and drives no tail
* It runs from a copy of the macro's supply node, so that its current stays out of idd.
EBIASREF VDD_REF 0 VDD 0 1
XBIASREF VDD_REF VBN_REF VDD_REF 0 bias
* start the copy at its enabled levels, its keeper's stack included (make biasref-nodesets):
* without them the operating point takes dynamic gmin stepping, 49 s of CPU against 5 s at tt
.nodeset v(vdd_ref)={vdd} v(vbn_ref)={0.557*vdd}
.include tests/cases/biasref_start.spice

* seeded start of every cell and latch
.include tests/cases/macro_ic.spice

* start the periphery and the slices at their idle levels, so that the first Newton pass
* finds the start without gmin stepping (python3 -m sram_meas.start)
.include tests/cases/macro_start.spice

.include tests/cases/macro_save.spice
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

* wordline enable and predecoded lines, for the race between them
.save v(xdut.wlen_b) v(xdut.xrowdec.p0_0) v(xdut.xrowdec.p0_1) v(xdut.xrowdec.p0_2) v(xdut.xrowdec.p0_3)
+ v(xdut.xrowdec.p1_0) v(xdut.xrowdec.p1_1) v(xdut.xrowdec.p1_2) v(xdut.xrowdec.p1_3)

* clock inside, precharge release and tail bias, against the wordline's rise
.save v(xdut.clk_i) v(xdut.pre_n) v(xdut.vbn) v(vbn_ref)

* write data and write enable, for the race between them
.save v(xdut.din0) v(xdut.din1) v(xdut.din2) v(xdut.din3) v(xdut.wen)

* Run the whole macro at ngspice's default reltol and with KLU, to keep its run inside
* the CI budget. Sparse 1.3 spent 20 times as long factoring at ss, 125 C.
* Integrate by trap, in 20 % less CPU time than gear. Against a reltol 1e-5 reference at
* tt, trap read access 2.6 % slow, on the safe side, and read current 0.2 % high
* (doc/failures.rst).
.option method=trap reltol=1e-3 klu

* Cap the time step at 0.1 ns: the SAE driver's pulse delay ramps slowly through the high
* phase, far from any source's breakpoint, and with steps of 0.15 to 0.2 ns there the runs
* stopped with too small a time step in its ramp or at the pulse's end (doc/failures.rst).

.control
tran 1n 665n 0 0.1n

* write the vectors for the measurement
set wr_vecnames
set wr_singlescale
let idd = -i(vsup)
wrdata macro.dat v(clk) v(q0) v(q1) v(q2) v(q3) idd v(xdut.clken) v(vdd)
wrdata macro_wl.dat v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6)
+ v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wlen_b) v(xdut.xrowdec.p0_0) v(xdut.xrowdec.p0_1) v(xdut.xrowdec.p0_2) v(xdut.xrowdec.p0_3)
+ v(xdut.xrowdec.p1_0) v(xdut.xrowdec.p1_1) v(xdut.xrowdec.p1_2) v(xdut.xrowdec.p1_3) v(xdut.pre_n) v(xdut.vbn)
+ v(xdut.clk_i) v(vbn_ref) v(xdut.din0) v(xdut.din1) v(xdut.din2) v(xdut.din3) v(xdut.wen)
.include tests/cases/macro_probe.spice
.endc
.end
