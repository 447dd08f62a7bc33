* presc ring -- the ring's top for the prescaler bench
.include header.spice
.include cells.spice

VDD  VDD 0 {vdd}
VSS  VSS 0 0
Vpd  pd  0 0

* Run the ring at its top: code 0, VCTRL at the supply, loaded as in the loop
Xbias VDD VSS pd ibcp ibcorr IB_RING iblw bias
XLcp ibcp ibcp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr ibcorr ibcorr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw iblw iblw VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc  VCTRL 0 {vdd}
Ven  VCO_EN 0 {vdd}
Vb3  BAND3 0 0
Vb2  BAND2 0 0
Vb1  BAND1 0 0
Vb0  BAND0 0 0
xring VDD VSS VCTRL IB_RING BAND3 BAND2 BAND1 BAND0 VCO_EN VCO ring
Xrd2  VDD VSS VCO VDD rd2o rd2ob div2
Xrps  VDD VSS VCO VDD VDD rpso presc45
Cwr   VCO 0 5f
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
save v(VCO) v(VDD)
tran 10p 14n 0 10p
wrdata ring.txt v(VCO) v(VDD)
meas tran tr5 when v(VCO)=0.9 rise=6
meas tran tr15 when v(VCO)=0.9 rise=16
let fr = 10/(tr15 - tr5)
echo "presc: ring top $&fr Hz"
.endc
.end
