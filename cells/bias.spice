* Sense tail bias
.subckt bias CLKEN VBN VDD VSS

* enable inverter
XIP CLKENB CLKEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN CLKENB CLKEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* replica, half a stage load with its gate at VSS while enabled, into half a diode
* Both at half width set VBN as a full load into a full diode would, with half its
* current I_L, so a stage tail (three times this diode's width) draws 1.5 I_L as before.
XPR1 VBN CLKENB VDD VDD sg13_lv_pmos w=0.2u l=0.6u

* diode under an enable switch, as each stage tail sits under its SAE switch
* With CLKEN low the switch opens and nothing pulls VBN, so the 16 tail gates hold it
* at its settled level until the next read. CLKEN on the access edge then finds the
* tails biased, and no start load is needed.
XNS VBN CLKEN DD VSS sg13_lv_nmos w=0.3u l=0.13u
XND1 DD VBN VSS VSS sg13_lv_nmos w=0.2u l=0.2u
.ends bias
