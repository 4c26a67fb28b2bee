* Input pin buffer
.subckt inbuf A Y VDD VSS

* first stage, about 1.5 fF on the pin, inside the 5 fF pin budget
XP1 MID A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN1 MID A VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* second stage, fanout 3, into the sequencer input and its wire
XP2 Y MID VDD VDD sg13_lv_pmos w=1.80u l=0.13u
XN2 Y MID VSS VSS sg13_lv_nmos w=0.90u l=0.13u
.ends inbuf
