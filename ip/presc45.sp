* presc45 -- TSPC 4/5 dual-modulus prescaler
.subckt presc45 VDD VSS CK MC RSTN OUT

* ---- buffer the clock for the retiming flops ------------------------------------------
XPk1 ckn CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; minimum: about 1 fF more on the VCO
XNk1 ckn CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPk2 cks ckn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 2x: six clock gates and 10 um
XNk2 cks ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- retime the release: two TSPC flops on cks, both static in reset --------------------
* Flop 1: rst = NOT RSTN is its first stage; q1s falls on the first cks edge after release.
XPr0 rst RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNr0 rst RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum: one gate on the RSTN line
XPs12 ns1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; cuts the precharge in reset
XPs12c y1s cks ns1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs12 y1s rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds y1s low in reset
XPs13 q1s y1s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs13c q1s cks ns2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stack of 2: 2x
XNs13 ns2 y1s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Flop 2: q2s = NOT q1s one cks edge later
XPs21 ns3 q1s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stack of 2
XPs21c x2s cks ns3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs21 x2s q1s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs22 y2s cks VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs22r y2s RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds y2s high in reset, minimum
XNs22 y2s x2s ns4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stack of 2: 2x
XNs22c ns4 cks VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs23 q2s y2s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs23c q2s cks ns5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of 2: 2x
XNs23 ns5 y2s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs23r q2s rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds q2s low in reset, minimum

* ---- drive the internal reset: pr high, prn low until one cks edge after q1s fell ------
XPb1 pr  q2s VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x: seven gates and 15 um
XNb1 pr  q2s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb2 prn pr  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum: two gates
XNb2 prn pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The core is held in the state just before an OUT rising edge: A = 0, B = 1 (BB = 0),
* Q3 = 0, MCX = 1. pr falls just after a CK rising edge and the first stages take it up
* only while CK is low, so the next CK rising edge raises BB and then OUT, and presc45
* takes MC there for its first period, as at every OUT rising edge. Each node below is
* driven in reset whatever CK does: no dynamic node keeps an old state.

* ---- FF1: A(n+1) = NOT( A(n) OR (MCX AND B(n)) ) --------------------------------------
XP1a n1a A   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; stack of 3: 3x wide
XP1b n1b B   n1a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1m n1b MCX n1a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1c X1  CK  n1b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; clocked, next to X1
XN1a X1  A   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b X1  B   n1d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; stack of 2: 1.5x
XN1m n1d MCX VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP12 Y1  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP12r Y1 prn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds Y1 high in reset, minimum
XN12 Y1  X1  n1e VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; stack of 2: 2x
XN12c n1e CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP13 A   Y1  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13c A  CK  n1f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13 n1f Y1  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13r A  pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds A low in reset, minimum

* ---- FF2: BB(n+1) = NOT( A(n) OR pr ); B = NOT BB --------------------------------------
XP21 n2a A   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; stack of 3: 3x wide
XP21r n2b pr n2a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; cuts X2's pull-up in reset
XP21c X2 CK  n2b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; clocked, next to X2
XN21 X2  A   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN21r X2 pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds X2 low in reset, minimum
XP22 Y2  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP22r Y2 prn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds Y2 high in reset, minimum
XN22 Y2  X2  n2e VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; stack of 2: 2x
XN22c n2e CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP23 BB  Y2  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23c BB CK  n2f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23 n2f Y2  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23r BB pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds BB low in reset, minimum
XP2i B   BB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; FF1's stage 1 only
XN2i B   BB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- FF3: Q3 toggles on each BB rising edge -------------------------------------------
XP31 n3a Q3  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; runs at CK/4..5: 1x
XP31c X3 BB  n3a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN31 X3  Q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP32 Y3  BB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN32 Y3  X3  n3e VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN32c n3e BB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP33 Q3  Y3  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN33c Q3 BB  n3f VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN33 n3f Y3  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN33r Q3 pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds Q3 low in reset, minimum

* ---- gate the modulus: MCX = (MC AND q3b) OR pr --------------------------------------
XPm1 nm2 MC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; off the CK path: two CK periods to settle
XPm2 nm2 q3b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPm4 mcb pr  nm2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNm1 mcb MC  nm1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm2 nm1 q3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm4 mcb pr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPm3 MCX mcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNm3 MCX mcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- buffer the output to the counter -------------------------------------------------
XPo1 q3b Q3  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo1 q3b Q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPo2 OUT q3b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; 3x: 30 um to the counter
XNo2 OUT q3b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- estimated wire loads (0.1 fF/um) -----------------------------------------------
CwA   A   VSS 0.8f     ; 8 um: FF1 out to FF1 and FF2 inputs
CwB   B   VSS 0.6f     ; 6 um: B to FF1 stage 1
CwBB  BB  VSS 0.6f     ; 6 um: FF2 out to inverter and FF3 clock
CwX1  X1  VSS 0.3f     ; 3 um
CwX2  X2  VSS 0.3f     ; 3 um
CwY1  Y1  VSS 0.3f     ; 3 um
CwY2  Y2  VSS 0.3f     ; 3 um
CwQ3  Q3  VSS 0.4f     ; 4 um: FF3 out to its input and the buffer
CwQ3B q3b VSS 0.5f     ; 5 um: to the modulus gate and the output inverter
CwMCX MCX VSS 0.6f     ; 6 um
CwCK  CK  VSS 2.3f     ; 23 um: clock spine over FF1, FF2 and the clock buffer
Cwckn ckn VSS 0.2f     ; 2 um
Cwcks cks VSS 1f       ; 10 um: over the two retiming flops
Cwrst rst VSS 0.3f     ; 3 um
Cwy1s y1s VSS 0.2f     ; 2 um
Cwq1s q1s VSS 0.3f     ; 3 um
Cwx2s x2s VSS 0.2f     ; 2 um
Cwy2s y2s VSS 0.2f     ; 2 um
Cwq2s q2s VSS 0.2f     ; 2 um
Cwpr  pr  VSS 1.5f     ; 15 um: reset spine over the core
Cwprn prn VSS 0.8f     ; 8 um: to FF1 and FF2 stage 2
CwOUT OUT VSS 3f       ; 30 um: to the counter
.ends presc45
