* vco -- oscillator bench: ring with its band bank and buffer, biased by the bias block,
* OUT loaded by the next stages. For every band code at VCTRL = 0.5, 0.9 and 1.3 V and
* 20 mV either side, one transient from a defined start; OUT is written per point and
* benches/vco_post.py takes the frequency from its edges (after three start-up edges).
* Also: the frequency change between 0.95 and 1.05 of the corner's supply (code 7,
* VCTRL = 0.9 V), and the ring's supply power at code 7, VCTRL = 0.9 V.

.param ks=1 vc=0.9 b3=0 b2=0 b1=0 b0=0

* supplies: the ring has its own source so its power can be read apart
Vdd VDD 0 {vdd*ks}
Vring VDDR 0 {vdd*ks}
Vpd PD 0 0

* bias block; the three other branches feed diode NMOS like their consumers' inputs
Xbias VDD 0 PD IBCP IBCORR IBRING IBLW bias
XLcp IBCP IBCP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr IBCORR IBCORR 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw IBLW IBLW 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through 5 kOhm, standing for the loop filter's output resistance
Vvc VCS 0 {vc}
Rvc VCS VCTRL 5k

* band code and enable (static logic levels)
Vb3 BAND3 0 {b3*vdd*ks}
Vb2 BAND2 0 {b2*vdd*ks}
Vb1 BAND1 0 {b1*vdd*ks}
Vb0 BAND0 0 {b0*vdd*ks}
Ven VCO_EN 0 {vdd*ks}

Xring VDDR 0 VCTRL IBRING BAND3 BAND2 BAND1 BAND0 VCO_EN OUT ring

* next stages on OUT: the TSPC /2 (running) and the 4/5 prescaler (dividing by 4), each
* with a small load on its outputs; ~50 um of wire from the ring to them
Xdiv2 VDD 0 OUT VDD D2OUT D2OUTB div2
Xpresc VDD 0 OUT 0 VDD PSOUT presc45
Cwout OUT 0 5f
Cd2 D2OUT 0 5f
Cd2b D2OUTB 0 5f
Cps PSOUT 0 5f

* start each run with N1 low: the ring leaves its DC balance point at once
.ic v(xring.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT i(Vring)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bb3 = floor(c/8)
  let bb2 = floor((c - 8*bb3)/4)
  let bb1 = floor((c - 8*bb3 - 4*bb2)/2)
  let bb0 = c - 8*bb3 - 4*bb2 - 2*bb1
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  * run length: 3 ns of start-up plus 15 periods of a pessimistic estimate
  let tstop = 3e-9 + 15*(1 + 0.09*c)/1.2e9
  let k = 0
  foreach v 0.48 0.50 0.52 0.88 0.90 0.92 1.28 1.30 1.32
    let k = k + 1
    alterparam vc = $v
    reset
    tran 10p $&tstop 0 10p
    wrdata fo_c{$code}_v{$v}.txt v(OUT)
    destroy all
  end
end

* supply sensitivity: code 7, VCTRL = 0.9 V, supply at 0.95 and 1.05 of the corner's
alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam vc = 0.9
let tstop = 3e-9 + 15*(1 + 0.09*7)/1.2e9
foreach s 0.95 1.05
  alterparam ks = $s
  reset
  tran 10p $&tstop 0 10p
  wrdata fo_vdd{$s}.txt v(OUT)
  destroy all
end

* ring power at code 7, VCTRL = 0.9 V, nominal supply
alterparam ks = 1
reset
tran 10p $&tstop 0 10p
wrdata pw_c7.txt v(OUT) i(Vring)
.endc
.end
