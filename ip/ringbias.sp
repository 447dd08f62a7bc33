* ringbias -- the ring's V->I and fixed share

.subckt ringbias VDD VSS VCTRL IB VCO_EN SUM
* enable inverter
XMPE ENB VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE ENB VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- wake delay: EN2 rises ~2.2 us after VCO_EN, falls with it ----
XMPDR DLY VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ reset DLY to VDD in standby
XMNDS DLY VCO_EN DLS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ start DLY's ramp at wake
XMNDI DLS IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ ~0.4 uA from IB's diode: DLY falls about 0.4 V/us
XCDL VSS DLY VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ ~1 pF MOS capacitor: EN2 rises 2.14-2.37 us after wake, about seven of the kick's time constants
XMPI1 EN2 DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum logic: DLY's slow ramp crosses it once
XMNI1 EN2 DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum logic
XMPI2 EN2B EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum logic: squares EN2 for the bypass gates
XMNI2 EN2B EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum logic

* ---- fixed share: Vgs/R loop, started by a share of IB; stopped in standby ----
* I_FIX (~0.9 mA at tt) = 106 x I(MR1) + 11.5 x IB. MR1's Vgs sits across
* RF; the follower MR2 and the mirror MPC/MPD return MR2's current to MR1's drain. MK0 keeps
* the loop out of its zero-current state. RX supplies ~15 uA of RF's current, taken from MR2,
* so I_FIX falls as VDD rises against the ring's own rise (about 12% for +-5% at slow without it);
* a stronger RX is limited by temperature (MR1 is down to 6.5 uA at slow). XMNF's share
* of IB rises with temperature and offsets the loop's fall; IB alone (the first cut) drifted
* the ring -15% / +13% at -40 / 125 C and did not track RVI over corners.
* Filter MR3's and XMNF's gates: they carry no tuning signal, so the poles cost the loop
* nothing, and they take out the noise of the loop, the bias block and the IB diode, which
* the ring's 1:1 masters pass to every stage (45 ps of the slow corner's jitter unfiltered).
* In standby XMFS stops the share and MR3 and XMNF fall into triode; the Vgs/R loop runs on
* (~30 uA) and the bypasses hold RAF and NBF at RA and IB, so nothing droops however long the
* standby. At wake the two leave triode and hand their gates part of their channel charge
* (+21 mV on RAF, +13 mV on NBF at tt with MR3 at 90 and XMNF at 47; not measured since); YC falls with FX and XMC3 and XMCN take back about as
* much. The rest bleeds through the bypasses, on until EN2 rises, and the filters close at
* their running voltage.
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ IB diode (10 uA), 2 units so XMNF's 23 give 11.5 x IB
XRNF IB NBF VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                          $ ~1 MOhm: with CNF a ~40 kHz pole on XMNF's gate
XCNF VSS NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ~3.8 pF MOS capacitor: IB's 10 uA charges it in ~0.3 us; lvt stays inverted at IB's ~0.7 V
XMNF FX NBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=23 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 11.5 x IB (115 uA): rises with temperature; at 47 units slow ran 10.6% faster hot than cold
XMK0 RC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ start-up: ~1/8 of IB always drawn from RC
XMPC RC RC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ lvt, wide: Vsg ~0.6 V leaves MPD saturated at 1.71 V; L = 2 for supply rejection
XMPD RB RC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 1:1 into MR1; RB = Vgs1 + Vgs2 ~ 1.25 V
XMR2 RC RB RA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ lvt follower: keeps RB low for MPD's headroom
XMR1 RB RA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ its Vgs (~0.67 V) is the reference across RF
XRF RA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29                                              $ ~30 kOhm: Vgs1/RF ~ 23 uA (tt), of which RX supplies ~15
XRX VDD RA VSS sky130_fd_pr__res_high_po w=0.35 l=73                                              $ ~73 kOhm: (VDD - Vgs1)/RX ~ 15 uA taken from MR2: I_FIX falls as VDD rises; at 74 slow's drift read 6.15% with the V->I at 105 units (5.78% at 79), at 72 fast fell 7.1% over the supply in an earlier cut, at 84 slow rose 11.6%
XRRF RA RAM VSS sky130_fd_pr__res_high_po w=0.35 l=30                                             $ ~30 kOhm: all that RA sees of CRF while the bypass is on
XRRF2 RAM RAF VSS sky130_fd_pr__res_high_po w=0.35 l=540                                          $ ~530 kOhm: with RRF and CRF a ~18 kHz pole on MR3's gate
XCRF VSS RAF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=72 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ~15 pF MOS capacitor, plus MR3's own ~4 pF of gate
XMR3 FX RAF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=106 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ x106 of MR1: ~0.79 mA (tt); falls with temperature and VDD: against XMNF's 47 at 90, slow's drift over temperature 10.6 -> 4.2%, its supply drift 8.05 -> 5.78%
XMFS SUM VCO_EN FX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ fixed share into SUM, off in standby: ~0.2 V drop (slow) still leaves MR3 saturated
XMRFB RAM EN2B RAF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ shorts RRF2 in standby and ~2.2 us after wake: 16 pF straight on RA made the Vgs/R loop oscillate; the kick on RAF bleeds through RRF in ~0.3 us
XMNFB IB EN2B NBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ shorts RNF in standby and ~2.2 us after wake: the kick on NBF bleeds into IB's diode in ~35 ns
XMRFD RAF EN2 RAF VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08    $ dummy: takes up XMRFB's charge as it opens (0.5 left -0.01 mV on RAF, 1.0 +0.02)
XMNFD NBF EN2 NBF VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08    $ dummy: without it XMNFB left -0.14 mV on NBF (I_SUM -0.06% for ~5 us); 0.5 left -0.04, 1.0 +0.06

* ---- wake kick compensation ----
* The compensator's overlap swings with VDD where MR3's swings with FX, so its length sets how
* it tracks over the corners: at L = 1 it left -0.31 mV on RAF at slow and +0.39 at fast, at
* 0.22 um +1.02 and -0.84; 0.6 um sits between.
XMPY YC VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ YC high in standby, falls within 1 ns of FX's rise at wake
XMNY YC VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ pulls YC, the compensators' channels, down at wake
XMC3 YC RAF YC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 m=35 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ its channel forms as MR3's shrinks; 35 for MR3's 106 as 30 were for 90 (30 left -0.18 / +0.15 / +0.02 mV on RAF 20 ns after wake, of +21 mV)
XMCN YC NBF YC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ the same for XMNF: 6 for its 23 as 12 were for 47 (12 left -0.29 / -0.38 / -0.06 mV on NBF, of +13 mV)

* ---- degenerated V->I on VCTRL, folded into SUM ----
* Kvco/f = a (dI_VI/dV) / I_SUM, a the ring's f-against-I exponent (~0.4 slow to 0.8 fast on the
* drawn ring): it falls from 0.49-0.60 /V at 0.5 V to 0.20-0.25 at 1.3 V (tt, extracted), 2.4:1
* within a band. RVI, the fold and its mirrors are whole numbers of one unit, so the slope keeps
* its ratio to I_FIX. MVI sets the knee at the window's bottom: at ss -40 C, 1.71 V it nears
* cut-off at 0.5 V, where its slope sets Kvco.
XMVI VID VCTRL VIS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.75 m=105 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt, twice the gate of 79 x 5/0.5: its Vth sits lower at 0.75 um (reverse short-channel effect), so at ss -40 C dI/dV over I_SUM at 0.5 V is 0.46 /V against 0.37 (0.80-0.85 elsewhere); 0.82-0.84 pF of gate, the loop's C2
XRVI VIS VIR VSS sky130_fd_pr__res_high_po w=0.35 l=45 m=79                                        $ RVI ~ 0.6 kOhm: 79 of 2 x 23 kOhm, the width RF and RX use, so RVI tracks them
XMVS VIR VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.15 m=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ enable switch under RVI (~2 Ohm, 0.4% of RVI)
XMPV VID VID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ wide lvt diode: VID ~ VDD - 0.6 V keeps MVI saturated at 1.3 V, 1.71 V; 40 units: VID's pole (~11 pF at 79) set a 2.5 ns tail
XMPV2 VQ VID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 1:1 copy; L = 1: at 0.5 its drain conductance raised I_VI with VDD (slow drift 6.7% against 5.4)
XMNV VQ VQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ fold diode, L = 2 against flicker; 26 units: at 79 VQ's 5 pF settled in ~1.3 ns
XMNV2 SUM VQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ sinks I_VI from SUM
XMNVK VQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ park VQ when disabled
XMPVK VID VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park VID at VDD when disabled

* ---- estimated wire loads ----
CwSUM SUM VSS 5f     $ ~50 um: SUM out to the ring's master
CwVC VCTRL VSS 5f    $ ~50 um of VCTRL inside the block
CwVID VID VSS 5f     $ ~50 um over the fold pair's 79 units
CwVQ VQ VSS 5f       $ ~50 um
CwRC RC VSS 2f       $ ~20 um: Vgs/R loop, local
CwRB RB VSS 2f       $ ~20 um
CwRA RA VSS 3f       $ ~30 um, RF's top
CwFX FX VSS 5f       $ ~50 um: MR3 and XMNF to the switch
CwIB IB VSS 3f       $ ~30 um
CwDLY DLY VSS 2f     $ ~20 um: wake delay, local
CwYC YC VSS 10f      $ ~100 um: YC runs beside RAF over the compensators
CwRAF RAF VSS 10f    $ ~100 um: CRF and MR3's gates span the fixed-share block
CwRAM RAM VSS 2f     $ ~20 um
CwNBF NBF VSS 5f     $ ~50 um
.ends ringbias
