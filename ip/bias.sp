* bias -- beta-multiplier current reference

.subckt bias VDD VSS PD IB_CP IB_CORR IB_RING IB_LW
* invert the power-down
XMPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic inverter
XMNDI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- set the core current ---
* L = 2 um in the core and the mirrors for output resistance and matching.
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 1x reference NMOS, Vov ~0.25 V at 10 uA
XMN2 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ K = 4
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11                                           $ degeneration: about 11.5 kOhm sets 10 uA (fitted at tt)
XMP3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ PMOS diode, W/L = 4 (Vov ~0.3 V)
XMP4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 1:1 into MN1

* --- start the core ---
XMSUP SU PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ weak pull-up ~1 uA, off in power-down
XMSUN SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ senses VBN, same device as MN1
XMSU VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ kicks VBP low at zero current
XMSUK SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ holds SU low in power-down

* --- park in power-down ---
XMPK VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ VBP to VDD: core and outputs off
XMNK VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ VBN to VSS

* --- source the outputs ---
XMOCP IB_CP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 1:1 with MP3: 10 uA each
XMOCR IB_CORR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMORG IB_RING VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOLW IB_LW VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- estimated wire loads ---
CwVBP VBP VSS 20f     $ ~200 um: gate line to four output mirrors spread to the consumers' edge
CwVBN VBN VSS 3f      $ ~30 um
CwNS NS VSS 2f        $ ~20 um
CwSU SU VSS 1f        $ ~10 um
.ends bias
