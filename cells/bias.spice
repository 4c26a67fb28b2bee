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

* standby keeper, the replica and the diode scaled down 80 times
* With CLKEN low nothing else drives VBN, and the hold capacitor's gate and the diode with
* its open switch leak it away in 5 to 70 us, so a read after a long standby found the
* tails off. The keeper holds VBN within 3 % of the enabled level at every corner, for
* 0.13 to 0.40 uA. Its diode is a stack of the main diode's 0.2 um length, since longer
* units lose the short channel's threshold and held VBN 11 to 19 % low, and of 0.3 um
* width, since 0.15 um units spread by 12 % over the corners.
XKP1 KP1 VSS VDD VDD sg13_lv_pmos w=0.4u l=13u
XKP2 KP2 VSS KP1 VDD sg13_lv_pmos w=0.4u l=13u
XKP3 KP3 VSS KP2 VDD sg13_lv_pmos w=0.4u l=13u
XKP4 VBN VSS KP3 VDD sg13_lv_pmos w=0.4u l=13u
XKN1 VBN VBN KN1 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN2 KN1 VBN KN2 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN3 KN2 VBN KN3 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN4 KN3 VBN KN4 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN5 KN4 VBN KN5 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN6 KN5 VBN KN6 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN7 KN6 VBN KN7 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN8 KN7 VBN KN8 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN9 KN8 VBN KN9 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN10 KN9 VBN KN10 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN11 KN10 VBN KN11 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN12 KN11 VBN KN12 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN13 KN12 VBN KN13 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN14 KN13 VBN KN14 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN15 KN14 VBN KN15 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN16 KN15 VBN KN16 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN17 KN16 VBN KN17 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN18 KN17 VBN KN18 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN19 KN18 VBN KN19 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN20 KN19 VBN KN20 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN21 KN20 VBN KN21 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN22 KN21 VBN KN22 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN23 KN22 VBN KN23 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN24 KN23 VBN KN24 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN25 KN24 VBN KN25 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN26 KN25 VBN KN26 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN27 KN26 VBN KN27 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN28 KN27 VBN KN28 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN29 KN28 VBN KN29 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN30 KN29 VBN KN30 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN31 KN30 VBN KN31 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN32 KN31 VBN KN32 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN33 KN32 VBN KN33 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN34 KN33 VBN KN34 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN35 KN34 VBN KN35 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN36 KN35 VBN KN36 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN37 KN36 VBN KN37 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN38 KN37 VBN KN38 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN39 KN38 VBN KN39 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN40 KN39 VBN KN40 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN41 KN40 VBN KN41 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN42 KN41 VBN KN42 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN43 KN42 VBN KN43 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN44 KN43 VBN KN44 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN45 KN44 VBN KN45 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN46 KN45 VBN KN46 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN47 KN46 VBN KN47 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN48 KN47 VBN KN48 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN49 KN48 VBN KN49 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN50 KN49 VBN KN50 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN51 KN50 VBN KN51 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN52 KN51 VBN KN52 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN53 KN52 VBN KN53 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN54 KN53 VBN KN54 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN55 KN54 VBN KN55 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN56 KN55 VBN KN56 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN57 KN56 VBN KN57 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN58 KN57 VBN KN58 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN59 KN58 VBN KN59 VSS sg13_lv_nmos w=0.3u l=0.2u
XKN60 KN59 VBN VSS VSS sg13_lv_nmos w=0.3u l=0.2u

* source switch of the diode, wide, so that its drop is a few mV
* With CLKEN low the replica and the diode draw nothing, and the keeper holds VBN, so
* CLKEN on the access edge finds the tails biased, with no start load. A switch at the
* diode's drain, or a pass gate to the tails, sits at mid rail and is nearly off at ss,
* 1.08 V, -40 C, which moved VBN or slowed its charge (doc/failures.rst).
XNS DS SWITCH VSS VSS sg13_lv_nmos w=2u l=0.13u

* hold capacitor, about 0.4 pF of gate
* SAE's edges kick VBN through the 16 tails' switches and the slice's wiring; with the
* tails' gates alone the held level moved by 0.17 V at tt, extracted slice.
XCH VSS VBN VSS VSS sg13_lv_nmos w=5u l=5u
.ends bias
