* ringreg -- the ring's supply regulator

.subckt ringreg VDD VSS VREF IB EN VRING
* enable inverter
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic inverter
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- wake kick: ENK steps VI up as the ring starts ----
* The inverter runs on VRING, not VDD: from VDD it coupled the supply into VI through CK and the
* rejection at 1 MHz fell from -35 to -27 dB (tt). Wide, so that the step lands within ~2 ns.
XMPK ENK ENB VRING VRING sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ w = 0.84 took 50 ns to charge CK at slow
XMNK ENK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCK ENK VI sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3                                              $ ~5.4 pF: +0.3 V on VI at wake; 5 units overshot to 1.55 V (slow)

* ---- bias from IB (2 uA from vref) ----
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ long: little flicker mirrored into the tail
XCIB VSS IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=50 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ ~10 pF on IB: filters vref's mirror noise
XMB1 BP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 2 uA into the PMOS diode
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ the tails' unit
XMBL VRING IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 6 uA bleed: the pass device never runs below it

* ---- tail: 1 uA in standby, 128 uA running ----
* BPF is filtered (~3 kHz): unfiltered, the bias chain's noise reached VRING through the pair's
* imbalance at 8 nV/rtHz (0.1 MHz, slow).
XRBF BP BPF VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                          $ ~1 MOhm
XCBF VDD BPF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 m=270 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ ~50 pF to VDD: the tails' gates follow VDD
XMTS TL BPF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ standby tail, 1 uA: at 0.25 uA VI slewed 10 mV/us and VRING took 100 us to rise
XMTR TR BPF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ running tail, 64 units; L = 1 against its drain conductance at 1.89 V (0.5 gave 190 uA at fs 125 C)
XMTE TL ENB TR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ switch, ~0.1 V drop

* ---- error amplifier: PMOS pair at VREF's 0.70 V, degenerated NMOS mirror ----
XM1 A VREF TL TL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ own well at TL: with the well at VDD the body effect moved TL, and VREF through Cgs, 27 mV/V
XM2 VX VFB TL TL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ W/L 480: 4.4 nV/rtHz each at VRING (slow)
XM3 A A S3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ lvt, wide and short: A low enough to keep XM1 saturated at fs 125 C, little C on A
XRS3 S3 VSS VSS sky130_fd_pr__res_high_po w=1 l=3                                                $ ~1.2 kOhm degeneration against the loads' noise; 2 and 3 kOhm starved XM1 at fs 125 C
XM4 VX A S4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS4 S4 VSS VSS sky130_fd_pr__res_high_po w=1 l=3

* ---- lag: gm x RX above the zero, integrator below ----
* Zero at ~2.5 MHz: the integrator's gain below it raises the loop gain at 1 MHz (supply rejection)
* while RX sets the gain at the crossing (10-19 MHz). In standby XMXS opens and RXS joins RX:
* the zero falls to ~40 kHz for the standby crossing (~0.1 MHz, below the pass gate's pole).
XRX VX VXR VSS sky130_fd_pr__res_high_po w=1 l=6.5                                               $ ~2.4 kOhm
XRXS VXR VI VSS sky130_fd_pr__res_high_po w=0.35 l=150                                          $ ~0.15 MOhm, standby only: 0.3 MOhm left 45 deg at ff 125 C
XMXS VXR EN VI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ wide: at 1 unit its ~1 kOhm at ss -40 C set the crossing and 40 deg of margin
XCI VSS VI VSS VSS sky130_fd_pr__pfet_01v8 w=5 l=5 m=108 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ ~20 pF in accumulation, well at VSS: VI referred to ground

* ---- pass device, mirrored 1 : 30 from a diode on VDD ----
* The gate follows VDD through XMD, so the supply reaches VRING only through XMP's drain
* conductance; the mirror keeps the gate's pole in step with the load current.
XMN G VX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ sinks VRING's load / 30 from the diode
XMD G G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=27 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ 27 units: 1 : 29.6; 20 cost 7 deg of margin, 33 power
XMP VRING G VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=800 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W = 4 mm, L = 0.25: 7 mA at 0.15 V of headroom; gm/gds 12-20 at 0.21 V (L = 0.15 gave 7-9)

* ---- feedback divider 8 : 7 (VREF ~0.70 V), upper resistor bypassed ----
XRT1 VRING RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=62                                          $ ~64 kOhm units: 1.6 uA, 240 kOhm seen from VFB
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRT8 RT7 VFB VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB1 VFB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XRB7 RB6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=62
* ~150 pF: the divider's thermal noise current flows through it (3 nV/rtHz at 0.1 MHz) and its
* zero with RT sits at ~2 kHz, so the reference and the amplifier see a noise gain near 1.
* MIM, drawn over the output capacitor at no extra area; an NMOS capacitor with its junctions on
* VFB leaked 27 nA there at 125 C. The loop bench breaks the loop at VFB by moving this element
* and XRT8's body resistor into its probe.
XCT VRING VFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83                                          $ 83 plates of 30 x 30 um

* ---- output capacitor: ~1 nF, 5000 MOS units (~0.13 mm2 of gate) ----
XCO VSS VRING VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=5000 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- estimated wire loads ----
CwG G VSS 30f        $ ~300 um: the pass gate line along XMP's 800 units
CwVX VX VSS 5f       $ ~50 um
CwVI VI VSS 10f      $ ~100 um over CI
CwVFB VFB VSS 10f    $ ~100 um from the divider to the pair
CwTL TL VSS 5f       $ ~50 um over the pair
CwA A VSS 3f         $ ~30 um
CwBPF BPF VSS 5f     $ ~50 um to the tails
CwENK ENK VSS 5f     $ ~50 um to CK
.ends ringreg
