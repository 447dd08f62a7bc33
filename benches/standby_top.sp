* standby top -- the whole IP's supply current in standby
.include header.spice
.include cells.spice
.include pll.sp

Vdd VDD 0 {vdd}

* Hold the reference low through its 50 ohm source
Vref refs 0 0
Rref refs REF_IN 50

* Set the logic's standby outputs, each through 1 kOhm: ring, pump and divider off, C1 isolated
VVCO_EN sVCO_EN 0 0
RVCO_EN sVCO_EN VCO_EN 1k
VCP_EN sCP_EN 0 0
RCP_EN sCP_EN CP_EN 1k
VDIV_RSTN sDIV_RSTN 0 0
RDIV_RSTN sDIV_RSTN DIV_RSTN 1k
VVC_SET sVC_SET 0 0
RVC_SET sVC_SET VC_SET 1k
VC1_ISO sC1_ISO 0 {vdd}
RC1_ISO sC1_ISO C1_ISO 1k

* Hold band 7, N = 20 and pump code 1, as the logic does through standby
VBAND3 BAND3 0 0
VBAND2 BAND2 0 {vdd}
VBAND1 BAND1 0 {vdd}
VBAND0 BAND0 0 {vdd}
VN4 N4 0 {vdd}
VN3 N3 0 0
VN2 N2 0 {vdd}
VN1 N1 0 0
VN0 N0 0 0
VPUMP1 PUMP1 0 0
VPUMP0 PUMP0 0 {vdd}

xdut VDD 0 REF_IN CLKOUT DIV PHERR BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0 VCO_EN CP_EN
+ DIV_RSTN VC_SET C1_ISO PUMP1 PUMP0 pll

* Load the outputs: the fabric's 100 fF on CLKOUT, a logic input on DIV and PHERR
Cclk CLKOUT 0 100f
Cdiv DIV 0 5f
Cph PHERR 0 5f

* Start VCTRL and C1 at the window's middle, as a lock leaves them
.ic v(xdut.vctrl)=0.9 v(xdut.xlf.c1t)=0.9

* Gear: trap's ringing shows in the source's current of a still circuit
.options method=gear

.control
set num_threads=1
echo "standby: whole IP in standby, 1 us from its operating point"
tran 1n 1u 0 10n
meas tran istb avg i(Vdd) from=0.5u to=1u
meas tran imax max i(Vdd) from=0.5u to=1u
meas tran imin min i(Vdd) from=0.5u to=1u
let standby_ma = -1e3*istb
let spread_ua = 1e6*(imax - imin)
echo "standby_ma = $&standby_ma"
echo "standby: the supply current moves $&spread_ua uA over the last 0.5 us"
.endc
.end
