* Control drivers, clock gates and access ordering

* gates local to this block
.subckt ctrl_inv A Y VDD VSS wp=0.6u wn=0.3u len=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={len}
XN Y A VSS VSS sg13_lv_nmos w={wn} l={len}
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VDD VSS wp=0.6u wn=0.6u
* B sits nearest the output
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA MID A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XNB Y B MID VSS sg13_lv_nmos w={wn} l=0.13u
.ends ctrl_nand2

.subckt ctrl_nand3 A B C Y VDD VSS wp=0.6u wn=0.9u
* C sits nearest the output
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA M1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XNB M2 B M1 VSS sg13_lv_nmos w={wn} l=0.13u
XNC Y C M2 VSS sg13_lv_nmos w={wn} l=0.13u
.ends ctrl_nand3

.subckt ctrl CLK_I ACC_D RD_D WR_D RA0_D RA1_D RA2_D RA3_D CA0_D CA1_D DIN0_D DIN1_D DIN2_D DIN3_D
+ PRE_N CLKEN WLEN_B SAE WEN RA0 RA1 RA2 RA3 CA0 CA1 DIN0 DIN1 DIN2 DIN3 RWL VBN VDD VSS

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

* access, read and write levels, settled while CLK is low
XBACA ACC_D ACCN VDD VSS ctrl_inv wp=0.3u wn=0.15u
XBACB ACCN ACC VDD VSS ctrl_inv
XBRDA RD_D RDN VDD VSS ctrl_inv wp=0.3u wn=0.15u
XBRDB RDN RD VDD VSS ctrl_inv
XBWRA WR_D WRN VDD VSS ctrl_inv wp=0.3u wn=0.15u
XBWRB WRN WR VDD VSS ctrl_inv

* access clock gate, the edge that fires the wordline and releases precharge
XGATE ACC CLK_I GATE_N VDD VSS ctrl_nand2 wp=0.9u wn=1.2u

* wordline enable, held on until SAE and WEN are low
* WLEN_B carries 16 NOR3 gates and about 50 fF of wire.
XSAEB SAE SAE_B VDD VSS ctrl_inv wp=0.3u wn=0.15u
XWENB WEN WEN_B VDD VSS ctrl_inv wp=0.3u wn=0.15u
XWLE SAE_B WEN_B GATE_N WLE VDD VSS ctrl_nand3 wp=1.5u wn=0.9u
XWLB WLE WLEN_B VDD VSS ctrl_inv wp=5u wn=3u

* far-end row replica
* The same NOR3 as a decoded row into a half-width copy of the wordline driver, with half
* of a real row's far-end load: half the wordline wire estimate and three eighths of its
* pass-gate load (12 of its 32 gates of 0.2 um). RWL then leads the far end of a real WL
* by about the SAE gates' own delay.
XRNOR VSS VSS WLEN_B RWL_IN VDD VSS ctrl_nor3
XRDRV RWL_IN RWL VDD VSS ctrl_replica_driver
XRL0 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL1 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL2 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL3 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL4 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRL5 VSS RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
CRWL RWL VSS 5f

* sense enable, the clock on a read once the far-end replica is high
XSAN CLK_I RD RWL SAEN VDD VSS ctrl_nand3 wp=1.2u wn=1.8u
XSAI SAEN SAE_IN VDD VSS ctrl_inv wp=1.2u wn=0.6u
XSAD SAE_IN SAE VBN VDD VSS sae_driver

* write enable, the clock on a write once the far-end replica is high and the write data
* have settled
* By then the column select has settled, so the write driver never pulls the bitline
* of another column. DIN leaves the sequencer's flip-flops on the clock's rise and reaches
* the write drivers about 0.8 ns after the CLK pin at 1.08 V, as soon as RWL does at sf
* and fs, where the replica is fast and the slow Liberty still times the sequencer. One
* long inverter after RWL_B holds WEN back another 0.2 to 0.3 ns, so that the drivers
* never start on the last write's data.
XRWLW RWL_B RWL_W VDD VSS ctrl_inv wp=0.6u wn=0.3u len=0.5u
XWEN CLK_I WR RWL_W WENN VDD VSS ctrl_nand3 wp=0.6u wn=0.9u
XWEI WENN WEN VDD VSS ctrl_inv wp=2.4u wn=1.2u

* precharge off from the access edge until the far-end replica is low again
* Three stages from the gate against the wordline's five, so precharge lets go of the
* bitlines before any wordline starts to rise.
XRWLB RWL RWL_B VDD VSS ctrl_inv
XPRX RWL_B GATE_N PREX VDD VSS ctrl_nand2 wp=1.5u wn=1.2u
XPR2 PREX PR2 VDD VSS ctrl_inv wp=4u wn=2u
XPR3 PR2 PRE_N VDD VSS ctrl_inv wp=10u wn=5u

* bias enable, the clock on a read until SAE rises, and on through reset so that VBN is
* charged
* The bias holds VBN between reads, so CLKEN on the access edge finds it settled. It only
* tops VBN up before SAE rises and then leaves it to hold, since the SAE driver takes back
* SAE's kick on VBN; a replica on through the clock-high phase drew 8 uA more. CLKEN ends
* on the SAE driver's input, since SAE itself falls at the end of its pulse, while the
* clock is still high, and would turn the bias on again.
XSAIB SAE_IN SAE_IN_B VDD VSS ctrl_inv wp=0.3u wn=0.15u
XCKX SAE_IN_B RD CLK_I CLKENX VDD VSS ctrl_nand3 wp=0.45u wn=3u
XCKE ACC CLKENX CLKEN VDD VSS ctrl_nand2 wp=4u wn=0.6u
.ends ctrl

* wordline driver at half width, for the row replica
* The wl_driver cell is drawn at full width and its extracted netlist takes no parameters,
* so the replica's half-width copy is a subcircuit of its own.
.subckt ctrl_replica_driver IN WL VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 WL MID VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XN2 WL MID VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends ctrl_replica_driver

.subckt ctrl_nor3 A B C Y VDD VSS
XPA M1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPB M2 B M1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPC Y C M2 VDD sg13_lv_pmos w=1.5u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends ctrl_nor3
