* Damped supply decoupling
.subckt decap VDD VSS

* series damping, about sqrt(1 nH / C own) for the macro's own 12 pF
XR1 VDD MID VSS rsil w=4u l=2.5u

* MIM capacitor, 4x the macro's own VDD capacitance, no gate leakage in standby
XC1 MID VSS cap_cmim w=100u l=100u
XC2 MID VSS cap_cmim w=100u l=100u
XC3 MID VSS cap_cmim w=100u l=100u
.ends decap
