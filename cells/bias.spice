* Sense tail bias
.subckt bias CLKEN VBN VDD VSS

* enable inverter, into both replica loads, the start delay and the off switch
XIP CLKENB CLKEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN CLKENB CLKEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* replica, one stage load with its gate at VSS while enabled, into one diode; its
* current I_L sets VBN, and a stage tail of 1.5 times the diode's width draws 1.5 I_L
XPR1 VBN CLKENB VDD VDD sg13_lv_pmos w=0.4u l=0.6u

* start load, twice a replica load, for the first 0.5 to 1.2 ns after CLKEN
* Three times I_L then charges VBN, its 12 stage tails and 4 latch tails about as fast
* as the first cut's pair of replica branches did (2 I_L for the whole cycle), and only
* the one branch draws for the rest of the cycle. The start's length only moves how soon
* the tails reach their current, never what they settle to.
XPR2 VK CLKENB VDD VDD sg13_lv_pmos w=0.8u l=0.6u
XPK VBN KD VK VDD sg13_lv_pmos w=1u l=0.13u

* start delay, two long-channel inverters and a sharp one: CLKEN to KD rising is about
* 0.5 ns at ff, -40 C, 0.7 ns at tt and 0.8 to 1.2 ns at ss, as VBN's charge tracks
XKD1 KA CLKENB VDD VSS bias_inv_long
XKD2 KB KA VDD VSS bias_inv_long
XKP3 KD KB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XKN3 KD KB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* diode, the width of a stage tail over 1.5
XND1 VBN VBN VSS VSS sg13_lv_nmos w=0.4u l=0.2u

* hold VBN at VSS while disabled
XNOFF VBN CLKENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bias

* long-channel inverter of the start delay, about 0.35 ns a stage at tt
.subckt bias_inv_long Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=1.0u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=1.0u
.ends bias_inv_long
