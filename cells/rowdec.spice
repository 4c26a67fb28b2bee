* Row decoder, 4 to 16, with wordline drivers

* gates local to this block
.subckt rowdec_inv A Y VDD VSS
* into two NAND2 inputs
XP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends rowdec_inv

.subckt rowdec_nand2 A B Y VDD VSS
* into four NOR3 inputs and 7 fF of wire, about 20 fF
XPA Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNA Y A MID VSS sg13_lv_nmos w=1.0u l=0.13u
XNB MID B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends rowdec_nand2

.subckt rowdec_nor3 A B C Y VDD VSS
* C sits nearest the output, so the last input to arrive (WLEN_B) finds the stack
* above it already charged. The three-high PMOS stack raises the driver's 2.5 um
* input in about 0.1 ns at ss; the NMOS turn the wordline off as fast.
XPA M1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPB M2 B M1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPC Y C M2 VDD sg13_lv_pmos w=1.5u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends rowdec_nor3

.subckt rowdec RA0 RA1 RA2 RA3 WLEN_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XINV0 RA0 RA0_B VDD VSS rowdec_inv
XINV1 RA1 RA1_B VDD VSS rowdec_inv
XINV2 RA2 RA2_B VDD VSS rowdec_inv
XINV3 RA3 RA3_B VDD VSS rowdec_inv

* predecode, active low (P0_k low for RA1:0 = k, P1_k low for RA3:2 = k)
XPRE0_0 RA0_B RA1_B P0_0 VDD VSS rowdec_nand2
XPRE0_1 RA0 RA1_B P0_1 VDD VSS rowdec_nand2
XPRE0_2 RA0_B RA1 P0_2 VDD VSS rowdec_nand2
XPRE0_3 RA0 RA1 P0_3 VDD VSS rowdec_nand2
XPRE1_0 RA2_B RA3_B P1_0 VDD VSS rowdec_nand2
XPRE1_1 RA2 RA3_B P1_1 VDD VSS rowdec_nand2
XPRE1_2 RA2_B RA3 P1_2 VDD VSS rowdec_nand2
XPRE1_3 RA2 RA3 P1_3 VDD VSS rowdec_nand2

* predecode and enable wires along 16 rows, about 35 um at 0.2 fF/um
CP0_0 P0_0 VSS 7f
CP0_1 P0_1 VSS 7f
CP0_2 P0_2 VSS 7f
CP0_3 P0_3 VSS 7f
CP1_0 P1_0 VSS 7f
CP1_1 P1_1 VSS 7f
CP1_2 P1_2 VSS 7f
CP1_3 P1_3 VSS 7f
CWLEN_B WLEN_B VSS 7f

* row select and wordline drivers, row r = 4 RA3:2 + RA1:0
XSEL0 P0_0 P1_0 WLEN_B SEL0 VDD VSS rowdec_nor3
XDRV0 SEL0 WL0 VDD VSS wl_driver
XSEL1 P0_1 P1_0 WLEN_B SEL1 VDD VSS rowdec_nor3
XDRV1 SEL1 WL1 VDD VSS wl_driver
XSEL2 P0_2 P1_0 WLEN_B SEL2 VDD VSS rowdec_nor3
XDRV2 SEL2 WL2 VDD VSS wl_driver
XSEL3 P0_3 P1_0 WLEN_B SEL3 VDD VSS rowdec_nor3
XDRV3 SEL3 WL3 VDD VSS wl_driver
XSEL4 P0_0 P1_1 WLEN_B SEL4 VDD VSS rowdec_nor3
XDRV4 SEL4 WL4 VDD VSS wl_driver
XSEL5 P0_1 P1_1 WLEN_B SEL5 VDD VSS rowdec_nor3
XDRV5 SEL5 WL5 VDD VSS wl_driver
XSEL6 P0_2 P1_1 WLEN_B SEL6 VDD VSS rowdec_nor3
XDRV6 SEL6 WL6 VDD VSS wl_driver
XSEL7 P0_3 P1_1 WLEN_B SEL7 VDD VSS rowdec_nor3
XDRV7 SEL7 WL7 VDD VSS wl_driver
XSEL8 P0_0 P1_2 WLEN_B SEL8 VDD VSS rowdec_nor3
XDRV8 SEL8 WL8 VDD VSS wl_driver
XSEL9 P0_1 P1_2 WLEN_B SEL9 VDD VSS rowdec_nor3
XDRV9 SEL9 WL9 VDD VSS wl_driver
XSEL10 P0_2 P1_2 WLEN_B SEL10 VDD VSS rowdec_nor3
XDRV10 SEL10 WL10 VDD VSS wl_driver
XSEL11 P0_3 P1_2 WLEN_B SEL11 VDD VSS rowdec_nor3
XDRV11 SEL11 WL11 VDD VSS wl_driver
XSEL12 P0_0 P1_3 WLEN_B SEL12 VDD VSS rowdec_nor3
XDRV12 SEL12 WL12 VDD VSS wl_driver
XSEL13 P0_1 P1_3 WLEN_B SEL13 VDD VSS rowdec_nor3
XDRV13 SEL13 WL13 VDD VSS wl_driver
XSEL14 P0_2 P1_3 WLEN_B SEL14 VDD VSS rowdec_nor3
XDRV14 SEL14 WL14 VDD VSS wl_driver
XSEL15 P0_3 P1_3 WLEN_B SEL15 VDD VSS rowdec_nor3
XDRV15 SEL15 WL15 VDD VSS wl_driver
.ends rowdec
