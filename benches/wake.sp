wake: sram64x4 writes and reads straight after a standby

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* pins from the bench, 100 ohm sources with 100 ps edges
.include tests/cases/wake_stimulus.spice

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

* the sequencer's access level as a standby leaves it, until the first clock edge
* The sequencer in d_cosim presents its outputs only after its delay, so in the operating
* point its access level is low, as in reset, and CLKEN would charge VBN. A standby with
* RST_N high leaves it high and CLKEN low. This switch holds ctrl's buffered access level
* high through the operating point and opens 2 ns in, once the sequencer's own level has
* risen, so that the run starts as a standby of any length ends, with VBN at the level
* that the bias holds while CLKEN is low.
VACC_HOLD ACC_HOLD 0 PWL(0 1 2n 1 2.1n 0)
SACC_HOLD xdut.xctrl.accn 0 ACC_HOLD 0 acc_hold
.model acc_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12

* seeded start of every cell and latch
.include tests/cases/wake_ic.spice

* start the periphery and the slices at their standby levels, so that the first Newton pass
* finds the start without gmin stepping (python3 -m sram_meas.start)
.include tests/cases/wake_start.spice

.include tests/cases/wake_save.spice
.save v(xdut.wl0) v(xdut.wl15) v(xdut.vbn) v(vbn_ref)

* Run the whole macro at ngspice's default reltol, with KLU and by trap, as the macro bench,
* with its step ceiling of 0.1 ns (benches/macro.sp).
.option method=trap reltol=1e-3 klu

.control
tran 1n 125n 0 0.1n

* write the vectors for the measurement
set wr_vecnames
set wr_singlescale
let idd = -i(vsup)
wrdata wake.dat v(clk) v(q0) v(q1) v(q2) v(q3) idd v(xdut.clken) v(vdd)
wrdata wake_wl.dat v(xdut.wl0) v(xdut.wl15) v(xdut.vbn) v(vbn_ref)
.include tests/cases/wake_probe.spice
.endc
.end
