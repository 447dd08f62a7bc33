* outbuf -- output clock buffer

.subckt outbuf VDD VSS IN OUT
* P/N = 2.4 for nearly equal edges at tt. The first stages are twice what the taper gives:
* they see the largest relative mismatch (duty 3-sigma within 2% at the slow corner).
XP1 o1  IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38    ; 2x
XN1 o1  IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 o2  o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18    ; 4x
XN2 o2  o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 o3  o2 VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78    ; 8x
XN3 o3  o2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 OUT o3 VDD VDD sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18   ; 14x, into 100 fF
XN4 OUT o3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* estimated wire loads (0.1 fF/um)
CwIN IN  VSS 0.5f     ; 5 um
Cw1  o1  VSS 0.3f     ; 3 um
Cw2  o2  VSS 0.5f     ; 5 um
Cw3  o3  VSS 1f       ; 10 um
CwO  OUT VSS 2f       ; 20 um: to the pad-side clock spine (the 100 fF is outside)
.ends outbuf
