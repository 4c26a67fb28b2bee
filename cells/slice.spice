* Sense slice
.subckt slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ PRE_N SAE VBN WEN DIN Q VDD VSS

* column mux and write driver
XMUX BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SBL SBLB WEN DIN VDD VSS colmux

* sense line precharge and equalizer
XPRE SBL SBLB PRE_N VDD precharge

* sense line wire: the drawn layout's extraction carries it

* sense chain
XS1 SBL SBLB S1P S1N SAE VBN VDD VSS sa_stage1
XS2 S1P S1N S2P S2N SAE VBN VDD VSS sa_stage
XS3 S2P S2N S3P S3N SAE VBN VDD VSS sa_stage

* output latch and Q driver
XLAT S3P S3N Q QB SAE VBN VDD VSS outlatch
.ends slice
