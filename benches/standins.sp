* Behavioural stand-ins for the PLL's blocks, used only to close the loop before (and while)
* each block's transistors replace them: benches/loop.py swaps a listed block for its stand-in
* (LOOP_STANDINS=ring,div,...). They never enter ip/ and never a signed-off run: signoff's loop
* bench runs with none of them. Same ports as the blocks they replace.
*
* Parameters the loop script sets: sb_f0 (VCO Hz at VCTRL = 0.9 V in the preset band),
* sb_kv (Kvco/f, 1/V), sb_n (modulus), sb_icp (pump current, A).
.param sb_f0=1e9 sb_kv=0.3 sb_n=20 sb_icp=40u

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
.model pfd_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model pfd_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model pfd_and d_and(rise_delay=200p fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
A9 nul pfd_zero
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

* icorr: no correction (the ideal pump's current is already the design point)
.subckt icorr VDD VSS VCTRL IB EN IPUMP
R1 IB VSS 90k
.ends icorr

* lf: the filter's R, C1 and C2, ideal
.subckt lf VDD VSS VCTRL C1_ISO VC_SET
R1 VCTRL C1T 20k
C1 C1T VSS 24p
C2 VCTRL VSS 0.8p
.ends lf

* ring: VCO from a phase integrator, f = f0 exp(kv (VCTRL - 0.9)), rail-to-rail square OUT
.subckt ring VDD VSS VCTRL IB BAND3 BAND2 BAND1 BAND0 VCO_EN OUT
Bf 0 PH I = sb_f0*exp(sb_kv*(v(VCTRL)-0.9))*1e-9*(0.5+0.5*tanh((v(VCO_EN)-0.9)/0.05))
Cph PH 0 1n
Rph PH 0 1e15
.ic v(PH)=0
Bo OUTI VSS V = v(VDD)*(0.5+0.5*tanh(8*sin(6.283185307*v(PH))))
Ro OUTI OUT 500
Co OUT VSS 20f
R2 IB VSS 90k
.ends ring

* presc45: passes the VCO through (the modulus is all in the ctr stand-in)
.subckt presc45 VDD VSS CK MC RSTN OUT
B1 OUT VSS V = v(CK)
.ends presc45

* ctr: divide by sb_n, DIV rising edge once per sb_n input cycles
.subckt ctr VDD VSS CK N4 N3 N2 N1 N0 RSTN MC DIV
A1 [CK RSTN] [dck drstn] ctr_adc
A3 dck ddiv ctr_fdiv
A4 [ddiv] [DIV] ctr_dac
R1 MC VSS 1k
.model ctr_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model ctr_fdiv d_fdiv(div_factor={sb_n} high_cycles={int(sb_n/2)} i_count=0 rise_delay=1p fall_delay=1p)
.model ctr_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends ctr

* div2: ideal divide-by-2 from the VCO's rising edges
.subckt div2 VDD VSS CK RSTN OUT OUTB
A1 [CK] [dck] d2_adc
A2 dck d2q d2_tff
A3 [d2q] [OUT] d2_dac
B1 OUTB VSS V = v(VDD)-v(OUT)
.model d2_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model d2_tff d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model d2_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends div2

* outbuf: ideal buffer into the load
.subckt outbuf VDD VSS IN OUT
B1 OUT VSS V = v(IN)
.ends outbuf
