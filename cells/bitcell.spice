* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS

* storage inverters, pull-down twice the pass gate for read stability
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* pass gates
XPG1 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u
.ends bitcell
