* pll -- muslin-clock top

.subckt pll VDD VSS REF_IN CLKOUT DIV PHERR BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0
+ VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO PUMP1 PUMP0
xbias  VDD VSS VSS IB_CP IB_CORR IB_RING IB_LW bias            $ PD tied low: the bias stays on in standby
xref   VDD VSS REF_IN REF refbuf
xpfd   VDD VSS REF DIV DIV_RSTN UP UPB DN DNB pfd
xlw    VDD VSS REF UP DN IB_LW PHERR lockwin
xcp    VDD VSS UP UPB DN DNB IPUMP IB_CP CP_EN VCTRL cp
xcorr  VDD VSS VCTRL IB_CORR CP_EN PUMP1 PUMP0 IPUMP icorr
xlf    VDD VSS VCTRL C1_ISO VC_SET lf
xringbias VDD VSS VCTRL IB_RING VCO_EN SUM ringbias
xring  VDD VSS SUM BAND3 BAND2 BAND1 BAND0 VCO_EN VCO ring
xpre   VDD VSS VCO MC DIV_RSTN PRE presc45
xctr   VDD VSS PRE N4 N3 N2 N1 N0 DIV_RSTN MC DIV ctr
xdiv2  VDD VSS VCO VCO_EN OUT2 OUT2B div2                      $ reset is VCO_EN: runs whenever the ring does
xobuf  VDD VSS OUT2 CLKOUT outbuf
* Estimated wire loads between blocks (0.1 fF/um), until the top is drawn.
Cwvco   VCO   VSS 5f    $ ring buffer to prescaler and divide-by-2, ~50 um
Cwvctrl VCTRL VSS 10f   $ filter, pump, corrector and V->I on one net, ~100 um
Cwdiv   DIV   VSS 6f    $ counter to PFD and out to the logic, ~60 um
Cwref   REF   VSS 4f    $ reference buffer to PFD and lock window, ~40 um
Cwupdn1 UP    VSS 2f    $ PFD to pump and lock window, ~20 um each
Cwupdn2 DN    VSS 2f
Cwipump IPUMP VSS 3f    $ corrector to pump mirror, ~30 um
Cwo2    OUT2  VSS 3f    $ divide-by-2 to output buffer, ~30 um
.ends pll
