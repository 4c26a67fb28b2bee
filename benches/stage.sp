stage: sense chain at its real common modes, from the real bias, loaded by the output latch

* supply, with an ammeter on each stage so that its tail current is read
VDD VDD 0 {vdd}
VA1 VDD VDD1 0
VA2 VDD VDD2 0
VA3 VDD VDD3 0

* enables held high through the bench source resistance
VCLKEN CLKEN_SRC 0 {vdd}
RCLKEN CLKEN_SRC CLKEN 200
VSAE SAE_SRC 0 {vdd}
RSAE SAE_SRC SAE 200

* stage 1 inputs at VDD, as the precharged sense lines leave them; VDIFF moves INN about VDD
VINP INP_SRC 0 {vdd}
RINP INP_SRC INP 200
VREF INN_REF 0 {vdd}
VDIFF INN_SRC INN_REF 0
RINN INN_SRC INN 200

* bias and chain, each stage loaded by the next
XBIAS CLKEN VBN VDD 0 bias
XS1 INP INN S1P S1N SAE VBN VDD1 0 sa_stage1
XS2 S1P S1N S2P S2N SAE VBN VDD2 0 sa_stage
XS3 S2P S2N S3P S3N SAE VBN VDD3 0 sa_stage
XLAT S3P S3N Q QB SAE VBN VDD 0 outlatch
CQ Q 0 10f

* Give each sweep point more Newton iterations: where the latch trips, the default 50 at
* ff_1p32V_m40C and at ss, -40 C, and 200 there, ran out, and ngspice fell back to a
* transient start.
.option itl2=1000

.control
set wr_vecnames
set wr_singlescale

* around balance, wide enough for the offset of a mismatch sample
dc VDIFF -50m 50m 50u
wrdata stage_fine.txt v(inp) v(inn) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(xs1.cs) v(xs2.cs) v(xs3.cs) i(va1) i(va2) i(va3)

* full steering both ways
dc VDIFF -300m 300m 2m
wrdata stage_wide.txt v(inp) v(inn) v(s3p) v(s3n)

* latch trip going up, then coming down; each point starts from the last, so the latch keeps its state
dc VDIFF 150m -150m -100u
wrdata stage_up.txt v(inp) v(inn) v(s3p) v(s3n) v(q)
dc VDIFF -150m 150m 100u
wrdata stage_down.txt v(inp) v(inn) v(s3p) v(s3n) v(q)
.endc
.end
