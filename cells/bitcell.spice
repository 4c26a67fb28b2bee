* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS Q QB

* storage inverters
* pull-down 2.5x the pass gate, for read SNM above 170 mV at fs, 1.08 V, 125 C
* pull-up at minimum width, so the pass gate wins a write at sf, -40 C
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* pass gates, read current about twice the 15 uA budget at ss
XPG1 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
.ends bitcell
