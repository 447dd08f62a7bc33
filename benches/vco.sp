* vco -- oscillator bench

.param ks=1 b3=0 b2=0 b1=0 b0=0

* Feed the ring apart to read its power
Vdd VDD 0 {vdd*ks}
Vring VDDR 0 {vdd*ks}
Vpd PD 0 0

* Bias the ring; load the other branches like their consumers
Xbias VDD 0 PD IBCP IBCORR IBRING IBLW bias
XLcp IBCP IBCP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr IBCORR IBCORR 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw IBLW IBLW 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive VCTRL through the filter's 5 kOhm
Vvc VCS 0 0.9
Rvc VCS VCTRL 5k

* Set band code and enable
Vb3 BAND3 0 {b3*vdd*ks}
Vb2 BAND2 0 {b2*vdd*ks}
Vb1 BAND1 0 {b1*vdd*ks}
Vb0 BAND0 0 {b0*vdd*ks}
Ven VCO_EN 0 {vdd*ks}

Xringbias VDDR 0 VCTRL IBRING VCO_EN SUM ringbias
Xring VDDR 0 SUM BAND3 BAND2 BAND1 BAND0 VCO_EN OUT ring

* Load OUT with the /2, the prescaler at /4 and 50 um of wire
Xdiv2 VDD 0 OUT VDD D2OUT D2OUTB div2
Xpresc VDD 0 OUT 0 VDD PSOUT presc45
Cwout OUT 0 5f
Cd2 D2OUT 0 5f
Cd2b D2OUTB 0 5f
Cps PSOUT 0 5f

* Start N1 low: the ring leaves its balance point at once
.ic v(xring.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT i(Vring)
echo "vco: slowest period at codes 0 and 15"
reset
alter vvc dc = 0.50
tran 10p 12n 0 10p
meas tran ca3 when v(OUT)=0.9 rise=3
meas tran ca7 when v(OUT)=0.9 rise=7
let tp0 = (ca7 - ca3)/4
set tp0 = "$&tp0"
destroy all
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
alter vvc dc = 0.50
tran 10p 30n 0 10p
meas tran cb3 when v(OUT)=0.9 rise=3
meas tran cb7 when v(OUT)=0.9 rise=7
let tp15 = (cb7 - cb3)/4
set tp15 = "$&tp15"
destroy all
echo "vco: period at 0.50 V: $tp0 s (code 0), $tp15 s (code 15)"

* One short run a point, each from its operating point, not a control staircase: after a
* 20 mV step the ring's frequency took 6 to 7 ns to settle within 0.01%, and longer after a
* 0.4 V step (tt), where a run from its operating point settles in about 3 ns.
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
  reset
  * Four whole periods after 3 ns and two start-up edges, with a period of phase to spare;
  * the period grows about linearly with the bank, and 0.50 V is the slowest.
  let tp = $tp0 + ($tp15 - $tp0)*c/15
  let tstop = 3e-9 + 5.2*tp
  let tedge = 1e-9 + 6.2*tp
  let tstop = 0.5*(tstop + tedge + abs(tstop - tedge))
  * Round up to the 10 ps step: a last step of 1e-23 s ended a run at sscold (timestep too small).
  let tstop = 10e-12*ceil(tstop/10e-12)
  echo "vco: code $code, $&tstop s a point"
  foreach v 0.50 0.90 1.30
    alter vvc dc = $v
    tran 10p $&tstop 0 10p
    wrdata fo_c{$code}_v{$v}.txt v(OUT) i(Vring)
    destroy all
  end
end

echo "vco: supply at 0.95 and 1.05 of the corner's, code 7, 0.9 V"
alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
let tp = $tp0 + ($tp15 - $tp0)*7/15
let tstop = 3e-9 + 5.2*tp
let tedge = 1e-9 + 6.2*tp
let tstop = 0.5*(tstop + tedge + abs(tstop - tedge))
let tstop = 10e-12*ceil(tstop/10e-12)
foreach s 0.95 1.05
  alterparam ks = $s
  reset
  alter vvc dc = 0.9
  tran 10p $&tstop 0 10p
  wrdata fo_vdd{$s}.txt v(OUT)
  destroy all
end
.endc
.end
