* div2 -- TSPC divide-by-2

.subckt div2 VDD VSS CK RSTN OUT OUTB
* Every device is twice what speed needs, to hold the duty under mismatch at the slow corner
* (3-sigma within 2%).
* stage 1: X = NOT Q while CK low
XP1  n1 Q  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; stack of 2
XP1c X  CK n1  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1  X  Q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* stage 2: Y precharged while CK low, Y = NOT X on CK high (first half of Q's rise)
XP2  Y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  Y  X  n2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; wide: fast Y fall
XN2c n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 3: Q = NOT Y on CK high; reset PMOS holds Q high, RSTN NMOS opens the stack
XP3  Q  Y  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; wide: fast Q rise
XP3r Q  RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset, minimum
XN3c Q  CK n3  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; three-high, narrow:
XN3  n3 Y  n4  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; Q's fall delay set
XN3r n4 RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; equal to the rise's
* outputs: OUTB = NOT Q, OUT = NOT OUTB (each edge sees one fall and one rise
* on its way, in opposite order)
XPb  OUTB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNb  OUTB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPo  OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNo  OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* estimated wire loads (0.1 fF/um)
CwCK  CK   VSS 0.5f    ; 5 um: clock pin to three gates
CwQ   Q    VSS 0.4f    ; 4 um: feedback to stage 1 and the output inverter
CwX   X    VSS 0.2f    ; 2 um
CwY   Y    VSS 0.2f    ; 2 um
CwOB  OUTB VSS 0.5f    ; 5 um
CwO   OUT  VSS 1f      ; 10 um: to outbuf
.ends div2
