* Damped supply decoupling
.subckt decap VDD VSS

* series damping, 33 ohm, near sqrt(1 nH / 1.4 pF) = 27 ohm for the own VDD capacitance
* from an AC run of the whole macro at tt with this block taken out
XR1 VDD MID VSS rsil w=1u l=3.5u

* MIM capacitor, 8.1 pF, over 4x the macro's own VDD capacitance, no gate leakage
XC1 MID VSS cap_cmim w=52u l=52u
XC2 MID VSS cap_cmim w=52u l=52u
.ends decap
