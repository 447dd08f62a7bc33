* presc chirp -- a /4 and a /5 prescaler under a chirp
.include header.spice
.include cells.spice

.param fch0=1.5e9 fch1=5e9 tch=100e-9
Vdd  vdd 0 {vdd}

* phase of a linear chirp fch0 -> fch1 over tch; tanh gives ~0.1-period edges at the
* source, the 100 ohm and two inverters give the CMOS edges the prescaler sees
Bch chs 0 V = {vdd}*0.5*(1 + tanh(6*sin(6.283185307*({fch0}*time + 0.5*({fch1}-{fch0})/{tch}*time*time))))
Rch chs chin 100
XPc1 ch1 chin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc1 ch1 chin 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc2 ck4 ch1  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNc2 ck4 ch1  0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPc3 ch3 chin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc3 ch3 chin 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc4 ck5 ch3  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNc4 ck5 ch3  0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw4 ck4 0 5f
Cw5 ck5 0 5f
Vrsa rsta 0 PWL(0 0 0.5n 0 0.6n {vdd})
Xp4  vdd 0 ck4 0   rsta o4 presc45
Xp5  vdd 0 ck5 vdd rsta o5 presc45
Xd4  vdd 0 ck4 vdd d4o d4ob div2
Xd5  vdd 0 ck5 vdd d5o d5ob div2
Co4 o4 0 5f
Co5 o5 0 5f
Cd4 d4o 0 2f
Cd5 d5o 0 2f
Cd4b d4ob 0 2f
Cd5b d5ob 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* Chirp 0.6 FR to 3 FR over 200 input cycles; the driver gives f0, f1, tch and tmax
alterparam fch0 = $f0
alterparam fch1 = $f1
alterparam tch = $tch
reset
save v(ck4) v(ck5) v(o4) v(o5) v(vdd)
tran $tmax $tch 0 $tmax
wrdata chirp.txt v(ck4) v(ck5) v(o4) v(o5) v(vdd)
.endc
.end
