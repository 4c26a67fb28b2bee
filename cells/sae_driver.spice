* Sense enable driver
.subckt sae_driver IN SAE VDD VSS

* first inverter, fanout about 5
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* last inverter, 12 stage switches of 2 um (4 fF each), 8 latch switches of 0.5 um and 15 fF of wire, about 70 fF
XP2 SAE MID VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 SAE MID VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends sae_driver
