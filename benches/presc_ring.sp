* presc ring -- the ring's top for the prescaler bench
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
Vpd  pd  0 0

* Run the ring at its top: code 0, VCTRL at the supply, loaded as in the loop
Xbias vdd 0 pd ibcp ibcorr ibring iblw bias
XLcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr ibcorr ibcorr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw iblw iblw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc  vctrl 0 {vdd}
Ven  vcoen 0 {vdd}
Xring vdd 0 vctrl ibring 0 0 0 0 vcoen rout ring
Xrd2  vdd 0 rout vdd rd2o rd2ob div2
Xrps  vdd 0 rout vdd vdd rpso presc45
Cwr   rout 0 5f
Crd2  rd2o 0 5f
Crd2b rd2ob 0 5f
Crps  rpso 0 5f
.ic v(xring.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* Run 2 ns of start and about 20 periods
tran 10p 14n 0 10p
wrdata ring.txt v(rout) v(vdd)
meas tran tr5 when v(rout)=0.9 rise=6
meas tran tr15 when v(rout)=0.9 rise=16
let fr = 10/(tr15 - tr5)
echo "presc: ring top $&fr Hz"
.endc
.end
