* ring -- drawn ring oscillator bench

.param b3=0 b2=0 b1=0 b0=0

Vdd VDD 0 {vdd}
Vpd PD 0 0

* Bias the ring as the oscillator bench does; load the other branches like their consumers
Xbias VDD 0 PD IBCP IBCORR IBRING IBLW bias
XLcp IBCP IBCP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr IBCORR IBCORR 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw IBLW IBLW 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive VCTRL through the filter's 5 kOhm
Vvc VCS 0 0.5
Rvc VCS VCTRL 5k

* Set band code and enable
Vb3 BAND3 0 {b3*vdd}
Vb2 BAND2 0 {b2*vdd}
Vb1 BAND1 0 {b1*vdd}
Vb0 BAND0 0 {b0*vdd}
Ven VCO_EN 0 {vdd}

Xringbias VDD 0 VCTRL IBRING VCO_EN SUM ringbias
Xring VDD 0 SUM BAND3 BAND2 BAND1 BAND0 VCO_EN OUT ring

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
save OUT
* Time step: at least 50 a cycle at the faster end; the period at 1.3 V is about two thirds
* of that at 0.5 V, so the step is a 75th of the period at 0.5 V.
echo "ring: slowest period at codes 0 and 15, kept as their 0.5 V points"
alter vvc dc = 0.5
reset
tran 20p 15n 0 20p
meas tran ca3 when v(OUT)=0.9 rise=3
meas tran ca7 when v(OUT)=0.9 rise=7
let tp0 = (ca7 - ca3)/4
set tp0 = "$&tp0"
wrdata fo_c0_v0.50.txt v(OUT)
destroy all
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
alter vvc dc = 0.5
tran 40p 40n 0 40p
meas tran cb3 when v(OUT)=0.9 rise=3
meas tran cb7 when v(OUT)=0.9 rise=7
let tp15 = (cb7 - cb3)/4
set tp15 = "$&tp15"
wrdata fo_c15_v0.50.txt v(OUT)
destroy all
echo "ring: period at 0.5 V: $tp0 s (code 0), $tp15 s (code 15)"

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
  * the period grows about linearly with the bank, and 0.5 V is the slower end.
  let tp = $tp0 + ($tp15 - $tp0)*c/15
  let tstop = 3e-9 + 5.2*tp
  let tedge = 1e-9 + 6.2*tp
  let tstop = 0.5*(tstop + tedge + abs(tstop - tedge))
  let tmax = tp/75
  echo "ring: code $code, $&tstop s a point"
  set vlist = ( "0.50" "1.30" )
  if $code = 0
    set vlist = ( "1.30" )
  end
  if $code = 15
    set vlist = ( "1.30" )
  end
  foreach v $vlist
    alter vvc dc = $v
    tran $&tmax $&tstop 0 $&tmax
    wrdata fo_c{$code}_v{$v}.txt v(OUT)
    destroy all
  end
end
.endc
.end
