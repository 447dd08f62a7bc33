* pump -- static phase error bench

VDD VDD 0 {vdd}
VREF refs 0 PWL(
+ 0 0 9.9250n 0 10.0750n {vdd} 19.9250n {vdd}
+ 20.0750n 0 29.9250n 0 30.0750n {vdd} 39.9250n {vdd}
+ 40.0750n 0 49.9250n 0 50.0750n {vdd} 59.9250n {vdd}
+ 60.0750n 0 69.9250n 0 70.0750n {vdd} 79.9250n {vdd}
+ 80.0750n 0 89.9250n 0 90.0750n {vdd} 99.9250n {vdd}
+ 100.0750n 0 109.9250n 0 110.0750n {vdd} 119.9250n {vdd}
+ 120.0750n 0 129.9250n 0 130.0750n {vdd} 139.9250n {vdd}
+ 140.0750n 0
+ )
RREF refs REF_IN 50
* DIV leads or lags REF by -100, -40, 0, +40, +100 ps in periods 2 to 6, after two periods at
* 0 ps; period 1 is compared with period 4 to check that the pump has settled.
* DIV high for 8 ns; its edges sit 0.7 ps off the nominal offsets so that no DIV breakpoint
* falls on a REF one (coincident source breakpoints stall ngspice's time step here)
VDIV divs 0 PWL(
+ 0 0 9.9257n 0 10.0757n {vdd} 17.9257n {vdd}
+ 18.0757n 0 29.9257n 0 30.0757n {vdd} 37.9257n {vdd}
+ 38.0757n 0 49.8257n 0 49.9757n {vdd} 57.9257n {vdd}
+ 58.0757n 0 69.8857n 0 70.0357n {vdd} 77.9257n {vdd}
+ 78.0757n 0 89.9257n 0 90.0757n {vdd} 97.9257n {vdd}
+ 98.0757n 0 109.9657n 0 110.1157n {vdd} 117.9257n {vdd}
+ 118.0757n 0 130.0257n 0 130.1757n {vdd} 137.9257n {vdd}
+ 138.0757n 0
+ )
RDIV divs DIV_IN 50
VRST RSTN 0 PWL(0 0 4n 0 4.2n {vdd})
VEN CPEN 0 {vdd}
* Hold VCTRL: the pump's charge in a reference period is the integral of i(VCT). One run a
* control voltage, not a staircase: after each step the filter's C1 would recharge through R
* (480 ns), and that current flows through VCT too.
VCT vct_s 0 0.9
RCT vct_s VCTRL 1

xrefbuf VDD 0 REF_IN REF refbuf
xdivbuf VDD 0 DIV_IN DIV refbuf
xbias VDD 0 0 IB_CP IB_CORR IB_RING IB_LW bias
xpfd VDD 0 REF DIV RSTN UP UPB DN DNB pfd
xcp VDD 0 UP UPB DN DNB IPUMP IB_CP CPEN VCTRL cp
* the pump code the logic sets at this corner (model bench: 3 at slow, 1 at tt, 0 at fast),
* told apart by the corner's supply
.param pcode={vdd < 1.75 ? 3 : (vdd > 1.85 ? 0 : 1)}
VP1 PUMP1 0 {vdd * floor(pcode / 2)}
VP0 PUMP0 0 {vdd * (pcode - 2 * floor(pcode / 2))}
xcorr VDD 0 VCTRL IB_CORR CPEN PUMP1 PUMP0 IPUMP icorr
xlf VDD 0 VCTRL 0 0 lf
* the lock window: the PFD's other load (UP, DN), its bias held off. Its decode gates load UP and
* DN as in the loop; its integrators, which the pump never sees, stay idle, which takes about a
* third off the run (the static phase errors within 0.6 ps of the biased cell's, 30 samples).
xlw VDD 0 REF UP DN IB_LW_OFF PHERR lockwin
VLWOFF IB_LW_OFF 0 0
* the bias block's fourth branch, into a diode like the lock window's own
XDLW IB_LW IB_LW 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the ring's bias input, as its diode-connected NMOS
XDRING IB_RING IB_RING 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wires between the blocks, as the top level estimates them
CwUP UP 0 2f
CwDN DN 0 2f
CwREF REF 0 4f
CwIP IPUMP 0 3f
CwVC VCTRL 0 10f
* copy of the filter's R for icp_r_v
VRR rr 0 0.5
XRRA rr rrm 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRRB rrm 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rfilt = -0.5/i(VRR)
wrdata pump_r.txt rfilt
save i(VCT) v(REF) v(DIV) v(UP) v(DN)
* The pump's charge is a small difference of two pulses inside the first nanosecond after
* each edge: trtol=0.5 makes the truncation-error control shrink the step to a few ps there,
* while the step grows to 250 ps between the edges. Against a fixed 10 ps step (tt) this reads
* within 0.8 ps, a fixed 20 ps step 2.9 ps off, and trtol=1 left two like periods 2.4 ps apart.
option trtol=0.5
echo "pump: VCTRL = 0.9 V"
alter VCT dc = 0.9
tran 10p 150n 0 250p
wrdata pump_09.txt i(VCT) v(REF) v(DIV) v(UP) v(DN)
destroy all
echo "pump: VCTRL = 0.5 V"
alter VCT dc = 0.5
tran 10p 150n 0 250p
wrdata pump_05.txt i(VCT) v(REF) v(DIV) v(UP) v(DN)
destroy all
echo "pump: VCTRL = 0.7 V"
alter VCT dc = 0.7
tran 10p 150n 0 250p
wrdata pump_07.txt i(VCT) v(REF) v(DIV) v(UP) v(DN)
destroy all
echo "pump: VCTRL = 1.1 V"
alter VCT dc = 1.1
tran 10p 150n 0 250p
wrdata pump_11.txt i(VCT) v(REF) v(DIV) v(UP) v(DN)
destroy all
echo "pump: VCTRL = 1.3 V"
alter VCT dc = 1.3
tran 10p 150n 0 250p
wrdata pump_13.txt i(VCT) v(REF) v(DIV) v(UP) v(DN)
destroy all
.endc
.end
