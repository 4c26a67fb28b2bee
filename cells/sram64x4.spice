* sram64x4 macro, 64 words of 4 bits

.subckt sram64x4 CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RST_N Q0 Q1 Q2 Q3 VDD VSS

* input buffers
XIN_CLK CLK CLK_I VDD VSS inbuf
XIN_RST_N RST_N RST_N_I VDD VSS inbuf
XIN_A0 A0 A0_I VDD VSS inbuf
XIN_A1 A1 A1_I VDD VSS inbuf
XIN_A2 A2 A2_I VDD VSS inbuf
XIN_A3 A3 A3_I VDD VSS inbuf
XIN_A4 A4 A4_I VDD VSS inbuf
XIN_A5 A5 A5_I VDD VSS inbuf
XIN_WE WE WE_I VDD VSS inbuf
XIN_D0 D0 D0_I VDD VSS inbuf
XIN_D1 D1 D1_I VDD VSS inbuf
XIN_D2 D2 D2_I VDD VSS inbuf
XIN_D3 D3 D3_I VDD VSS inbuf

* sequencer input pins and wire
* Each is the routed net's pin and wire capacitance at the slow Liberty in the flow's
* parasitics (OpenSTA report_net, the larger of its two figures, rounded up to 1 fF).
* The clock pin drives one buffer, which charges the flip-flops' clock pins and the
* latches' enable gate inside the sequencer (flow/post_cts.tcl). RST_N reaches the four
* data flip-flops and the latches' reset and data gates, and RWL the enable gate placed
* at its pin.
CIN_CLK CLK_I VSS 7f
CIN_RST_N RST_N_I VSS 48f
CIN_A0 A0_I VSS 8f
CIN_A1 A1_I VSS 9f
CIN_A2 A2_I VSS 8f
CIN_A3 A3_I VSS 6f
CIN_A4 A4_I VSS 8f
CIN_A5 A5_I VSS 6f
CIN_WE WE_I VSS 6f
CIN_D0 D0_I VSS 10f
CIN_D1 D1_I VSS 10f
CIN_D2 D2_I VSS 9f
CIN_D3 D3_I VSS 7f
CIN_RWL RWL VSS 11f

* sequencer
* It runs in Icarus as the flow's routed netlist on the kit's cell models at zero delay.
* Its outputs are levels that settle while CLK is low (row, column, access, read and
* write, through latches open while CLK and the row replica are low) and the write data
* (flip-flops on the CLK rise). Each group takes the flow's latest delay of its own role
* at the Liberty of the supply, without the derate: the write data the clock-to-DIN delay
* in d_cosim, the latched levels the latest of the pin and latch-opening delays, through
* a digital buffer that adds the difference. The slow Liberty serves 1.08 V (ss, and sf,
* fs and ff at 1.08 V, which have no Liberty of their own), typical 1.2 V and fast 1.32 V.
* With the flow's SDF annotated in Icarus, every rejected time step after a clock edge
* reverses Icarus's time, so the SDF is not used (doc/failures.rst). make build checks
* these delays against the flow's build/flow/outputs.rpt. No edge that times the array
* passes through the sequencer: the clock gates are transistors in ctrl.
ASEQIN [CLK_I RST_N_I A0_I A1_I A2_I A3_I A4_I A5_I WE_I D0_I D1_I D2_I D3_I] [clk_dig rst_n_dig a0_dig a1_dig a2_dig a3_dig a4_dig a5_dig we_dig d0_dig d1_dig d2_dig d3_dig] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* the row replica into the sequencer, which holds the latches closed while it is high
ASEQRWL [RWL] [rwl_dig] seq_in
ASEQ [clk_dig rst_n_dig a0_dig a1_dig a2_dig a3_dig a4_dig a5_dig we_dig d0_dig d1_dig d2_dig d3_dig rwl_dig] [ra0_seq ra1_seq ra2_seq ra3_seq ca0_seq ca1_seq din0_dig din1_dig din2_dig din3_dig acc_seq rd_seq wr_seq] null sram_seq

* the latched levels' further delay
ALRA0 ra0_seq ra0_dig seq_latched
ALRA1 ra1_seq ra1_dig seq_latched
ALRA2 ra2_seq ra2_dig seq_latched
ALRA3 ra3_seq ra3_dig seq_latched
ALCA0 ca0_seq ca0_dig seq_latched
ALCA1 ca1_seq ca1_dig seq_latched
ALACC acc_seq acc_dig seq_latched
ALRD rd_seq rd_dig seq_latched
ALWR wr_seq wr_dig seq_latched

* delays of the three Liberty corners
.if (vdd < 1.14)
.model sram_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sram_seq_gate.vvp"] delay=0.45n
.model seq_latched d_buffer rise_delay=0.54n fall_delay=0.54n
.elseif (vdd > 1.26)
.model sram_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sram_seq_gate.vvp"] delay=0.19n
.model seq_latched d_buffer rise_delay=0.21n fall_delay=0.21n
.else
.model sram_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sram_seq_gate.vvp"] delay=0.28n
.model seq_latched d_buffer rise_delay=0.34n fall_delay=0.34n
.endif
ASEQOUT [ra0_dig ra1_dig ra2_dig ra3_dig ca0_dig ca1_dig din0_dig din1_dig din2_dig din3_dig acc_dig rd_dig wr_dig] [RA0_D RA1_D RA2_D RA3_D CA0_D CA1_D DIN0_D DIN1_D DIN2_D DIN3_D ACC_D RD_D WR_D] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f

* control drivers, clock gates and ordering
XCTRL CLK_I ACC_D RD_D WR_D RA0_D RA1_D RA2_D RA3_D CA0_D CA1_D DIN0_D DIN1_D DIN2_D DIN3_D
+ PRE_N CLKEN WLEN_B SAE WEN RA0 RA1 RA2 RA3 CA0 CA1 DIN0 DIN1 DIN2 DIN3 RWL VBN VDD VSS ctrl

* row and column decoders
XROWDEC RA0 RA1 RA2 RA3 WLEN_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
XCOLDEC CA0 CA1 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 VDD VSS coldec

* array and bitline precharge
XARRAY BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array
XPRE0 BL0 BLB0 PRE_N VDD precharge
XPRE1 BL1 BLB1 PRE_N VDD precharge
XPRE2 BL2 BLB2 PRE_N VDD precharge
XPRE3 BL3 BLB3 PRE_N VDD precharge
XPRE4 BL4 BLB4 PRE_N VDD precharge
XPRE5 BL5 BLB5 PRE_N VDD precharge
XPRE6 BL6 BLB6 PRE_N VDD precharge
XPRE7 BL7 BLB7 PRE_N VDD precharge
XPRE8 BL8 BLB8 PRE_N VDD precharge
XPRE9 BL9 BLB9 PRE_N VDD precharge
XPRE10 BL10 BLB10 PRE_N VDD precharge
XPRE11 BL11 BLB11 PRE_N VDD precharge
XPRE12 BL12 BLB12 PRE_N VDD precharge
XPRE13 BL13 BLB13 PRE_N VDD precharge
XPRE14 BL14 BLB14 PRE_N VDD precharge
XPRE15 BL15 BLB15 PRE_N VDD precharge

* sense bias
XBIAS CLKEN VBN VDD VSS bias

* bit slices
XSLICE0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 PRE_N SAE VBN WEN DIN0 Q0 VDD VSS slice
XSLICE1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 PRE_N SAE VBN WEN DIN1 Q1 VDD VSS slice
XSLICE2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 PRE_N SAE VBN WEN DIN2 Q2 VDD VSS slice
XSLICE3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 PRE_N SAE VBN WEN DIN3 Q3 VDD VSS slice

* supply decoupling
XDECAP VDD VSS decap
.ends sram64x4
