* outbuf -- divider and output buffer bench
.param fin=1.2e9
.param tper={1/fin}
Vdd    vdd    0 {vdd}
Vddd   vdd_d  0 {vdd}
Vddo   vdd_o  0 {vdd}
* Drive through two inverters sized like the ring's output buffer, so that div2 sees a real CMOS
* edge; OUTB carries a copy of outbuf's first stage.
Vsrc src 0 PULSE(0 {vdd} 0 100p 100p {0.5*tper-100p} {tper})
Rsrc src ckin 50
XPa ck1 ckin vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XNa ck1 ckin 0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XPb ck  ck1  vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XNb ck  ck1  0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
Vrst rstn 0 PWL(0 0 1n 0 1.1n {vdd})
Xdiv2 vdd_d 0 ck rstn dout doutb div2
Xbuf  vdd_o 0 dout clkout outbuf
* load OUTB like OUT
XPl lb doutb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNl lb doutb 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cload clkout 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
echo "outbuf: input at 1200, 1000, 800 MHz"
alterparam fin = 1200e6
reset
tran 10p 30n
let id2 = -i(vddd)
let iob = -i(vddo)
wrdata duty_1200.txt v(clkout) v(dout) v(ck) v(vdd) id2 iob
alterparam fin = 1000e6
reset
tran 10p 30n
let id2 = -i(vddd)
let iob = -i(vddo)
wrdata duty_1000.txt v(clkout) v(dout) v(ck) v(vdd) id2 iob
alterparam fin = 800e6
reset
tran 10p 30n
let id2 = -i(vddd)
let iob = -i(vddo)
wrdata duty_800.txt v(clkout) v(dout) v(ck) v(vdd) id2 iob
.endc
.end
