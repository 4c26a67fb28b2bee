* Wordline driver
.subckt wl_driver IN WL VDD VSS

* first stage, fanout about 4 into the last
XP1 MID IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* last stage, 16 pass-gate pairs and 40 fF of wire
XP2 WL MID VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XN2 WL MID VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends wl_driver
