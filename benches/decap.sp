decap: DC leakage of the supply decoupling alone

* supply through the package
VSUP VDD_SRC 0 {vdd}
RSUP VDD_SRC VDD_PKG 1
LSUP VDD_PKG VDD 1n

* decap alone
XDECAP VDD 0 decap

.control
* run a short transient from the operating point and keep the supply current
tran 10p 2n
set wr_vecnames
set wr_singlescale
let idd = -i(vsup)
wrdata decap.dat idd
.endc
.end
