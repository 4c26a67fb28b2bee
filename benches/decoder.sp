* Row and column decoder timing and one-hot check

* supply
VSUPPLY VDD 0 {vdd}

* decoders
X1 RA0 RA1 RA2 RA3 WLEN_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rowdec
X2 CA0 CA1 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 VDD 0 coldec

* address counts 0 to 15, one value every 3 ns from 1 ns, starting from 15
* Each bit falls at 1 ns, so RA and CA step 15 to 0 into the first cycle as they do 7 to 8 later.
VRA0 RASRC0 0 pulse({vdd} 0 1n 80p 80p 2.92n 6n)
RRA0 RASRC0 RA0 500
VRA1 RASRC1 0 pulse({vdd} 0 1n 80p 80p 5.92n 12n)
RRA1 RASRC1 RA1 500
VRA2 RASRC2 0 pulse({vdd} 0 1n 80p 80p 11.92n 24n)
RRA2 RASRC2 RA2 500
VRA3 RASRC3 0 pulse({vdd} 0 1n 80p 80p 23.92n 48n)
RRA3 RASRC3 RA3 500
VCA0 CASRC0 0 pulse({vdd} 0 1n 80p 80p 2.92n 6n)
RCA0 CASRC0 CA0 500
VCA1 CASRC1 0 pulse({vdd} 0 1n 80p 80p 5.92n 12n)
RCA1 CASRC1 CA1 500

* wordline enable, low for 1.2 ns in each cycle from wlen_start on
* The control section moves wlen_start so that WLEN_B falls from 0.2 ns before to 0.2 ns
* after the predecoded lines settle, the race that ctrl runs in the macro.
.param wlen_start=2n
VWLEN WLENSRC 0 pulse({vdd} 0 {wlen_start} 80p 80p 1.12n 3n)
RWLEN WLENSRC WLEN_B 500

* wordline load, four sections of wire each with four cells' pass gates
* Every cell holds Q low on one side and high on the other. A low-side pass gate is
* taken as an NMOS with drain and source at VSS (fully inverted, a third above the
* real gate in saturation), a high-side one as an NMOS with drain and source at VDD
* (weak inversion, as the real one). Against 16 bitcells holding a checkerboard, this
* load reads 0 to 2 ps slower in delay, rise and fall at ss, tt and ff. The wire is
* 40 fF (array budget) and 60 ohm (Metal2 over 30 um).
.subckt wlload NEAR FAR VDD VSS
RW1 NEAR N1 15
RW2 N1 N2 15
RW3 N2 N3 15
RW4 N3 FAR 15

* section N1, each device four 0.2 um pass gates
CWN1 N1 VSS 10f
XONN1 VSS N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOFFN1 VDD N1 VDD VSS sg13_lv_nmos w=0.8u l=0.13u

* section N2, each device four 0.2 um pass gates
CWN2 N2 VSS 10f
XONN2 VSS N2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOFFN2 VDD N2 VDD VSS sg13_lv_nmos w=0.8u l=0.13u

* section N3, each device four 0.2 um pass gates
CWN3 N3 VSS 10f
XONN3 VSS N3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOFFN3 VDD N3 VDD VSS sg13_lv_nmos w=0.8u l=0.13u

* section FAR, each device four 0.2 um pass gates
CWFAR FAR VSS 10f
XONFAR VSS FAR VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XOFFFAR VDD FAR VDD VSS sg13_lv_nmos w=0.8u l=0.13u
.ends wlload

* one load on every wordline
XLOAD0 WL0 WLF0 VDD 0 wlload
XLOAD1 WL1 WLF1 VDD 0 wlload
XLOAD2 WL2 WLF2 VDD 0 wlload
XLOAD3 WL3 WLF3 VDD 0 wlload
XLOAD4 WL4 WLF4 VDD 0 wlload
XLOAD5 WL5 WLF5 VDD 0 wlload
XLOAD6 WL6 WLF6 VDD 0 wlload
XLOAD7 WL7 WLF7 VDD 0 wlload
XLOAD8 WL8 WLF8 VDD 0 wlload
XLOAD9 WL9 WLF9 VDD 0 wlload
XLOAD10 WL10 WLF10 VDD 0 wlload
XLOAD11 WL11 WLF11 VDD 0 wlload
XLOAD12 WL12 WLF12 VDD 0 wlload
XLOAD13 WL13 WLF13 VDD 0 wlload
XLOAD14 WL14 WLF14 VDD 0 wlload
XLOAD15 WL15 WLF15 VDD 0 wlload

* column select load per line, two 1 um mux gates in each of four slices at about
* 2 fF/um and 60 um of wire at 0.2 fF/um, 28 fF
CCSEL0 CSEL0 0 30f
CCSELB0 CSELB0 0 30f
CCSEL1 CSEL1 0 30f
CCSELB1 CSELB1 0 30f
CCSEL2 CSEL2 0 30f
CCSELB2 CSELB2 0 30f
CCSEL3 CSEL3 0 30f
CCSELB3 CSELB3 0 30f

* KLU, 15 % less CPU time than Sparse 1.3 here
.option klu

.control
set wr_vecnames
set wr_singlescale

* time the first address step, 15 to 0, and the enable's own lag
* Each time is the first 5 ps sample past 50%, found by adding 1 s to every sample short of it.
tran 5p 4n
let half = 0.5 * v(vdd)[0]
let p00 = vecmin(time + (v(x1.p0_0) gt half))
let p03 = vecmin(time + (v(x1.p0_3) lt half))
let p10 = vecmin(time + (v(x1.p1_0) gt half))
let p13 = vecmin(time + (v(x1.p1_3) lt half))
let wlen_fall = vecmin(time + (v(wlen_b) gt half))
let settle = p00
if p03 > settle
  let settle = p03
end
if p10 > settle
  let settle = p10
end
if p13 > settle
  let settle = p13
end
let lag = wlen_fall - 2n
echo "decoder: predecode settles at $&settle s, WLEN_B lags its source by $&lag s"

* Keep the two times as variables, since each transient below starts a new plot.
set settle_time = "$&settle"
set enable_lag = "$&lag"

* sweep the enable's fall from 0.2 ns before to 0.2 ns after the settling
foreach step 0 1 2 3 4
  let start = $settle_time - $enable_lag + ($step - 2) * 100p
  set start_time = "$&start"
  alterparam wlen_start = $start_time
  reset
  tran 20p 48n
  echo "decoder: pass $step, WLEN_B source falls at $start_time s"
  wrdata decoder_{$step}.txt v(wlen_b) v(ra0) v(ra1) v(ra2) v(ra3) v(ca0) v(ca1) v(x1.p0_0) v(x1.p0_1) v(x1.p0_2)
+ v(x1.p0_3) v(x1.p1_0) v(x1.p1_1) v(x1.p1_2) v(x1.p1_3) v(wlf0) v(wlf1) v(wlf2) v(wlf3) v(wlf4)
+ v(wlf5) v(wlf6) v(wlf7) v(wlf8) v(wlf9) v(wlf10) v(wlf11) v(wlf12) v(wlf13) v(wlf14)
+ v(wlf15) v(csel0) v(csel1) v(csel2) v(csel3) v(cselb0) v(cselb1) v(cselb2) v(cselb3)
end
.endc

.end
