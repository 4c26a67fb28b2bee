* Sense tail bias
.subckt bias CLKEN VBN VDD VSS

* enable inverter
XIP CLKENB CLKEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN CLKENB CLKEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* replica, one stage load with its gate at VSS while enabled, into one diode; its
* current I_L sets VREP, and a stage tail of 1.5 times the diode's width draws 1.5 I_L
XPR1 VREP CLKENB VDD VDD sg13_lv_pmos w=0.4u l=0.6u
XND1 VREP VREP VSS VSS sg13_lv_nmos w=0.4u l=0.2u

* pass gate to the tails' gates, which hold VBN while it is open
* With CLKEN low the replica and its diode draw nothing and VREP sinks, but no path pulls
* the 16 tail gates, so VBN keeps its settled level until the next read, and CLKEN on the
* access edge finds the tails biased with no start load. A switch in the diode's own path
* held VBN as well, but moved its level, and cost 33 mV of the pairs' headroom at 0.95 V.
XSN VREP CLKEN VBN VSS sg13_lv_nmos w=0.6u l=0.13u
XSP VREP CLKENB VBN VDD sg13_lv_pmos w=0.6u l=0.13u
.ends bias
