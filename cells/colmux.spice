* 4:1 column mux and write driver
.subckt colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SBL SBLB WEN DIN VDD VSS

* transmission gates, PMOS passes the read levels near VDD, NMOS the write low
XN0 BL0 CSEL0 SBL VSS sg13_lv_nmos w=1u l=0.13u
XP0 BL0 CSELB0 SBL VDD sg13_lv_pmos w=1u l=0.13u
XNB0 BLB0 CSEL0 SBLB VSS sg13_lv_nmos w=1u l=0.13u
XPB0 BLB0 CSELB0 SBLB VDD sg13_lv_pmos w=1u l=0.13u

XN1 BL1 CSEL1 SBL VSS sg13_lv_nmos w=1u l=0.13u
XP1 BL1 CSELB1 SBL VDD sg13_lv_pmos w=1u l=0.13u
XNB1 BLB1 CSEL1 SBLB VSS sg13_lv_nmos w=1u l=0.13u
XPB1 BLB1 CSELB1 SBLB VDD sg13_lv_pmos w=1u l=0.13u

XN2 BL2 CSEL2 SBL VSS sg13_lv_nmos w=1u l=0.13u
XP2 BL2 CSELB2 SBL VDD sg13_lv_pmos w=1u l=0.13u
XNB2 BLB2 CSEL2 SBLB VSS sg13_lv_nmos w=1u l=0.13u
XPB2 BLB2 CSELB2 SBLB VDD sg13_lv_pmos w=1u l=0.13u

XN3 BL3 CSEL3 SBL VSS sg13_lv_nmos w=1u l=0.13u
XP3 BL3 CSELB3 SBL VDD sg13_lv_pmos w=1u l=0.13u
XNB3 BLB3 CSEL3 SBLB VSS sg13_lv_nmos w=1u l=0.13u
XPB3 BLB3 CSELB3 SBLB VDD sg13_lv_pmos w=1u l=0.13u

* data complement
XDP DINB DIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* write driver, DIN=1 pulls SBLB low and DIN=0 pulls SBL low
XWB SBLB WEN WB VSS sg13_lv_nmos w=2u l=0.13u
XDB WB DIN VSS VSS sg13_lv_nmos w=2u l=0.13u
XW SBL WEN W VSS sg13_lv_nmos w=2u l=0.13u
XD W DINB VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends colmux
