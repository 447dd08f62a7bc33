* ringreg -- ring supply regulator bench

.param en=1 en0=0 p0=1

* Feed the reference and regulator apart from the rest to read their current
Vdr VDDR 0 dc {vdd} pwl(0 {vdd*p0} 10u {vdd})
Vdd VDD 0 dc {vdd} pwl(0 {vdd*p0} 10u {vdd})
Vpd PD 0 0
XV VDDR 0 PD VREF IREG vref
XR VDDR 0 VREF IREG EN VRING ringreg

* Load VRING with the drawn ring, biased on VDD as benches/vco.sp does
Vld VRING VRL 0
ILX VRING 0 dc 0
Xring VRL 0 SUM BAND3 BAND2 BAND1 BAND0 EN OUT ring
Xbias VDD 0 PD IBCP IBCORR IBRING IBLW bias
XLcp IBCP IBCP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcr IBCORR IBCORR 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLlw IBLW IBLW 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xringbias VDD 0 VCTRL IBRING EN SUM ringbias
Cwout OUT 0 20f

* Drive VCTRL through the filter's 5 kOhm, set the band and VCO_EN (a step at 50 ns in the wake run)
Vvc VCS 0 dc 1.3
Rvc VCS VCTRL 5k
Vb3 BAND3 0 dc 0
Vb2 BAND2 0 dc 0
Vb1 BAND1 0 dc 0
Vb0 BAND0 0 dc 0
Ven EN 0 dc 0 pwl(0 {vdd*en0} 50n {vdd*en0} 50.1n {vdd*en})

* Break the loop at VFB (Middlebrook): inert until the loop runs move XRT8's body resistor and
* XCT's capacitor onto RCUT and CCUT, which meet VFB through the probe VCUT and ICUT.
RCUT xr.xrt8.rb XU 1e15
CCUT VRING XU 1e-21
VCUT XU xr.vfb dc 0 ac 0
ICUT 0 xr.vfb dc 0 ac 0
* Drive VRING with a current for its output impedance
IZ 0 VRING dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each operating point starts from the one before, the first from standby, by altering sources
* in place: started afresh with VCO_EN high, the op converged falsely at fast (the timer node at
* 0.11 V, VREF at 0.42 V), and at slow stopped on the res_xhigh_po expression's overflow.
echo "ringreg: standby load, operating point"
op
let vddv = v(vdd)
set vddv = "$&vddv"

* Three loads. For .op, .ac and .noise the running ring sits at its DC balance point: enabled,
* not oscillating, drawing about its running current (3.05 against 3.43 mA at slow, code 0, 1.3 V).
foreach k 0 1 2
  if $k eq 0
    set load = standby
  end
  if $k eq 1
    set load = least
    alter ven dc = $vddv
    alter vb3 dc = $vddv
    alter vb2 dc = $vddv
    alter vb1 dc = $vddv
    alter vb0 dc = $vddv
    alter vvc dc = 0.5
  end
  if $k eq 2
    set load = largest
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
    alter vvc dc = 1.3
  end
  echo "ringreg: $load load, operating point"
  op
  let vring_v = v(vring)
  let iload_ma = i(vld)*1e3
  let ireg_ua = -i(vdr)*1e6
  print vring_v
  echo "ringreg: $load load draws $&iload_ma mA; reference and regulator $&ireg_ua uA"
  if $k eq 0
    * The disabled ring's leakage is load, not the regulator's own current
    let iq_standby_ua = -i(vdr)*1e6 - i(vld)*1e6
    print iq_standby_ua
  end
  if $k eq 2
    let iq_run_ua = -i(vdr)*1e6 - i(vld)*1e6
    print iq_run_ua
    let iring = i(vld)
    set iringv = "$&iring"
  end

  * Break the loop, inject a voltage, then a current
  echo "ringreg: $load load, loop gain"
  let rb = @r.xr.xrt8.rbody[resistance]
  let ct = @c.xr.xct.c1[capacitance]
  set rbv = "$&rb"
  set ctv = "$&ct"
  alter @r.xr.xrt8.rbody[resistance] = 1e15
  alter @c.xr.xct.c1[capacitance] = 1e-21
  alter rcut = $rbv
  alter ccut = $ctv
  alter vcut acmag = 1
  ac dec 20 1e2 1e9
  let tv = -v(xu)/v(xr.vfb)
  wrdata loopv_{$load}.txt tv
  alter vcut acmag = 0
  alter icut acmag = 1
  ac dec 20 1e2 1e9
  let ib = i(vcut)
  let ti = -ib/(1 + ib)
  wrdata loopi_{$load}.txt ti
  alter icut acmag = 0
  alter rcut = 1e15
  alter ccut = 1e-21
  alter @r.xr.xrt8.rbody[resistance] = $rbv
  alter @c.xr.xct.c1[capacitance] = $ctv

  if $k ne 0
    * Ripple the whole supply
    echo "ringreg: $load load, supply rejection and output impedance"
    alter vdr acmag = 1
    alter vdd acmag = 1
    ac dec 20 1e3 1e9
    let vr = v(vring)
    wrdata psrr_{$load}.txt vr
    alter vdr acmag = 0
    alter vdd acmag = 0
    alter iz acmag = 1
    ac dec 20 1e3 1e9
    let zo = v(vring)
    wrdata zout_{$load}.txt zo
    alter iz acmag = 0

    * Noise of the reference, the regulator and the ring's bias at VRING
    echo "ringreg: $load load, noise"
    noise v(vring) vdd dec 20 1e5 3e7
    setplot previous
    let nv = onoise_spectrum
    wrdata noise_{$load}.txt nv
  end
end

* Line: the supply's two ends at the largest load
echo "ringreg: line regulation"
alter vdr dc = 1.71
alter vdd dc = 1.71
op
let vlo = v(vring)
set vlov = "$&vlo"
alter vdr dc = 1.89
alter vdd dc = 1.89
op
let line_pct = 100*(v(vring) - $vlov)/(0.5*(v(vring) + $vlov))
print line_pct
alter vdr dc = $vddv
alter vdd dc = $vddv

* Headroom: a sink brings the load to 7 mA, then the regulator's supply falls until VRING is 10 mV
* down (10 mV steps: a 2 mV sweep took minutes under the sign-off's HSPICE mode), far enough that
* any VRING falls through its mark
echo "ringreg: headroom at 7 mA"
let ix7 = 7e-3 + $iringv
alter ilx dc = $&ix7
dc vdr 1.70 0.95 -0.01
let vt = vecmax(v(vring)) - 0.01
meas dc vdrop when v(vring)=vt fall=1
let dropout_7ma_mv = (vdrop - vt)*1000
print dropout_7ma_mv
alter ilx dc = 0

* Wake: standby, then VCO_EN at 50 ns with the ring at code 0, 1.3 V
echo "ringreg: wake transient"
alterparam en0 = 0
alterparam en = 1
reset
tran 25p 500n 0 25p
wrdata wake.txt v(vring)

* Power-up: both supplies ramp from 0 in 10 us, the ring in standby
echo "ringreg: power-up"
alterparam p0 = 0
alterparam en = 0
reset
tran 50n 1m 0 200n
wrdata powerup.txt v(vref) v(vring) v(xv.byp)
alterparam p0 = 1
alterparam en = 1

* Temperature at fixed process, largest load (reached from standby again): the range's two ends
echo "ringreg: VRING over temperature"
reset
op
alter ven dc = $vddv
op
option temp=-40
op
let vcold = v(vring)
set vcoldv = "$&vcold"
option temp=125
op
let vring_tdrift_mv = 1000*abs(v(vring) - $vcoldv)
print vring_tdrift_mv
.endc
.end
