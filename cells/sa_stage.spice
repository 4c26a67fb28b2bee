* Sense stage 2 and 3
.subckt sa_stage INP INN OUTP OUTN SAE VBN VDD VSS

* loads, triode PMOS, the bias replica device; sets about 26 uA tails at tt and 14 uA at ss
XPL1 OUTN VSS VDD VDD sg13_lv_pmos w=0.4u l=0.6u
XPL2 OUTP VSS VDD VDD sg13_lv_pmos w=0.4u l=0.6u

* input pair, near weak inversion at the previous stage's output common mode; 2 um keeps
* the stage outputs light
XN1 OUTN INP CS VSS sg13_lv_nmos w=2u l=0.13u
XN2 OUTP INN CS VSS sg13_lv_nmos w=2u l=0.13u

* enable switch above the tail
XSW CS SAE TAIL VSS sg13_lv_nmos w=2u l=0.13u

* tail source, 0.75x the bias diode pair
XT TAIL VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends sa_stage
