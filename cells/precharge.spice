* Bitline precharge and equalizer
.subckt precharge BL BLB PRE_N VDD

* precharge pair, 25 fF back to VDD well inside 1.5 ns at ss
XP1 BL PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* equalizer
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.4u l=0.13u
.ends precharge
