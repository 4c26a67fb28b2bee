reset: sram64x4 reset falling late in a read and in a write

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* pins from the bench, 100 ohm sources with 100 ps edges
.include tests/cases/reset_stimulus.spice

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

* row 0 at 0, row 9 at 1, the rest seeded
.include tests/cases/reset_ic.spice

* start the periphery and the slices at their idle levels, so that the first Newton pass
* finds the start without gmin stepping (python3 -m sram_meas.start)
.include tests/cases/macro_start.spice

.include tests/cases/reset_save.spice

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
tran 1n 85n 0 0.1n

* write the vectors for the measurement
set wr_vecnames
set wr_singlescale
let idd = -i(vsup)
wrdata reset.dat v(clk) v(q0) v(q1) v(q2) v(q3) idd
.include tests/cases/reset_probe.spice
.endc
.end
