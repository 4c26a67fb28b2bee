* Output latch with hysteresis
.subckt outlatch INP INN Q VDD VSS

* set devices, off while both inputs sit at VDD
XPSX X INN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPSXB XB INP VDD VDD sg13_lv_pmos w=1u l=0.13u

* storage pair
XPA X XB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA X XB HX VSS sg13_lv_nmos w=0.3u l=0.13u
XPB XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB XB X HXB VSS sg13_lv_nmos w=0.3u l=0.13u

* hold releases; the input that sets a node also lets go of it, so the trip is sharp
XHA HX INN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHB HXB INP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Q driver into 10 fF
XPQ Q XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNQ Q XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends outlatch
