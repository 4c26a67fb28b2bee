* Control drivers and access ordering

* gates local to this block
.subckt ctrl_inv A Y VDD VSS wp=0.6u wn=0.3u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VDD VSS wp=0.6u wn=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u
XNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends ctrl_nand2

.subckt ctrl_nor2 A B Y VDD VSS
XPA MID A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB Y B MID VDD sg13_lv_pmos w=1.2u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ctrl_nor2

.subckt ctrl_nor3 A B C Y VDD VSS
XPA M1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPB M2 B M1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPC Y C M2 VDD sg13_lv_pmos w=1.5u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends ctrl_nor3

.subckt ctrl PRE_N_D CLKEN_D WLEN_D SAE_D WEN_D RA0_D RA1_D RA2_D RA3_D CA0_D CA1_D
+ DIN0_D DIN1_D DIN2_D DIN3_D
+ PRE_N CLKEN WLEN_B SAE WEN RA0 RA1 RA2 RA3 CA0 CA1 DIN0 DIN1 DIN2 DIN3 RWL VDD VSS

* address and data drivers
XBRA0A RA0_D RA0N VDD VSS ctrl_inv
XBRA0B RA0N RA0 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBRA1A RA1_D RA1N VDD VSS ctrl_inv
XBRA1B RA1N RA1 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBRA2A RA2_D RA2N VDD VSS ctrl_inv
XBRA2B RA2N RA2 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBRA3A RA3_D RA3N VDD VSS ctrl_inv
XBRA3B RA3N RA3 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBCA0A CA0_D CA0N VDD VSS ctrl_inv
XBCA0B CA0N CA0 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBCA1A CA1_D CA1N VDD VSS ctrl_inv
XBCA1B CA1N CA1 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBD0A DIN0_D DIN0N VDD VSS ctrl_inv
XBD0B DIN0N DIN0 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBD1A DIN1_D DIN1N VDD VSS ctrl_inv
XBD1B DIN1N DIN1 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBD2A DIN2_D DIN2N VDD VSS ctrl_inv
XBD2B DIN2N DIN2 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XBD3A DIN3_D DIN3N VDD VSS ctrl_inv
XBD3B DIN3N DIN3 VDD VSS ctrl_inv wp=1.2u wn=0.6u

* bias enable
XBCKA CLKEN_D CLKENN VDD VSS ctrl_inv
XBCKB CLKENN CLKEN VDD VSS ctrl_inv

* wordline enable, held on until SAE and WEN are low
* The inverter pair delays WLEN_B's fall until the predecoded lines have settled. Without
* it WLEN_B fell 41 ps (ff) to 91 ps (ss, -40 C) before them, and the decoder raises the
* old row once WLEN_B leads by 0.1 ns at ff. WLEN_B carries 16 NOR3 gates and its wire,
* about 50 fF.
XWLE WLEN_D SAE WEN WLE_N VDD VSS ctrl_nor3
XWLI WLE_N WLE VDD VSS ctrl_inv wp=1.2u wn=0.6u
XWLD1 WLE WLD_N VDD VSS ctrl_inv wp=0.3u wn=0.15u
XWLD2 WLD_N WLD VDD VSS ctrl_inv wp=0.6u wn=0.3u
XWLB WLD WLEN_B VDD VSS ctrl_inv wp=4u wn=2u

* far-end row replica
* The same NOR3 as a decoded row into a half-width copy of the wordline driver, with half
* of a real row's far-end load: half the wordline wire estimate and three eighths of its
* pass-gate load (12 of its 32 gates of 0.2 um). RWL then leads the far end of a real WL
* by about the SAE gates' own delay. At full width this replica drew 8.5 uA of the read
* current at tt; at half width it draws about half of it.
XRNOR VSS VSS WLEN_B RWL_IN VDD VSS ctrl_nor3
XRDRV RWL_IN RWL VDD VSS wl_driver scale=0.5
XRL0 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL1 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL2 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL3 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL4 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL5 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
CRWL RWL VSS 5f

* sense enable, only once the far-end replica is high
XSAN SAE_D RWL SAEN VDD VSS ctrl_nand2 wp=1.2u wn=1.2u
XSAI SAEN SAE_IN VDD VSS ctrl_inv wp=2.4u wn=1.2u
XSAD SAE_IN SAE VDD VSS sae_driver

* write enable, only once the far-end replica is high
* By then the column select and data, which start from the same sequencer edge, have
* settled, so the write driver never pulls the bitline of the column before.
XWEN WEN_D RWL WENN VDD VSS ctrl_nand2
XWEI WENN WEN VDD VSS ctrl_inv wp=2.4u wn=1.2u

* precharge off while the sequencer says so or any wordline may still be high
XPRN PRE_N_D RWL PREN_N VDD VSS ctrl_nor2
XPR1 PREN_N PR1 VDD VSS ctrl_inv wp=1.2u wn=0.6u
XPR2 PR1 PR2 VDD VSS ctrl_inv wp=3.6u wn=1.8u
XPR3 PR2 PRE_N VDD VSS ctrl_inv wp=10u wn=5u
.ends ctrl
