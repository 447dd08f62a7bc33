* pfd -- tristate phase-frequency detector

* ---- one edge-triggered flop with D = 1 and active-high reset -------------------------
* master: mb = !(ckb.rstb + m), m = !(mb + RST): m set while CK is low, held while high
* slave:  QB = !(CK.m + Q),    Q = !(QB + RST): Q set on CK rising when m is set
* Static latches: no node floats through the 20 ns reference period at 125 C.
.subckt pfd_half VDD VSS CK RST RSTB Q QB
* Junctions, here and below: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
* clock inverter, minimum: loads the reference/divider line with about 2 fF
XI1P ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master AOI21: series NMOS pair 2x, parallel PMOS pair in series with the feedback PMOS
XA1P1 n_mp ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA1P2 n_mp RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA1P3 mb m n_mp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA1N1 mb ckb n_mn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N2 n_mn RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N3 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master NOR2: reset NMOS wide so m falls first when RST rises
XB1P1 n_bp mb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB1P2 m RST n_bp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB1N1 m mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1N2 m RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slave AOI21: CK.m series pair 1.26 um sets QB low fast on the input edge (the timed path)
XA2P1 n_sp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA2P2 n_sp m VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA2P3 QB Q n_sp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XA2N1 QB CK n_sn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA2N2 n_sn m VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA2N3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave NOR2: series PMOS 2.52 um for a Q rise comparable with its fall; Q drives the
* output stage and the reset NAND
XB2P1 n_qp QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XB2P2 Q RST n_qp VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XB2N1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB2N2 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Cw1 ckb VSS 0.3f   $ 3 um
Cw2 m VSS 0.5f     $ 5 um
Cw3 mb VSS 0.3f    $ 3 um
Cw4 QB VSS 0.3f    $ 3 um
Cw5 Q VSS 1f       $ 10 um to the output stage and the reset NAND
.ends pfd_half

* ---- complementary output pair: OUT = IN, OUTB = !IN, crossing together ----------------
* path A: inverter (0.84/2.52) then driver; path B: pass gate (always on) then driver.
* The pass gate's RC into the driver's gate stands in for the first inverter's delay: pass
* gate 0.6/1.2 um and the inverter's wide PMOS set from the simulated crossings with the
* real pump's switches as load (OUT and OUTB within about 7 ps of each other at tt).
* Drivers 1.26/2.52 um: up to about 10 fF of pump switch gate plus 3 fF of wire and 6 fF
* of the lock window's input, edges about 50 ps at tt.
.subckt pfd_outpair VDD VSS IN OUT OUTB
XD1P a1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XD1N a1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2P OUT a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XD2N OUT a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XTGN IN VDD b1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XTGP IN VSS b1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD3P OUTB b1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XD3N OUTB b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Cw1 a1 VSS 0.3f    $ 3 um
Cw2 b1 VSS 0.3f    $ 3 um
Cw3 OUT VSS 3f     $ 30 um to the pump's steering switch
Cw4 OUTB VSS 3f    $ 30 um to the pump's steering switch
.ends pfd_outpair

.subckt pfd VDD VSS REF DIV RSTN UP UPB DN DNB
XHU VDD VSS REF rst rstb qu qub pfd_half
XHD VDD VSS DIV rst rstb qd qdb pfd_half
XOU VDD VSS qu UP UPB pfd_outpair
XOD VDD VSS qd DN DNB pfd_outpair
* detect both high: x low
XNAP x qu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBP x qd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAN x qu nx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBN nx qd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* reset delay: four minimum inverters; the delay follows the logic's own speed, so the
* overlap stays above 150 ps at the fast corner (L = 0.5 um gave 700..1270 ps: too long
* for the pump's mismatch x width budget)
XL1P d1 x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1N d1 x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL3N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL4P xd d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL4N xd d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rst = !(xd . RSTN): high after the delay, or while RSTN is low; drives four NOR gates
XRAP rst xd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRBP rst RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRAN rst xd nr VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRBN nr RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRIP rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRIN rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw1 x VSS 0.5f     $ 5 um
Cw2 d1 VSS 0.3f    $ 3 um
Cw3 d2 VSS 0.3f    $ 3 um
Cw4 d3 VSS 0.3f    $ 3 um
Cw5 xd VSS 0.3f    $ 3 um
Cw6 rst VSS 2f     $ 20 um across both flops
Cw7 rstb VSS 2f    $ 20 um across both flops
.ends pfd
