* Behavioural stand-ins for the PLL's blocks

* Fitted at the corner by benches/loop.py, which rewrites these values.
* The ring's stand-in runs a phase against sb_fnom, so the nets from the ring through the
* dividers carry phase in VCO cycles (1 V a cycle), not a clock: only DIV is a logic wave.
.param sb_fnom=1e9 sb_n=20 sb_ph0=0 sb_diva=200 sb_duty=0.2 sb_cvc=60f
.param sb_v0=-0.2 sb_l0=20.37 sb_v1=0.5 sb_l1=20.58 sb_v2=0.6 sb_l2=20.61 sb_v3=0.7 sb_l3=20.64
+ sb_v4=0.8 sb_l4=20.67 sb_v5=0.9 sb_l5=20.70 sb_v6=1.0 sb_l6=20.73 sb_v7=1.1 sb_l7=20.76
+ sb_v8=1.2 sb_l8=20.79 sb_v9=1.3 sb_l9=20.82 sb_v10=2.0 sb_l10=21.03
.param sb_icp=40u

* ringbias: carries VCTRL's voltage onto SUM, where the ring stand-in reads it
.subckt ringbias VDD VSS VCTRL IB VCO_EN SUM
Cvc VCTRL VSS {sb_cvc}    $ the V->I's gate on VCTRL, as the model bench reads it (filter .ac)
XDI IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bs SUM VSS V = v(VCTRL)
.ends ringbias

* ring: ln f against the control voltage on SUM as measured at the corner, end segments extended
.subckt ring VDD VSS SUM BAND3 BAND2 BAND1 BAND0 VCO_EN OUT
Bph VSS PH I = 1n*(exp(pwl(v(SUM), sb_v0, sb_l0, sb_v1, sb_l1, sb_v2, sb_l2, sb_v3, sb_l3,
+ sb_v4, sb_l4, sb_v5, sb_l5, sb_v6, sb_l6, sb_v7, sb_l7, sb_v8, sb_l8, sb_v9, sb_l9,
+ sb_v10, sb_l10))*(0.5+0.5*tanh((v(VCO_EN)-0.5*v(VDD))/0.05)) - sb_fnom)
Cph PH VSS 1n
Rph PH VSS 1e12
Bo OUT VSS V = v(PH)
.ends ring

* presc45: passes the phase on
.subckt presc45 VDD VSS CK MC RSTN OUT
Bo OUT VSS V = v(CK)
.ends presc45

* ctr: a DIV rising edge each time the phase passes a multiple of sb_n, high sb_duty of it
.subckt ctr VDD VSS CK N4 N3 N2 N1 N0 RSTN MC DIV
Bd DIVI VSS V = v(VDD)*(0.5+0.5*tanh(sb_diva*(cos(6.283185307*((time*sb_fnom+v(CK)-sb_ph0)/sb_n
+ - 0.5*sb_duty)) - cos(3.141592654*sb_duty))))
Rd DIVI DIV 200           $ output stage of the counter
Rmc MC VSS 100k
.ends ctr

* div2: output phase, in output cycles
.subckt div2 VDD VSS CK RSTN OUT OUTB
Bo OUT VSS V = 0.5*v(CK)
Bob OUTB VSS V = -0.5*v(CK)
.ends div2

* outbuf: passes the output phase on
.subckt outbuf VDD VSS IN OUT
Bo OUT VSS V = v(IN)
.ends outbuf

* bias: each IB output sources 10 uA into the consumer's diode
.subckt bias VDD VSS PD IB_CP IB_CORR IB_RING IB_LW
I1 VDD IB_CP 10u
I2 VDD IB_CORR 10u
I3 VDD IB_RING 10u
I4 VDD IB_LW 10u
.ends bias

* refbuf: a buffer with a 60 ps edge
.subckt refbuf VDD VSS REF_IN REF
B1 REFI VSS V = v(VDD)*(0.5+0.5*tanh(20*(v(REF_IN)/v(VDD)-0.5)))
R1 REFI REF 1k
C1 REF VSS 30f
.ends refbuf

* pfd: tristate PFD from two flops and an AND with a 200 ps reset delay
.subckt pfd VDD VSS REF DIV RSTN UP UPB DN DNB
A1 [REF DIV RSTN] [dref ddiv drstn] pfd_adc
A2 one dref nul rstin dup dupb pfd_dff
A3 one ddiv nul rstin ddn ddnb pfd_dff
A4 [dup ddn] rst0 pfd_and
A5 [rst0 drstnb] rstin pfd_or
A6 drstn drstnb pfd_inv
A7 [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
A8 one pfd_one
A9 nul pfd_zero
.model pfd_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model pfd_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model pfd_and d_and(rise_delay=200p fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.ends pfd

* lockwin: PHERR held low
.subckt lockwin VDD VSS REF UP DN IB PHERR
R1 PHERR VSS 1k
R2 IB VSS 90k
.ends lockwin

* cp: ideal up and down currents, switched by UP and DN
.subckt cp VDD VSS UP UPB DN DNB IPUMP IB EN VCTRL
B1 VDD VCTRL I = sb_icp*(0.5+0.5*tanh((v(UP)-0.9)/0.05))*(0.5+0.5*tanh((v(EN)-0.9)/0.05))
B2 VCTRL VSS I = sb_icp*(0.5+0.5*tanh((v(DN)-0.9)/0.05))*(0.5+0.5*tanh((v(EN)-0.9)/0.05))
R1 IB VSS 90k
.ends cp

* icorr: no correction (the ideal pump's current is the design point)
.subckt icorr VDD VSS VCTRL IB EN PUMP1 PUMP0 IPUMP
R1 IB VSS 90k
.ends icorr

* lf: the filter's R, C1 and C2, ideal
.subckt lf VDD VSS VCTRL C1_ISO VC_SET
R1 VCTRL C1T 20k
C1 C1T VSS 24p
C2 VCTRL VSS 0.8p
.ends lf
