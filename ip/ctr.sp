* ctr -- pulse-swallow program and swallow counters
.subckt ctr VDD VSS CK N4 N3 N2 N1 N0 RSTN MC DIV

* ---- buffer the clock and the reset ------------------------------------------------
Xick  VDD VSS CK  ckb ctr_inv2          ; CK's only load: one 2x inverter
Xicki VDD VSS ckb cki ctr_inv2
Xirst VDD VSS RSTN rst ctr_inv
Xirn  VDD VSS rst rn ctr_inv

* ---- retime the release onto CK's falling edge ---------------------------------------
* One flop is enough: CK stands still until presc45 leaves reset, so D and RN are long
* settled at its first edge. Releasing while CK is low leaves every slave latch holding.
Xfrt VDD VSS VDD ckb cki rn rst rq ctr_dffr
Xicr VDD VSS rq cr ctr_inv2             ; 2x: reset spine over six flops
Xicn VDD VSS cr crn ctr_inv2

* ---- choose the reset state from N ---------------------------------------------------
* P starts at 4 + N3 and SW at S, so DIV's first edge comes M - P + 1 prescaler periods
* after presc45's first OUT edge, about N/2 VCO cycles after release. presc45 takes MC at
* OUT's rising edge for the period that starts there; at M = 4, MC is high until the
* release, so that first period is a /5 and TC's edge sees MC low, as in every count.
Xl3  VDD VSS N3 p0vb ctr_inv
Xl1  VDD VSS N1 s1vb ctr_inv
Xl0  VDD VSS N0 s0vb ctr_inv
Xz4  VDD VSS N3 N2 m4 ctr_nor2
Xk4  VDD VSS cr m4 mck ctr_nand2

* ---- compare the program counter: TC = (p2 == N4)(p1 == N3)(p0 == N2) ----------------
Xe2  VDD VSS p2 N4 e2 ctr_xnor2
Xe1  VDD VSS p1 N3 e1 ctr_xnor2
Xe0  VDD VSS p0 N2 e0 ctr_xnor2
Xtc  VDD VSS e2 e1 e0 tcb ctr_nand3
Xtci VDD VSS tcb tc ctr_inv

* ---- compare the swallow counter: MC = NOT((s1 == N1)(s0 == N0)), or high as above ------
Xf1  VDD VSS s1 N1 f1 ctr_xnor2
Xf0  VDD VSS s0 N0 f0 ctr_xnor2
Xmc  VDD VSS f1 f0 mck mci ctr_nand3
Xmb1 VDD VSS mci mcb ctr_inv            ; buffer: MC goes off-cell to presc45
Xmb2 VDD VSS mcb MC ctr_inv2

* ---- next state: P counts 1..M, SW counts 0..S and stops, both reload on TC ----------
* p0' = NAND(p0, NOT TC)          p1' = NOR(TC, XNOR(p1, p0))
* p2' = NOR(TC, XOR(p2, NAND(p1, p0)))
* s0' = NOR(TC, XNOR(s0, MC))     s1' = NOR(TC, XOR(s1, NAND(MC, s0)))
Xp0n VDD VSS p0 tcb p0n ctr_nand2
Xx1  VDD VSS p1 p0 x1 ctr_xnor2
Xp1n VDD VSS tc x1 p1n ctr_nor2
Xa10 VDD VSS p1 p0 a10b ctr_nand2
Xx2  VDD VSS p2 a10b x2 ctr_xor2
Xp2n VDD VSS tc x2 p2n ctr_nor2
Xy0  VDD VSS s0 mci y0 ctr_xnor2
Xs0n VDD VSS tc y0 s0n ctr_nor2
Xa01 VDD VSS mci s0 a01b ctr_nand2
Xy1  VDD VSS s1 a01b y1 ctr_xor2
Xs1n VDD VSS tc y1 s1n ctr_nor2

* ---- register the state on CK's rising edge ------------------------------------------
Xfp0 VDD VSS p0n cki ckb crn cr N3   p0vb p0 ctr_dffl
Xfp1 VDD VSS p1n cki ckb crn cr VSS  VDD  p1 ctr_dffl
Xfp2 VDD VSS p2n cki ckb crn cr VDD  VSS  p2 ctr_dffl
Xfs0 VDD VSS s0n cki ckb crn cr N0   s0vb s0 ctr_dffl
Xfs1 VDD VSS s1n cki ckb crn cr N1   s1vb s1 ctr_dffl
Xfdv VDD VSS tc  cki ckb crn cr dq ctr_dffr     ; DIV: the timing edge, from a flop
Xdb1 VDD VSS dq  dqb ctr_inv2                   ; output buffer to the PFD
Xdb2 VDD VSS dqb DIV ctr_inv4

* ---- estimated wire loads (0.1 fF/um) -----------------------------------------------
CwCK  CK  VSS 0.5f      ; 5 um: input pin to the clock inverter
Cwckb ckb VSS 3.3f      ; 33 um: clock spine over seven flops
Cwcki cki VSS 3.3f      ; 33 um
Cwrst rst VSS 0.5f      ; 5 um: to the retiming flop
Cwrn  rn  VSS 0.5f      ; 5 um
Cwrq  rq  VSS 0.3f      ; 3 um
Cwcr  cr  VSS 2f        ; 20 um: reset spine over six flops
Cwcrn crn VSS 2f        ; 20 um
Cwlv  p0vb VSS 0.5f     ; 5 um each: reset values to their flops
Cwls0 s0vb VSS 0.5f
Cwls1 s1vb VSS 0.5f
Cwm4  m4  VSS 0.3f      ; 3 um
Cwmck mck VSS 0.5f      ; 5 um
Cwp0  p0  VSS 1f        ; 10 um: each state bit to its compare and next-state gates
Cwp1  p1  VSS 1f        ; 10 um
Cwp2  p2  VSS 1f        ; 10 um
Cws0  s0  VSS 1f        ; 10 um
Cws1  s1  VSS 1f        ; 10 um
Cwtc  tc  VSS 1.5f      ; 15 um: TC to five next-state gates
Cwmci mci VSS 1f        ; 10 um
Cwmc  MC  VSS 3f        ; 30 um: to presc45
CwDIV DIV VSS 5f        ; 50 um: to the PFD and lock window
CwN   N4  VSS 1f        ; 10 um each: ratio bits from the logic
CwN3  N3  VSS 1f
CwN2  N2  VSS 1f
CwN1  N1  VSS 1f
CwN0  N0  VSS 1f
.ends ctr

* ---- gates and flip-flop private to ctr ----------------------------------------------
.subckt ctr_inv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2:1 P/N for equal edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctr_inv

.subckt ctr_inv2 VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    ; 2x: drives spines and pins
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctr_inv2

.subckt ctr_inv4 VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3    ; 4x: DIV into ~50 um of wire
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctr_inv4

.subckt ctr_nand2 VDD VSS A B Y
XPa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa Y A n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; stack of 2: 2x
XNb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctr_nand2

.subckt ctr_nand3 VDD VSS A B C Y
XPa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa Y A n1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; stack of 3: 3x
XNb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends ctr_nand3

.subckt ctr_nor2 VDD VSS A B Y
XPa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; stack of 2: 2x
XPb Y B n1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNa Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctr_nor2

* XOR / XNOR: static complementary gates with local input inverters (12 devices)
.subckt ctr_xor2 VDD VSS A B Y
XPia ab A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNia ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPib bb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNib bb B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down when A == B: (A.B) + (ab.bb)
XN1 Y  A  n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 n1 B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 Y  ab n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 n2 bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, the dual: (A || B) in series with (ab || bb)
XP1 n3 A  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 n3 B  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP3 Y  ab n3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP4 Y  bb n3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctr_xor2

.subckt ctr_xnor2 VDD VSS A B Y
XPia ab A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNia ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPib bb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNib bb B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down when A != B: (A.bb) + (ab.B)
XN1 Y  A  n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 n1 bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 Y  ab n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 n2 B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, the dual: (A || bb) in series with (ab || B)
XP1 n3 A  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 n3 bb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP3 Y  ab n3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP4 Y  B  n3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctr_xnor2

* Static master-slave flip-flop, rising edge of C (CB = NOT C), asynchronous reset
* (R high, RN low): Q = 0.  Transmission gates N 0.42 / P 0.42.
.subckt ctr_dffr VDD VSS D C CB RN R Q
XT1n D  CB m  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master in, open while C low
XT1p D  C  m  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPma mb m  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; mb = NAND(m, RN)
XPmb mb RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNma mb m  n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNmb n1 RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPmf mf mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak feedback inverter
XNmf mf mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2n mf C  m  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master hold, C high
XT2p mf CB m  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3n mb C  s  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave in, open while C high
XT3p mb CB s  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsa n2 s  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; Q = NOR(s, R)
XPsb Q  R  n2  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNsa Q  s  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsb Q  R  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsf sf Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak feedback inverter
XNsf sf Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4n sf CB s  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave hold, C low
XT4p sf C  s  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctr_dffr

* Static master-slave flip-flop, rising edge of C, loading V while in reset (R high, RN
* low). Both latches are forced, mb = NOT V and Q = V, so the slave holds the same value
* whichever phase of C the reset ends in.
.subckt ctr_dffl VDD VSS D C CB RN R V VB Q
XT1n D  CB m  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master in, open while C low
XT1p D  C  m  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mb = NOT(m RN + R V)
XPma n1 m  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; stack of 2: 2x
XPmb n1 RN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPmc mb R  n1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPmd mb V  n1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNma mb m  n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stack of 2: 2x
XNmb n2 RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNmc mb R  n3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNmd n3 V  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPmf mf mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak feedback inverter
XNmf mf mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2n mf C  m  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master hold, C high
XT2p mf CB m  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3n mb C  s  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave in, open while C high
XT3p mb CB s  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q = NOT(s RN + R VB)
XPsa n4 s  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; stack of 2: 2x
XPsb n4 RN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPsc Q  R  n4  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPsd Q  VB n4  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNsa Q  s  n5  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stack of 2: 2x
XNsb n5 RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsc Q  R  n6  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsd n6 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPsf sf Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak feedback inverter
XNsf sf Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4n sf CB s  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave hold, C low
XT4p sf C  s  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctr_dffl
