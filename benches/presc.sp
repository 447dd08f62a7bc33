* presc bench -- (a) prescaler headroom over the ring's highest frequency,
*                (b) divide ratio of presc45 + ctr for N = 16..24 at 1.2 GHz.
* (a) The ring (biased by the bias block, band code 0, VCTRL at the supply: the pump's
*     upper rail at most), loaded by its real next stages presc45 and div2, gives the
*     ring's highest frequency FR (ring.txt).  Then two prescalers, one at MC = 0 and one
*     at MC = 1, each driven like the ring drives it (source, 100 ohm, two inverters sized
*     like the ring's output buffer) and loaded with div2 beside it as in the loop, take
*     one slow chirp from 0.6 FR to 3 FR (chirp.txt); the post script counts input
*     cycles in every output period and finds the first wrong one.
* (b) presc45 + ctr as in the loop (ctr on the prescaler's output, MC back, DIV into the
*     PFD), driven at 1.2 GHz through the same driver, RSTN released at 3 ns; one run
*     per N (mod_N.txt), long enough for four DIV periods after the first.
* ena, enm and vcoen switch the chirp, the 1.2 GHz drive and the ring on for their own
* runs only (one circuit: the idle sections stay static).
.param fch0=1.5e9 fch1=5e9 tch=100e-9 ena=0 enm=0 nn=16 vcoen=1
.param b4={floor(nn/16)-2*floor(nn/32)} b3={floor(nn/8)-2*floor(nn/16)}
.param b2={floor(nn/4)-2*floor(nn/8)} b1={floor(nn/2)-2*floor(nn/4)} b0={nn-2*floor(nn/2)}

Vdd  vdd 0 {vdd}
Vpd  pd  0 0

* ---- (a) ring at its top: bias, code 0, VCTRL = vdd ------------------------------
Xbias vdd 0 pd ibcp ibcorr ibring iblw bias
XLcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr ibcorr ibcorr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw iblw iblw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc  vctrl 0 {vdd}
Ven  vcoen 0 {vcoen*vdd}
Xring vdd 0 vctrl ibring 0 0 0 0 vcoen rout ring
Xrd2  vdd 0 rout vdd rd2o rd2ob div2
Xrps  vdd 0 rout vdd vdd rpso presc45
Cwr   rout 0 5f
Crd2  rd2o 0 5f
Crd2b rd2ob 0 5f
Crps  rpso 0 5f
.ic v(xring.n1)=0

* ---- (a) chirp into two prescalers -------------------------------------------------
* phase of a linear chirp fch0 -> fch1 over tch; tanh gives ~0.1-period edges at the
* source, the 100 ohm and two inverters give the CMOS edges the prescaler sees
Bch chs 0 V = {ena*vdd}*0.5*(1 + tanh(6*sin(6.283185307*({fch0}*time + 0.5*({fch1}-{fch0})/{tch}*time*time))))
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

* ---- (b) presc45 + ctr at 1.2 GHz --------------------------------------------------
Vm ms 0 PULSE(0 {enm*vdd} 0 60p 60p 356.67p 833.33p)
Rm ms min 100
XPm1 m1  min vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNm1 m1  min 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPm2 ckm m1  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNm2 ckm m1  0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwm ckm 0 5f
Vrsm rstm 0 PWL(0 0 3n 0 3.1n {vdd})
Vn4 n4 0 {b4*vdd}
Vn3 n3 0 {b3*vdd}
Vn2 n2 0 {b2*vdd}
Vn1 n1 0 {b1*vdd}
Vn0 n0 0 {b0*vdd}
Xpm  vdd 0 ckm mc rstm pout presc45
Xctr vdd 0 pout n4 n3 n2 n1 n0 rstm mc div ctr
Xdm  vdd 0 ckm vdd dmo dmob div2
Cdm  dmo 0 2f
Cdmb dmob 0 2f
* DIV into the PFD as in the loop (REF held low, PFD running)
Xpfd vdd 0 0 div vdd up upb dn dnb pfd
Cup up 0 2f
Cdn dn 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* (a1) ring alone: 2 ns start plus ~20 periods
alterparam vcoen = 1
alterparam ena = 0
alterparam enm = 0
reset
tran 10p 14n 0 10p
wrdata ring.txt v(rout) v(vdd)
meas tran tr5 when v(rout)=0.9 rise=6
meas tran tr15 when v(rout)=0.9 rise=16
let fr = 10/(tr15 - tr5)
echo "ring top estimate: $&fr Hz"
* (a2) chirp 0.6 FR -> 3 FR over 200 input cycles
let f0 = 0.6*fr
let f1 = 3.0*fr
let tc = 200/(0.5*(f0 + f1))
let tmx = 1/(40*f1)
set f0s = "$&f0"
set f1s = "$&f1"
set tcs = "$&tc"
set tmxs = "$&tmx"
destroy all
alterparam vcoen = 0
alterparam ena = 1
alterparam fch0 = $f0s
alterparam fch1 = $f1s
alterparam tch = $tcs
reset
tran $tmxs $tcs 0 $tmxs
wrdata chirp.txt v(ck4) v(ck5) v(o4) v(o5) v(vdd)
destroy all
* (b) modulus at 1.2 GHz, N = 16..24
alterparam ena = 0
alterparam enm = 1
foreach n 16 17 18 19 20 21 22 23 24
  alterparam nn = $n
  let ts = 5e-9 + (4*$n + 1)/1.2e9
  reset
  tran 20p $&ts 0 20p
  wrdata mod_{$n}.txt v(ckm) v(div) v(vdd)
  destroy all
end
.endc
.end
