* Sense enable driver
.subckt sae_driver IN SAE VBN VDD VSS

* first gate, fanout about 5: IN while the pulse delay has not yet run out
XP1A MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1B MID LATE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1A MID IN NS VSS sg13_lv_nmos w=1u l=0.13u
XN1B NS LATE_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* last inverter, 12 stage switches of 2 um (4 fF each), 8 latch switches of 0.5 um and 15 fF of wire, about 70 fF
XP2 SAE MID VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 SAE MID VSS VSS sg13_lv_nmos w=2u l=0.13u

* pulse delay, three inverters with long NMOS into 1 um gate capacitors, then two fast ones
* The tails draw most of a read's current, and with SAE held to the clock's fall they
* ran about 4.7 ns a read at tt. The pulse ends SAE 2.4 ns after it rises at tt, 2.9 ns
* at ss, -40 C, 2.4 ns at sf, -40 C and 1.6 ns at ff, -40 C, about twice the chain's
* slowest SAE to Q at each corner, and the keeper then holds Q. The slow NMOS set the
* delay and the PMOS reset it soon after IN falls. Without the capacitors each long gate
* kicked the next node 0.2 to 0.4 V past the rails, and whole-macro runs stopped there
* with too small a time step; the fast pair gives the first gate a sharp edge.
XDP1 D1 IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN1 D1 IN VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XDC1 VSS D1 VSS VSS sg13_lv_nmos w=1u l=1u
XDP2 D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN2 D2 D1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XDC2 VSS D2 VSS VSS sg13_lv_nmos w=1u l=1u
XDP3 D3 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN3 D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XDC3 VSS D3 VSS VSS sg13_lv_nmos w=1u l=1u

* two fast inverters, so that the first gate sees a sharp edge
XDP4 D4 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN4 D4 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDP5 LATE_B D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDN5 LATE_B D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* kick compensation into the tail bias, 2.2 um square (about 7 fF)
* SAE's edges couple charge into VBN through the tails' switches and the slice's wiring,
* and MID swings the other way, so this capacitor takes it back. With the slice drawn at
* the column pitch, SAE's fall left the held VBN 12 % under its settled level at the next
* wordline at fs, 125 C with the smallest MIM capacitor, and 8.9 % with this one
* (doc/failures.rst).
XCK MID VBN cap_cmim w=2.2u l=2.2u
.ends sae_driver
