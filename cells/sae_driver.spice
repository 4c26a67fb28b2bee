* Sense enable driver
.subckt sae_driver IN SAE VBN VDD VSS

* first inverter, fanout about 5
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* last inverter, 12 stage switches of 2 um (4 fF each), 8 latch switches of 0.5 um and 15 fF of wire, about 70 fF
XP2 SAE MID VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 SAE MID VSS VSS sg13_lv_nmos w=2u l=0.13u

* kick compensation into the tail bias, 12 fF
* SAE's edges couple about 12 fF into VBN through the tails' switches and the slice's
* wiring (kicks of 0.17 V on the extracted slice at tt without the bias's hold capacitor,
* 0.03 V with it), and each kick raised or lowered the 16 tails' current by some 30 % until
* the bias had pulled VBN back. MID swings the other way, so this capacitor takes the
* same charge back.
XCK MID VBN cap_cmim w=2u l=2u
.ends sae_driver
