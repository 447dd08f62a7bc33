* refbuf -- reference input buffer

.subckt refbuf VDD VSS REF_IN REF
* Junctions: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um), single finger, no shared diffusion.
* stage 1: 0.84/1.68 um, L = 0.15: about 3 fF of gate on the 50 ohm line, ratio 2 for a
* mid-rail trip point so the 200 ps input edge is sliced near its centre
XM1P r1 REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM1N r1 REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* stage 2: 2x stage 1; fanout about 3 into the PFD and lock-window inputs and wire
XM2P REF r1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XM2N REF r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* estimated wire loads
Cw1 r1 VSS 0.5f   $ 5 um between the stages
Cw2 REF VSS 5f    $ 50 um to the PFD and the lock window
.ends refbuf
