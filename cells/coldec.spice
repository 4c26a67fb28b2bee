* Column decoder, 2 to 4

* gates local to this block
* Each select line is driven straight from one gate, so either polarity settles in
* two stages from CA: a NOR2 of the address bits makes CSEL, a NAND2 makes CSELB.
.subckt coldec_inv A Y VDD VSS
* into two NOR2 and two NAND2 inputs, about 22 um of gate
XP Y A VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends coldec_inv

.subckt coldec_nor2 A B Y VDD VSS
* two-high PMOS stack raises 30 fF of select line in about 0.1 ns at ss
XPA MID A VDD VDD sg13_lv_pmos w=5.0u l=0.13u
XPB Y B MID VDD sg13_lv_pmos w=5.0u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends coldec_nor2

.subckt coldec_nand2 A B Y VDD VSS
* two-high NMOS stack lowers 30 fF of select line in about 0.1 ns at ss
XPA Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNA Y A MID VSS sg13_lv_nmos w=3.0u l=0.13u
XNB MID B VSS VSS sg13_lv_nmos w=3.0u l=0.13u
.ends coldec_nand2

.subckt coldec CA0 CA1 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 VDD VSS

* address complements
XINV0 CA0 CA0_B VDD VSS coldec_inv
XINV1 CA1 CA1_B VDD VSS coldec_inv

* CSEL k high for CA = k
XSEL0 CA0 CA1 CSEL0 VDD VSS coldec_nor2
XSEL1 CA0_B CA1 CSEL1 VDD VSS coldec_nor2
XSEL2 CA0 CA1_B CSEL2 VDD VSS coldec_nor2
XSEL3 CA0_B CA1_B CSEL3 VDD VSS coldec_nor2

* CSELB k low for CA = k
XSELB0 CA0_B CA1_B CSELB0 VDD VSS coldec_nand2
XSELB1 CA0 CA1_B CSELB1 VDD VSS coldec_nand2
XSELB2 CA0_B CA1 CSELB2 VDD VSS coldec_nand2
XSELB3 CA0 CA1 CSELB3 VDD VSS coldec_nand2
.ends coldec
