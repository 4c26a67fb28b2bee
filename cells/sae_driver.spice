* Sense enable driver
.subckt sae_driver IN SAE VBN VDD VSS

* first inverter, fanout about 5
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* last inverter, 12 stage switches of 2 um (4 fF each), 8 latch switches of 0.5 um and 15 fF of wire, about 70 fF
XP2 SAE MID VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 SAE MID VSS VSS sg13_lv_nmos w=2u l=0.13u

* kick compensation into the tail bias, the smallest MIM capacitor (MIM.f: 1.30 um2)
* SAE's rise couples charge into VBN through the tails' switches and the slice's wiring,
* and the 16 tails then draw their channels' charge from VBN; the coupling is the larger
* by a few fC. MID swings the other way, so this capacitor takes that back. With 12 fF
* here, VBN fell by 16 mV as SAE rose at ss, 125 C, the held VBN sat 10 % under the
* bias's settled level at tt, and the late read was 0.13 ns slower (doc/failures.rst).
XCK MID VBN cap_cmim w=1.14u l=1.15u
.ends sae_driver
