* muslin-clock top: the blocks of the architecture wired with its ports.
* Not a listed cell: decks .include it; each leaf block is its own file in ip/.
*
* Ports after VDD VSS, as the architecture's block table gives them:
*   REF_IN            50 MHz reference from the chip (through refbuf)
*   CLKOUT            f_VCO/2 into the fabric's 100 fF
*   DIV               divider output, to the logic (band-search counter)
*   PHERR             lock window flag, asynchronous to REF (the logic synchronises it)
*   BAND3..BAND0      oscillator band code (BAND3 the MSB, code 0 the fastest band)
*   N4..N0            modulus N = 4M + S, 16..24
*   VCO_EN CP_EN      ring and pump enables (standby: both low)
*   DIV_RSTN          divider and PFD reset, released on one REF edge at wake
*   VC_SET C1_ISO     filter: VCTRL held at mid-window; integrating capacitor isolated
*   PUMP1 PUMP0       pump-current code from the logic (0: x0.72 .. 3: x1.55)
*
* The bias stays on in standby (its PD is tied low here). The output divide-by-2 runs whenever
* the ring does (its reset is VCO_EN), so CLKOUT needs no wake sequencing of its own.
.subckt pll VDD VSS REF_IN CLKOUT DIV PHERR BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0
+ VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO PUMP1 PUMP0
xbias  VDD VSS VSS IB_CP IB_CORR IB_RING IB_LW bias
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
xdiv2  VDD VSS VCO VCO_EN OUT2 OUT2B div2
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
