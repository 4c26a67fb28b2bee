* Wordline driver
.subckt wl_driver IN WL VDD VSS

* first stage, NMOS strong for a sharp MID fall into the last stage's 11 um of gate
XP1 MID IN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* last stage, 16 cells' pass gates and 40 fF of wire, WL 10-90% about 120 ps at ss
XP2 WL MID VDD VDD sg13_lv_pmos w=8.0u l=0.13u
XN2 WL MID VSS VSS sg13_lv_nmos w=3.0u l=0.13u
.ends wl_driver
