tank: supply impedance of the package with the idle macro and its decap

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* impedance probe, 1 A of AC into the macro's VDD node, so v(VDD) reads in ohms
IPROBE 0 VDD DC 0 AC 1

* pins through 100 ohm: clock low, reset asserted, the others low
VCLK_SRC CLK_SRC 0 0
RCLK_SRC CLK_SRC CLK 100
VRST_SRC RST_N_SRC 0 0
RRST_SRC RST_N_SRC RST_N 100
VLOW_SRC LOW_SRC 0 0
RWE_SRC LOW_SRC WE 100
RA0_SRC LOW_SRC A0 100
RA1_SRC LOW_SRC A1 100
RA2_SRC LOW_SRC A2 100
RA3_SRC LOW_SRC A3 100
RA4_SRC LOW_SRC A4 100
RA5_SRC LOW_SRC A5 100
RD0_SRC LOW_SRC D0 100
RD1_SRC LOW_SRC D1 100
RD2_SRC LOW_SRC D2 100
RD3_SRC LOW_SRC D3 100

* macro
XDUT CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RST_N Q0 Q1 Q2 Q3 VDD 0 sram64x4
.include cells/sram64x4.spice
.include cells/array.spice
.include cells/slice.spice

* output loads
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

* Start every cell and latch from the macro bench's seeded state, and the macro's nets
* from their idle levels. These are node sets, since .ic does not reach an AC run's
* operating point.
.include tests/cases/tank_start.spice

.option klu

* The sequencer's Icarus run can serve one analysis only, so the AC run finds its own
* operating point and there is no separate op.
.control
ac dec 40 10meg 10g

* write |Z| for the measurement
set wr_vecnames
set wr_singlescale
let zmag = mag(v(vdd))
wrdata tank.dat zmag
.endc
.end
