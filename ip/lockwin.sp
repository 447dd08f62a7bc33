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

* ---- slow inverter: L = 0.6 um, for the reset pulse's width ------------------------------
.subckt lockwin_sinv VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lockwin_sinv

* ---- 2-input NAND ------------------------------------------------------------------------
.subckt lockwin_nand2 VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA Y A n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB n B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends lockwin_nand2

* ---- 3-input NAND ------------------------------------------------------------------------
.subckt lockwin_nand3 VDD VSS A B C Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends lockwin_nand3

* ---- 2-input NOR -------------------------------------------------------------------------
.subckt lockwin_nor2 VDD VSS A B Y
XPA p A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPB Y B p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lockwin_nor2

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

* ---- delay of a rising edge: a copy of the IB diode discharges 2.6 fF of MIM ---------------
* OUT rises about 1 ns after IN, going as 1/IB; it falls one gate after IN. The switch sits
* below the current device: above long devices, their gate-channel capacitance took X down
* at once.
.subckt lockwin_dly VDD VSS IN OUT IB
XP x IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI x IB xi VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN xi IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC x VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XO VDD VSS x OUT lockwin_inv
.ends lockwin_dly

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
* n1 = !(UP + DN) falls on the first edge, bothb = !(UP.DN) on the second; about 6 fF on
* each PFD output
XO1P no UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XO2P n1 DN no VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XO1N n1 UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2N n1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* UP.DN as two stacks, one with UP on top and one with DN on top, so bothb falls as fast
* whichever edge comes second (the threshold is the same for DIV lagging and leading)
XA1P bothb UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2P bothb DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N bothb UP nba VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2N nba DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA3N bothb DN nbb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA4N nbb UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 2x inverter: "first" clocks the start flop
XIFP first n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIFN first n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIB VDD VSS bothb both lockwin_inv

* ---- start on the first PFD edge -------------------------------------------------------
XST VDD VSS first rs rsb start startb lockwin_start

* ---- mirror the bias ------------------------------------------------------------------
* The threshold is T_REF x (B's current / A's current): 25 unit devices against one set it,
* not IB. Units W/L = 0.75/8 (1.1 uA at tt), 6 um2 of gate: one unit's mismatch about 1.8 mV.
* A draws about 28 uA and, with no MIM, moves about 0.86 mV/ps: a mV of comparator offset
* weighs 1.2 ps (2.6 ps at the earlier 19 uA into 47 fF), and a switch's charge two thirds of
* what it did. The kit draws the m = 25 device as one, so A's ratio to B spreads as two units.
XB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA da IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=8 m=25 ad=0.218 as=0.218 pd=2.08 ps=2.08
XMB db IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=8 ad=0.218 as=0.218 pd=2.08 ps=2.08
* 24 idle units give db the junctions of da's 25; L = 1 um keeps their leakage under 0.2% of
* B's current at 125 C
XMBD db VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1 m=24 ad=0.218 as=0.218 pd=2.08 ps=2.08

* ---- steer the error current -----------------------------------------------------------
* Idle, both switches are on and hold A at VDD. The first edge opens the dump switch (sd):
* A and da are released together, as B and db are when rs ends. The second edge opens A's
* switch (sa), and a latch keeps it open until rs, so the PFD's reset does not reach A. sd
* closes only after sa has opened.
* sd = !(n1 + sad), series PMOS 3.36 um: sd rises into the 4 um dump switch about as fast as
* sa into its 2 um switch, so the window keeps its width at sf and fs
XS1P1 sdp sad VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XS1P2 sd n1 sdp VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XS1N1 sd n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1N2 sd sad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 VDD VSS holdb bothb sa lockwin_nand2
XS3 VDD VSS sa sa1 lockwin_inv
XS4 VDD VSS sa1 sad lockwin_inv
XS5 VDD VSS sa sab lockwin_inv
XS6 VDD VSS sd sdb lockwin_inv
* hold A's switch open from the second edge to rs
XH1 VDD VSS both hold holdb lockwin_nor2
XH2 VDD VSS rs holdb hold lockwin_nor2

* ---- integrate the error on A ----------------------------------------------------------
* dump switch, 4 um: 28 uA drop about 25 mV across it
XSD VDD sd da VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-size dummies, each on one gate after its switch turns off, take back the switch's
* channel charge; B's side has the same ones.
XDD da sdb da VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA A sa da VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA A sab A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* No MIM: junctions, switches and the comparator gate make A's 33 fF, and B, its copy device
* for device, carries the same.

* ---- integrate the reference on B over the REF period -------------------------------------
* A's copy, device for device, so A and B carry equal capacitance and take equal charges from
* their switches and the comparator: XRB as XSD (on during rs), XSB as XSA (open from REF
* falling until c0)
XRB VDD rsx db VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR db rsxb db VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB B bsw db VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB B bswb B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- time the sample on REF falling ------------------------------------------------------
XR0 VDD VSS REF refb lockwin_inv
* sample about 1 ns after REF falls, with the comparator's speed (both go as IB)
XD1 VDD VSS refb smp IB lockwin_dly
* c0 four gates after smp
XT1 VDD VSS smp w1 lockwin_inv
XT2 VDD VSS w1 w2 lockwin_inv
XT3 VDD VSS w2 w3 lockwin_inv
XT4 VDD VSS w3 c0 lockwin_inv
XT5 VDD VSS c0 c0b lockwin_inv
* sample clock: smp to c0, in a cycle the first PFD edge started
XT6 VDD VSS smp c0b start smpn lockwin_nand3
XT7 VDD VSS smpn smpg lockwin_inv
* open B's switch from REF falling to c0
XT8 VDD VSS REF c0 bsw lockwin_nor2
XT9 VDD VSS bsw bswb lockwin_inv
* reset pulse rs, c0 to c0d: three slow gates (0.6 ns at tt) slow down as the switches do,
* so rs lasts over 6 of B's time constants at every corner
XT10 VDD VSS c0b u2 lockwin_sinv
XT11 VDD VSS u2 u3 lockwin_sinv
XT12 VDD VSS u3 c0d lockwin_sinv
XT13 VDD VSS c0b c0d rs lockwin_nor2
XT14 VDD VSS rs rsb lockwin_inv
XT15 VDD VSS rs VSS rsx lockwin_nor2
XT16 VDD VSS rsx rsxb lockwin_inv

* ---- compare A with B -------------------------------------------------------------------
* A continuous two-stage comparator, not a latch: the bench's time step (up to 100 ps) does
* not resolve a latch's regeneration. Inputs sit about 0.6 V below VDD at the threshold; lvt
* loads keep the input pair saturated there at 1.71 V.
* input pair W/L = 2/0.5, 4.3 mV each; tail 8 units, 6 uA
XC1 d1 B tc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
XC2 o1 A tc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.580 as=0.580 pd=4.58 ps=4.58
XCT tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt mirror 2/0.7, 9.2 mV each: 8.1 mV of offset with the pair (100 draws of a DC copy) against
* 15.6 mV at 1/0.5 and 1/0.35; a larger mirror node made the decision late at fast
XC3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 ad=0.580 as=0.580 pd=4.58 ps=4.58
XC4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 ad=0.580 as=0.580 pd=4.58 ps=4.58
* second stage: XC3's W/L against 4 units, half the tail, so it trips where the first balances;
* 1.4/0.5 halves its gate on o1 against a copy at 2/0.7, and the slow corner's threshold rises
* 25 ps (its offset counts only over the first stage's gain)
XC5 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
XC6 o2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* err high: A below B, an error
XC7 VDD VSS o2 err lockwin_inv

* ---- sample the decision: ph = 1 after an error -------------------------------------------
XF1 VDD VSS err smpg ph lockwin_dff

* ---- output buffer: 30 um of wire to the logic and its synchroniser flop ----------------
* PHERR stays asynchronous to REF: the logic must pass it through two flops.
XOB1 VDD VSS ph phb lockwin_inv
XOBP PHERR phb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOBN PHERR phb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

Cw1 n1 VSS 0.3f     $ 3 um
Cw2 first VSS 0.5f  $ 5 um
Cw3 bothb VSS 0.5f  $ 5 um
Cw4 IB VSS 2f       $ 20 um of bias line inside the cell
Cw5 da VSS 1f       $ 10 um along the 25 units
Cw6 db VSS 1f       $ 10 um along the 25 units
Cw7 A VSS 0.5f      $ 5 um
Cw8 B VSS 0.5f      $ 5 um
Cw9 rs VSS 0.5f     $ 5 um
Cw10 start VSS 0.5f $ 5 um
Cw11 o1 VSS 0.3f    $ 3 um
Cw12 refb VSS 0.5f  $ 5 um
Cw13 bsw VSS 0.5f   $ 5 um
Cw14 PHERR VSS 3f   $ 30 um to the logic
.ends lockwin
