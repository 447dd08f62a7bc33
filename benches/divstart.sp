* divstart -- divider start after reset

* ---- schedule: one slot a release, m VCO periods long plus a phase step of dph -----
* Slot k releases DIV_RSTN at r_k, resets again 2.5 periods before the next release, and
* changes N half a period into that reset. Slots 0-5 run N = 20 at six phases across one VCO
* period, slot 6 runs N = 16 and slot 7 N = 24.
.param b3=0 b2=0 b1=0 b0=0 vc=0.9 run=0 tv=1n m=16 dph={1/6} t0=6n tr=100p
.param ls={(m+dph)*tv} ta={(m-2.5)*tv} tn={(m-2)*tv}
.param r0={t0} r1={t0+ls} r2={t0+2*ls} r3={t0+3*ls} r4={t0+4*ls} r5={t0+5*ls}
.param r6={t0+6*ls} r7={t0+7*ls}

Vdd vdd 0 {vdd}

* ---- ring at its preset band and VCTRL, with its bias ------------------------------
Xbias vdd 0 0 ibcp ibcorr ibring iblw bias
XLcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr ibcorr ibcorr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw iblw iblw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc vcs 0 {vc}
Rvc vcs vctrl 2k
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Ven vcoen 0 {vdd}
Xringbias vdd 0 vctrl ibring vcoen sum ringbias
Xring vdd 0 sum band3 band2 band1 band0 vcoen vco ring
Cwvco vco 0 5f

* ---- loads on the VCO: divide-by-2 into the output buffer and 100 fF ----------------
Xd2 vdd 0 vco vcoen o2 o2b div2
Cwo2 o2 0 3f
Xob vdd 0 o2 clkout outbuf
Cclk clkout 0 100f

* ---- divider under test ------------------------------------------------------------
Xpre vdd 0 vco mc rstn pre presc45
Xctr vdd 0 pre n4 n3 n2 n1 n0 rstn mc div ctr
* DIV into the PFD (reference held low), 6 fF of wire and a 5 fF logic input
Xpfd vdd 0 0 div rstn up upb dn dnb pfd
Cup up 0 2f
Cdn dn 0 2f
Cwdiv div 0 6f
Cdiv div 0 5f

* ---- DIV_RSTN: low until r0, then a release each slot, 1 kOhm, 100 ps edges --------
Vrst srst 0 PWL(0 0 {r0} 0 {r0+tr} {run*vdd} {r0+ta} {run*vdd} {r0+ta+tr} 0
+ {r1} 0 {r1+tr} {run*vdd} {r1+ta} {run*vdd} {r1+ta+tr} 0
+ {r2} 0 {r2+tr} {run*vdd} {r2+ta} {run*vdd} {r2+ta+tr} 0
+ {r3} 0 {r3+tr} {run*vdd} {r3+ta} {run*vdd} {r3+ta+tr} 0
+ {r4} 0 {r4+tr} {run*vdd} {r4+ta} {run*vdd} {r4+ta+tr} 0
+ {r5} 0 {r5+tr} {run*vdd} {r5+ta} {run*vdd} {r5+ta+tr} 0
+ {r6} 0 {r6+tr} {run*vdd} {r6+ta} {run*vdd} {r6+ta+tr} 0
+ {r7} 0 {r7+tr} {run*vdd} {r7+ta} {run*vdd} {r7+ta+tr} 0)
Rrst srst rstn 1k

* ---- N: 20 in slots 0-5, 16 in slot 6, 24 in slot 7; each bit through 1 kOhm -------
Vn4 sn4 0 {vdd}
Vn3 sn3 0 PWL(0 0 {r6+tn} 0 {r6+tn+tr} {vdd})
Vn2 sn2 0 PWL(0 {vdd} {r5+tn} {vdd} {r5+tn+tr} 0)
Vn1 sn1 0 0
Vn0 sn0 0 0
Rn4 sn4 n4 1k
Rn3 sn3 n3 1k
Rn2 sn2 n2 1k
Rn1 sn1 n1 1k
Rn0 sn0 n0 1k

.ic v(xring.n1)=0
* Start the prescaler's clocked nodes at mid-supply: the first release finds the state that
* the reset alone gives them, whatever came before.
.ic v(xpre.x1)={vdd/2} v(xpre.y1)={vdd/2} v(xpre.a)={vdd/2} v(xpre.x2)={vdd/2} v(xpre.y2)={vdd/2}
+ v(xpre.bb)={vdd/2} v(xpre.x3)={vdd/2} v(xpre.y3)={vdd/2} v(xpre.q3)={vdd/2}
.options method=trap
.save v(vco) v(div) v(rstn) v(n4) v(n3) v(n2) v(n1) v(n0) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mslot = 16
* Declare every result here: a vector made after a run goes with that run's plot
let code = 0
let vco_ok = 1
let try = 0
let fs = 0
let vh = 0
let ta2 = 0
let ta6 = 0
let tp4 = 0
let tp14 = 0
let tvm = 0
let tvps = 0
let tstop = 0
let bb3 = 0
let bb2 = 0
let bb1 = 0
let bb0 = 0
* Find the band: the slowest code still at or above 1 GHz at 0.9 V
echo "divstart: band search at VCTRL 0.9 V"
foreach bit 8 4 2 1
  let try = code + $bit
  let bb3 = floor(try/8)
  let bb2 = floor((try - 8*bb3)/4)
  let bb1 = floor((try - 8*bb3 - 4*bb2)/2)
  let bb0 = try - 8*bb3 - 4*bb2 - 2*bb1
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  reset
  tran 40p 12n 0 40p
  let vh = 0.5*v(vdd)[1]
  let ta2 = 0
  let ta6 = 0
  meas tran ta2 when v(vco)=$&vh rise=2
  meas tran ta6 when v(vco)=$&vh rise=6
  let fs = 4/(ta6 - ta2 + 1e-15)
  if ta2 le 0
    let vco_ok = 0
  end
  if fs ge 1e9
    let code = try
  end
  echo "divstart: code $&try gives $&fs Hz"
  destroy all
end
* Measure the VCO period at that code with the divider running
let bb3 = floor(code/8)
let bb2 = floor((code - 8*bb3)/4)
let bb1 = floor((code - 8*bb3 - 4*bb2)/2)
let bb0 = code - 8*bb3 - 4*bb2 - 2*bb1
alterparam b3 = $&bb3
alterparam b2 = $&bb2
alterparam b1 = $&bb1
alterparam b0 = $&bb0
alterparam run = 1
alterparam t0 = 2n
reset
tran 20p 16n 0 20p
let vh = 0.5*v(vdd)[1]
let tp4 = 0
let tp14 = 0
meas tran tp4 when v(vco)=$&vh rise=4
meas tran tp14 when v(vco)=$&vh rise=14
let tvm = (tp14 - tp4)/10
let tvps = 1e12*tvm
destroy all
if tp4 le 0
  let vco_ok = 0
end
echo "band_code = $&code"
echo "vco_period_ps = $&tvps"
* Release the divider once a slot
if vco_ok gt 0
  alterparam tv = $&tvm
  alterparam m = $&mslot
  alterparam t0 = 6n
  let tstop = 6e-9 + 8*(mslot + 1/6)*tvm
  reset
  echo "divstart: eight releases over $&tstop s"
  tran 20p $&tstop 0 20p
  wrdata divstart.txt v(vco) v(div) v(rstn) v(n4) v(n3) v(n2) v(n1) v(n0) v(vdd)
else
  echo "divstart: the ring did not run; no releases simulated"
end
.endc
.end
