* Bitcell read current and write time

* supply
VSUPPLY VDD 0 {vdd}

* wordline, 80 ps edge through 1 kohm
VWLSRC WLSRC 0 pwl(0 0 0.5n 0 0.58n {vdd})
RWL WLSRC WL 1k

* read cell holding QB low, bitlines held at the supply
X1 RBL RBLB WL VDD 0 Q1 QB1 bitcell
VRBL RBL 0 {vdd}
VRBLB RBLB 0 {vdd}

* write cell holding Q high, bitlines precharged and left floating
* 25 fF per bitline stands for 15 idle cells' drains and the column wire (array budget).
X2 WBL WBLB WL VDD 0 Q2 QB2 bitcell
CWBL WBL 0 25f
CWBLB WBLB 0 25f
XPRE WBL WBLB VDD VDD precharge

* column mux gates of the selected column, on, 1 um as in the mux
VCSEL CSEL 0 {vdd}
XTGN1 WBL CSEL SBL 0 sg13_lv_nmos w=1u l=0.13u
XTGP1 WBL 0 SBL VDD sg13_lv_pmos w=1u l=0.13u
XTGN2 WBLB CSEL SBLB 0 sg13_lv_nmos w=1u l=0.13u
XTGP2 WBLB 0 SBLB VDD sg13_lv_pmos w=1u l=0.13u

* sense bitlines, 45 fF each (column mux budget)
CSBL SBL 0 45f
CSBLB SBLB 0 45f

* write driver, one 1 um device for the mux's stack of two 2 um ones
* It pulls SBL low from the same instant as the wordline rises, the slower order.
VWENSRC WENSRC 0 pwl(0 0 0.5n 0 0.58n {vdd})
RWEN WENSRC WEN 1k
XWD SBL WEN 0 0 sg13_lv_nmos w=1u l=0.13u

* stored data and precharged lines
.ic v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0
.ic v(wbl)={vdd} v(wblb)={vdd} v(sbl)={vdd} v(sblb)={vdd}

.control
set wr_vecnames
set wr_singlescale
tran 20p 3n
wrdata cell.txt v(wl) i(vrblb) v(qb1) v(q2) v(qb2)
.endc

.end
