* lockwin -- phase-error window

* ---- clocked (C2MOS) inverter: OUT = !IN while ENN high and ENP low ---------------------
.subckt lockwin_cinv VDD VSS IN OUT ENP ENN
* Junctions, here and below: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
XP1 np IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT ENP np VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 OUT ENN nn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 nn IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lockwin_cinv

* ---- minimum inverter ------------------------------------------------------------------
.subckt lockwin_inv VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lockwin_inv

* ---- static C2MOS master-slave flop, rising edge: Q = D sampled on CK rising -------------
.subckt lockwin_dff VDD VSS D CK Q
XI0 VDD VSS CK ckb lockwin_inv
* master: a = !D while CK low; kept by b while CK high
XM1 VDD VSS D a CK ckb lockwin_cinv
XI1 VDD VSS a b lockwin_inv
XM2 VDD VSS b a ckb CK lockwin_cinv
* slave: c = !a = D while CK high; kept by e while CK low
XS1 VDD VSS a c ckb CK lockwin_cinv
XI2 VDD VSS c e lockwin_inv
XS2 VDD VSS e c CK ckb lockwin_cinv
XI3 VDD VSS e Q lockwin_inv
Cw1 ckb VSS 0.5f   $ 5 um
Cw2 a VSS 0.3f     $ 3 um
Cw3 c VSS 0.3f     $ 3 um
.ends lockwin_dff

* ---- start flop: D = 1, rising edge, active-high reset (as the PFD's flop) ----------------
* master: mb = !(ckb.rstb + m), m = !(mb + RST); slave: QB = !(CK.m + Q), Q = !(QB + RST)
.subckt lockwin_start VDD VSS CK RST RSTB Q QB
XI0 VDD VSS CK ckb lockwin_inv
XA1P1 n_mp ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1P2 n_mp RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1P3 mb m n_mp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N1 mb ckb n_mn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N2 n_mn RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N3 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1P1 n_bp mb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB1P2 m RST n_bp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB1N1 m mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1N2 m RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2P1 n_sp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA2P2 n_sp m VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA2P3 QB Q n_sp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* series pair 1.26 um: QB (the ramp clamp's gate) falls fast on the first edge
XA2N1 QB CK n_sn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA2N2 n_sn m VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA2N3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2P1 n_qp QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2P2 Q RST n_qp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2N1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2N2 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw1 m VSS 0.3f     $ 3 um
Cw2 QB VSS 0.3f    $ 3 um
.ends lockwin_start

.subckt lockwin VDD VSS REF UP DN IB PHERR
* ---- decode UP and DN ----------------------------------------------------------------
* n1 = !(UP + DN); first = UP + DN (start clock); x = UP xor DN (data)
* NOR pull-down 0.84 um: n1 falls fast on the first edge (it starts the threshold delay);
* with the XOR gate, about 6 fF on each PFD output
XO1P no UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XO2P n1 DN no VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XO1N n1 UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2N n1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 2x inverter: "first" drives the start flop's clock inverter and slave AOI
XIFP first n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIFN first n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* x = !(UP.DN + n1)
XX1P nxp UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX2P nxp DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX3P x n1 nxp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* UP.DN pull-down as two stacks, one with UP on top and one with DN on top, so x falls as
* fast whichever edge comes second (the threshold is the same for DIV lagging and leading)
XX1N x UP nxa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX2N nxa DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX4N x DN nxb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX5N nxb UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XX3N x n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- start on the first PFD edge -------------------------------------------------------
XST VDD VSS first rs rsb start startb lockwin_start

* ---- time the threshold ----------------------------------------------------------------
* diode for the 10 uA from the bias block; L = 1 um for matching and output resistance
XB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 NMOS mirror pulls 10 uA from the PMOS diode
XB1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode and ramp source at L = 0.5 um: small drain junction on the ramp node
XB2 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp source: 2x the PMOS diode (20 uA), always on, so its drain never collapses and no
* charge is shared into the ramp when it starts; saturated up to the trip point at 1.71 V
XB3 vr pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp: holds the ramp near VSS (20 uA at about 20 mV) until the start flop fires
XDS vr startb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* ramp capacitor: MIM 1.55 x 1.55 um, about 4.8 fF, with about 6 fF of junction, gate and
* wire: 20 uA reach the trip point (about 1 V) in about 0.5 ns
XCR vr VSS sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
* trip inverter (ratio 2, trip near mid-rail) and clock buffer
XT1 VDD VSS vr c1 lockwin_inv
XT2 VDD VSS c1 smp lockwin_inv
* sampling flop: x at the ramp's trip
XF1 VDD VSS x smp s lockwin_dff
* self-reset: two inverters after the sampling clock give the flop its hold time
XT3 VDD VSS smp c3 lockwin_inv
XT4 VDD VSS c3 rs lockwin_inv
XT5 VDD VSS rs rsb lockwin_inv

* ---- retime on REF falling -------------------------------------------------------------
XR0 VDD VSS REF refb lockwin_inv
XF2 VDD VSS s refb ph lockwin_dff
* output buffer: 30 um of wire to the logic and its synchroniser flop
* PHERR stays asynchronous to REF: the logic must pass it through two flops.
XOB1 VDD VSS ph phb lockwin_inv
XOBP PHERR phb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOBN PHERR phb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

Cw1 n1 VSS 0.3f     $ 3 um
Cw2 first VSS 0.5f  $ 5 um
Cw3 x VSS 0.5f      $ 5 um
Cw4 IB VSS 2f       $ 20 um of bias line inside the cell
Cw5 pb VSS 1f       $ 10 um
Cw7 vr VSS 0.5f     $ 5 um
Cw8 smp VSS 1f      $ 10 um
Cw9 rs VSS 0.5f     $ 5 um
Cw10 start VSS 0.3f $ 3 um
Cw11 startb VSS 0.5f $ 5 um
Cw12 s VSS 0.5f     $ 5 um
Cw13 refb VSS 0.5f  $ 5 um
Cw14 PHERR VSS 3f   $ 30 um to the logic
.ends lockwin
