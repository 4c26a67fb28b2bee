standby: sram64x4 idle with the clock low after two writes

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* pins: reset for one cycle, write 0x5 to word 0 and 0xA to word 63, then idle
VCLK_SRC CLK_SRC 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n 4)
RCLK_SRC CLK_SRC CLK 100
VRST_SRC RST_N_SRC 0 PWL(0 0 12.5n 0 12.6n {vdd})
RRST_SRC RST_N_SRC RST_N 100
VWE_SRC WE_SRC 0 PWL(0 0 12.5n 0 12.6n {vdd} 32.5n {vdd} 32.6n 0)
RWE_SRC WE_SRC WE 100
VA_SRC A_SRC 0 PWL(0 0 22.5n 0 22.6n {vdd})
RA0_SRC A_SRC A0 100
RA1_SRC A_SRC A1 100
RA2_SRC A_SRC A2 100
RA3_SRC A_SRC A3 100
RA4_SRC A_SRC A4 100
RA5_SRC A_SRC A5 100
VD0_SRC D0_SRC 0 PWL(0 0 12.5n 0 12.6n {vdd} 22.5n {vdd} 22.6n 0)
RD0_SRC D0_SRC D0 100
RD2_SRC D0_SRC D2 100
VD1_SRC D1_SRC 0 PWL(0 0 22.5n 0 22.6n {vdd})
RD1_SRC D1_SRC D1 100
RD3_SRC D1_SRC D3 100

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

* seeded start of every cell and latch
.include tests/cases/macro_ic.spice

* start the periphery and the slices at their idle levels, so that the first Newton pass
* finds the start without gmin stepping (python3 -m sram_meas.start)
.include tests/cases/macro_start.spice

.save i(vsup)

* Run the whole macro at ngspice's default reltol and with KLU, to keep its run inside
* the CI budget. Sparse 1.3 spent 20 times as long factoring at ss, 125 C.
* Integrate by trap, in 20 % less CPU time than gear. Against a reltol 1e-5 reference at
* tt, trap read access 2.6 % slow, on the safe side, and read current 0.2 % high
* (doc/failures.rst).
.option method=trap reltol=1e-3 klu

.control
tran 1n 240n

* write the supply current
set wr_vecnames
set wr_singlescale
let idd = -i(vsup)
wrdata standby.dat idd
.endc
.end
