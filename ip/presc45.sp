* presc45 -- TSPC dual-modulus 4/5 prescaler (muslin-clock)
* Ports: VDD VSS CK MC RSTN OUT
*   MC high  = divide by 5;  MC low = divide by 4.
*   RSTN low = reset: B and MCX are held high, so the 2/3 core settles to A = 0 on the
*              next CK edge and stops; FF3 is held statically at Q3 = 0 (OUT low).  The
*              first OUT rising edge comes a fixed count of CK edges after release.
* Structure: a synchronous /2/3 core of two TSPC flip-flops (FF1, FF2) and one
* asynchronous TSPC /2 (FF3), as in the 8/9 prescaler of Lam and Razavi, "A 2.6-GHz/
* 5.2-GHz Frequency Synthesizer in 0.4-um CMOS Technology", section IV.B, with one /2
* in place of two.  Fanout balance (same section, figure 7(b)): FF2 samples A and FF1
* takes FF2's delayed copy B, so in both moduli each core flip-flop drives exactly two
* loads: A -> FF1's own gate and FF2's input; B -> FF1's gate and FF3's clock.
*   FF1: A(n+1) = NOT( A(n) OR (MCX AND B(n)) ),   FF2: B(n+1) = A(n)
*   MCX low : A toggles every CK, B follows one CK later        -> /2
*   MCX high: A = 1,0,0,1,0,0 ...                               -> /3
*   FF3 toggles on each falling edge of B (rising edge of BB), so it sees one core
*   period out of two; MCX = MC AND (NOT Q3) allows exactly one /3 per OUT period:
*   5 = 2+3.  The /3 falls in the half with Q3 low, the second half of the OUT period
*   that the counter starts on OUT's rising edge, so MC from the counter has the
*   whole first half (two CK periods or more) to settle.
* TSPC flop (9 transistors, positive edge): stage 1 static gate X = NOT f(inputs) while
* CK low; stage 2 precharged Y, evaluates Y = NOT X on CK high; stage 3 Q = NOT Y on CK
* high.  Q(n+1) = X(n): one inversion per flop, the logic sits in stage 1.
* Sizes: L = 0.15 (minimum) everywhere in the core for speed; stage-1 PMOS stacks of
* three are 3x wide; stage 2/3 NMOS stacks 2x.  FF3 runs at CK/2 or CK/2.5 and is 1x.
.subckt presc45 VDD VSS CK MC RSTN OUT

* ---- reset polarity ------------------------------------------------------------------
XMRP rst RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; rst = NOT RSTN, slow path
XMRN rst RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- FF1: X1 = NOT( A OR (MCX AND B) ) ---------------------------------------------
* stage 1 pull-up: A in series with (B parallel MCX) in series with CK (next to X1)
XP1a n1a A   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; stack of 3: 3x wide
XP1b n1b B   n1a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1m n1b MCX n1a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1c X1  CK  n1b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; clocked, next to X1
* stage 1 pull-down: A parallel (MCX series B)
XN1a X1  A   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b X1  B   n1d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; stack of 2: 1.5x
XN1m n1d MCX VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2: precharge on CK low, evaluate NOT X1 on CK high
XP12 Y1  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN12 Y1  X1  n1e VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; stack of 2: 2x
XN12c n1e CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 3: A = NOT Y1 while CK high, held while CK low
XP13 A   Y1  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13c A  CK  n1f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13 n1f Y1  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- FF2: BB(n+1) = NOT A(n); B = NOT BB ------------------------------------------
XP21 n2a A   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; stack of 2
XP21c X2 CK  n2a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN21 X2  A   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP22 Y2  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN22 Y2  X2  n2e VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN22c n2e CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP23 BB  Y2  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23c BB CK  n2f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23 n2f Y2  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* B = NAND(BB, RSTN): NOT BB in operation; held high in reset, which with MCX high
* holds X1 low, so A = 0, BB = 1, B = 1 and FF3 sees no clock edge until release.
* Drives FF1's stage 1 only (one gate pair).
XP2i B   BB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2r B   RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset pull-up, minimum
XN2i B   BB  n2g VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; stack of 2: 2x
XN2r n2g RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- FF3: asynchronous /2 clocked by BB, Q3(n+1) = NOT Q3(n); static reset to Q3 = 0
XP31 n3a Q3  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP31c X3 BB  n3a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN31 X3  Q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP32 Y3  BB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN32 Y3  X3  n3e VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN32c n3e BB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP33r n3g rst VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; cuts pull-up in reset
XP33 Q3  Y3  n3g VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN33c Q3 BB  n3f VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN33 n3f Y3  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN33r Q3 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds Q3 low in reset

* ---- modulus gate: MCX = (MC AND q3b) OR rst, an AOI21 and an inverter (static, off the
* CK path: MCX only has to settle within the two CK periods before FF1 uses it) ------
XPm1 nm2 MC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPm2 nm2 q3b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPm4 mcb rst nm2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNm1 mcb MC  nm1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm2 nm1 q3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm4 mcb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPm3 MCX mcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNm3 MCX mcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- output buffer: OUT = Q3 through two inverters (drives the counter's clock) -----
XPo1 q3b Q3  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo1 q3b Q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPo2 OUT q3b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
CwCK  CK  VSS 2f       ; 20 um: clock spine over FF1 and FF2
CwOUT OUT VSS 3f       ; 30 um: to the counter
.ends presc45
