* Sense stage 1
.subckt sa_stage1 INP INN OUTP OUTN SAE VBN VDD VSS

* loads, triode PMOS, the bias replica device; sets about 26 uA tails at tt and 14 uA at ss
XPL1 OUTN VSS VDD VDD sg13_lv_pmos w=0.4u l=0.6u
XPL2 OUTP VSS VDD VDD sg13_lv_pmos w=0.4u l=0.6u

* input pair, wide for offset; its gates sit at VDD, so Vgs must exceed the load drop
XN1 OUTN INP CS VSS sg13_lv_nmos w=3u l=0.13u
XN2 OUTP INN CS VSS sg13_lv_nmos w=3u l=0.13u

* enable switch above the tail, so the tail source keeps its source at VSS like the bias diode
XSW CS SAE TAIL VSS sg13_lv_nmos w=2u l=0.13u

* tail source, 0.75x the bias diode pair, about 1.5x what one load carries at the replica's
* drop, so a fully steered output falls well below the common mode
XT TAIL VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends sa_stage1
