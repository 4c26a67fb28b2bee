* Sense tail bias
.subckt bias CLKEN VBN VDD VSS

* enable inverter
XIP CLKENB CLKEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIN CLKENB CLKEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica, two stage loads in parallel, gates at VSS while enabled; twice a load's current
* charges VBN, its 12 stage tails and 4 latch tails of the same size within about 1 ns of CLKEN at ss
XPR1 VBN CLKENB VDD VDD sg13_lv_pmos w=0.4u l=0.6u
XPR2 VBN CLKENB VDD VDD sg13_lv_pmos w=0.4u l=0.6u

* diode pair, one per replica load
XND1 VBN VBN VSS VSS sg13_lv_nmos w=0.4u l=0.2u
XND2 VBN VBN VSS VSS sg13_lv_nmos w=0.4u l=0.2u

* hold VBN at VSS while disabled
XNOFF VBN CLKENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bias
