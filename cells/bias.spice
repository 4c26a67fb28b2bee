* Sense tail bias
.subckt bias CLKEN VBN VDD VSS

* enable inverters, the second for the wide switch so that CLKEN carries one small gate
XIP CLKENB CLKEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIN CLKENB CLKEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XIP2 SWITCH CLKENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XIN2 SWITCH CLKENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* replica's gate, one stage after the switch's gate
* The replica turns off only once the diode's source switch is off. Driven from CLKENB,
* it turned off first and the diode drew VBN down for the inverter's delay, 6 mV each read.
XIP3 PGATE SWITCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIN3 PGATE SWITCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica, one stage load with its gate at VSS while enabled, into one diode; its
* current I_L sets VBN, and a stage tail of 1.5 times the diode's width draws 1.5 I_L
XPR1 VBN PGATE VDD VDD sg13_lv_pmos w=0.4u l=0.6u
XND1 VBN VBN DS VSS sg13_lv_nmos w=0.4u l=0.2u

* source switch of the diode, wide, so that its drop is a few mV
* With CLKEN low the replica and the diode draw nothing, and no path pulls VBN, so the
* tails' gates and the hold capacitor keep its settled level until the next read. CLKEN
* on the access edge then finds the tails biased, with no start load. A switch at the
* diode's drain, or a pass gate to the tails, sits at mid rail and is nearly off at ss,
* 1.08 V, -40 C, which moved VBN or slowed its charge (doc/failures.rst).
XNS DS SWITCH VSS VSS sg13_lv_nmos w=2u l=0.13u

* hold capacitor, about 0.4 pF of gate
* SAE's edges kick VBN through the 16 tails' switches and the slice's wiring; with the
* tails' gates alone the held level moved by 0.17 V at tt, extracted slice.
XCH VSS VBN VSS VSS sg13_lv_nmos w=5u l=5u
.ends bias
