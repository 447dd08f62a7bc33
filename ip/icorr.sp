* icorr -- folding corrector

.subckt icorr VDD VSS VCTRL IB EN PUMP1 PUMP0 IPUMP
* Junctions: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
* Fitted to the drawn ring's Kvco/f: vlo = 0.2 V keeps the low fold below the window, where no
* left arm is wanted.
.param vlo=0.2 vhi=0.85 kss=2.0
* string: 180 kOhm from VDD (10 uA); taps vhi, vref = 0.80 V, vlo; res_high_po w = 0.35 um
* gives R = 963 + 995 x l (ohm, l in um), so each segment's l follows its share of the string.
.param rtot=180e3 vnom=1.8 vrefn=0.80
.param lr1={((vnom-vhi)/vnom*rtot-963)/995}
.param lr2={((vhi-vrefn)/vnom*rtot-963)/995}
.param lr3={((vrefn-vlo)/vnom*rtot-963)/995}
.param lr4={(vlo/vnom*rtot-963)/995}
.param wss={10*kss}

* ---- invert the enable ----
XEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic
XEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEA vg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ follower off (overrides the OTA's 10 uA)
XMEB pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ PMOS mirrors off
XMEC s enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ output mirror off
XMEF sb EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ string footer, ~6 mV at 10 uA

* ---- divide the reference string ----
* Every tap drives gates only.
XR1 VDD vhit VSS sky130_fd_pr__res_high_po w=0.35 l={lr1}
XR2 vhit vref VSS sky130_fd_pr__res_high_po w=0.35 l={lr2}
XR3 vref vlot VSS sky130_fd_pr__res_high_po w=0.35 l={lr3}
XR4 vlot sb VSS sky130_fd_pr__res_high_po w=0.35 l={lr4}

* ---- servo I_REF = VREF / R_REP ----
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ IB diode, 10 uA
XMNT tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ OTA tail 10 uA
XMO1 oa vref tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ lvt: 0.8 V input leaves the tail ~0.3 V at ss -40 C
XMO2 vg vr tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 oa oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 vg oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC vg VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                 $ 0.5 pF: dominant pole of the servo
XMVI pg vg vr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ follower; lvt keeps vg below VDD - 0.2 V
XRR1 vr rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08                                         $ R_REP: 8 units of 10 kOhm, the filter's unit, so Icp x R ignores the resistor corner
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XRR8 rr7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.08

* ---- mirror I_REF into the folds ----
* Unit: W = 10 um at L = 2 um per 10 uA, Vov ~0.25 V.
XMPR pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6                $ I_REF diode
XMPI s pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6                 $ base I0 = I_REF
XMPTA ta pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wss} l=2 ad={wss*0.29} as={wss*0.29} pd={2*wss+0.58} ps={2*wss+0.58}   $ low-fold tail kss x I0
XMPTB nx pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wss} l=2 ad={wss*0.29} as={wss*0.29} pd={2*wss+0.58} ps={2*wss+0.58}   $ feeds the high-fold tail
XMNX nx nx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNTB tb nx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ high-fold tail kss x I0

* ---- fold low: lvt PMOS pair ----
XMA1 s VCTRL ta VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ W/L 2: full steer over ~+-0.3 V
XMA2 VSS vlot ta VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- fold high: NMOS pair ----
XMB1 ph VCTRL tb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ W/L 0.5: full steer over ~+-0.3 V
XMB2 VDD vhit tb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH ph ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6                 $ diode: mirrors the high fold into S
XMPH2 s ph VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ---- sum and scale by the pump code ----
* The logic sets PUMP from the band it found for N: a slow ring (low Kvco/f) gets more current.
* All legs share IPUMP as drain and S as gate source, so their currents keep the width ratios.
XMNS s s VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO IPUMP s VSS VSS sky130_fd_pr__nfet_01v8 w=6.05 l=2 ad=1.75 as=1.75 pd=12.68 ps=12.68      $ code 0 (fast ring): 0.72 of code 1's 8.35 um, which centres the bandwidth over the corners (model bench, drawn ring)
XMNO0 IPUMP g0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=2 ad=0.67 as=0.67 pd=5.18 ps=5.18        $ PUMP0 leg: +0.28
XMNO1 IPUMP g1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.33 as=1.33 pd=9.78 ps=9.78        $ PUMP1 leg: +0.55
* switch each leg's gate to S, or ground it
XPI0 p0b PUMP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum logic
XNI0 p0b PUMP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1 p1b PUMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 p1b PUMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSG0 s PUMP0 g0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ NMOS pass: S sits below 1 V
XKG0 g0 p0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSG1 s PUMP1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKG1 g1 p1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- estimated wire loads ----
CwPG pg VSS 5f        $ ~50 um gate line over five PMOS mirrors
CwS s VSS 3f          $ ~30 um summing node
CwVG vg VSS 1f        $ ~10 um
CwVR vr VSS 2f        $ ~20 um to R_REP
CwVC VCTRL VSS 2f     $ ~20 um to the two fold gates
CwIP IPUMP VSS 5f     $ ~50 um to the pump
CwG0 g0 VSS 1f        $ ~10 um
CwG1 g1 VSS 1f        $ ~10 um
CwTA ta VSS 0.5f      $ ~5 um
CwTB tb VSS 0.5f      $ ~5 um
CwPH ph VSS 1f        $ ~10 um
CwNX nx VSS 1f        $ ~10 um
CwVL vlot VSS 1f      $ ~10 um
CwVH vhit VSS 1f      $ ~10 um
CwVF vref VSS 1f      $ ~10 um
.ends icorr
