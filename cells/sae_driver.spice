* Sense enable driver
.subckt sae_driver IN SAE VBN VDD VSS

* first inverter, fanout about 5
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* last inverter, 12 stage switches of 2 um (4 fF each), 8 latch switches of 0.5 um and 15 fF of wire, about 70 fF
XP2 SAE MID VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 SAE MID VSS VSS sg13_lv_nmos w=2u l=0.13u

* kick compensation into the tail bias, 2.2 um square (about 7 fF)
* SAE's edges couple charge into VBN through the tails' switches and the slice's wiring,
* and MID swings the other way, so this capacitor takes it back. With the slice drawn at
* the column pitch, SAE's fall left the held VBN 12 % under its settled level at the next
* wordline at fs, 125 C with the smallest MIM capacitor, and 8.9 % with this one
* (doc/failures.rst).
XCK MID VBN cap_cmim w=2.2u l=2.2u
.ends sae_driver
