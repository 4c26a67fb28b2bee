* Bitcell read static noise margin
* One bitcell instance is swept twice through its storage node ports Q and QB, so both
* halves of the butterfly come from the same mismatch draw, and the extracted cell is
* forced and read exactly at DC. A node is forced through 1 milliohm and left free
* through 1 teraohm, swapped with alter between the sweeps.

* cell in read bias
X1 BL BLB WL VDD 0 Q QB bitcell
VSUPPLY VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 {vdd}

* forcing sources on the storage nodes
RFORCEQ Q FORCEQ 1e12
RFORCEQB QB FORCEQB 1e12
VFORCEQ FORCEQ 0 0
VFORCEQB FORCEQB 0 0

.csparam sweep_top={vdd}

.control
set wr_vecnames
set wr_singlescale

* QB inverter with Q forced
alter rforceq 1e-3
dc vforceq 0 $&sweep_top 1m
wrdata snm_force_q.txt v(q) v(qb)

* Q inverter with QB forced
alter rforceq 1e12
alter rforceqb 1e-3
dc vforceqb 0 $&sweep_top 1m
wrdata snm_force_qb.txt v(q) v(qb)
.endc

.end
