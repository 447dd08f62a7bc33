* ring -- banded current-starved ring oscillator

.subckt ring VDD VSS VCTRL IB BAND3 BAND2 BAND1 BAND0 VCO_EN OUT
* enable inverter
XMPE ENB VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE ENB VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- fixed share: Vgs/R loop, started by a share of IB; on in standby ----
* I_FIX (~290 / 325 / 370 uA slow / tt / fast) = 26 x I(MR1) + 6.5 x IB. MR1's Vgs sits across
* RF; the follower MR2 and the mirror MPC/MPD return MR2's current to MR1's drain. MK0 keeps
* the loop out of its zero-current state. RX supplies ~14 uA of RF's current, taken from MR2,
* so I_FIX falls as VDD rises against the ring's own rise (12.7% for +-5% at tt without it);
* a stronger RX is limited by temperature (MR2 is down to ~5 uA at 125 C, tt). XMNF's share
* of IB rises with temperature and offsets the loop's fall; IB alone (the first cut) drifted
* the ring -15% / +13% at -40 / 125 C and did not track RVI over corners.
* Filter MR3's and XMNF's gates: they carry no tuning signal, so the poles cost the loop
* nothing, and they take out the noise of the loop, the bias block and the IB diode, which
* the 1:1 masters pass to every stage (they set 45 ps of the slow corner's jitter unfiltered).
* Keep everything biased in standby: the capacitors stay at their running voltage and FX stays
* put, so MR3 and XMNF never leave saturation. A drain switch alone let them fall into triode;
* at wake they handed ~1/3 of their channel charge to their gates, 8 mV on RAF (12% of MR3's
* current, slow) that the filter bled off over ~10 us. The cost: I_FIX flows in standby.
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ IB diode (10 uA), 2 units so XMNF's 13 give 6.5 x IB
XRNF IB NBF VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                          $ ~1 MOhm: with CNF a ~40 kHz pole on XMNF's gate
XCNF VSS NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ~3.8 pF MOS capacitor: IB's 10 uA charges it in ~0.3 us; lvt stays inverted at IB's ~0.7 V
XMNF FX NBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 6.5 x IB (65 uA): its rise with temperature offsets the loop's fall
XMK0 RC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ start-up: ~1/8 of IB always drawn from RC
XMPC RC RC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ lvt, wide: Vsg ~0.6 V leaves MPD saturated at 1.71 V; L = 2 for supply rejection
XMPD RB RC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 1:1 into MR1; RB = Vgs1 + Vgs2 ~ 1.25 V
XMR2 RC RB RA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ lvt follower: keeps RB low for MPD's headroom
XMR1 RB RA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ its Vgs (~0.67 V) is the reference across RF
XRF RA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29                                              $ ~30 kOhm: Vgs1/RF ~ 22 uA (tt), of which RX supplies ~14
XRX VDD RA VSS sky130_fd_pr__res_high_po w=0.35 l=82                                              $ ~82 kOhm: (VDD - Vgs1)/RX ~ 14 uA taken from MR2: I_FIX falls as VDD rises
XRRF RA RAM VSS sky130_fd_pr__res_high_po w=0.35 l=30                                             $ ~30 kOhm: all that RA sees of CRF while the bypass is on
XRRF2 RAM RAF VSS sky130_fd_pr__res_high_po w=0.35 l=540                                          $ ~530 kOhm: with RRF and CRF a ~18 kHz pole on MR3's gate
XCRF VSS RAF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=72 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ~15 pF MOS capacitor, plus MR3's own ~1.2 pF of gate
XMR3 FX RAF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=26 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ x26 of MR1 (6.5 x 4): ~260 uA (tt); with XMNF I_FIX ~ 320 uA
XMFS SUM VCO_EN FX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ fixed share into SUM: ~0.2 V drop (slow) still leaves MR3 saturated
XMFD FXD ENB FX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ in standby the fixed share flows on into the dummy diode, as XMFS passes it in use
XMPMD FXD FXD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of MPM: holds FX within ~10 mV of its running voltage
XMRFB RAM ENB RAF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ shorts RRF2 in standby: 16 pF straight on RA made the Vgs/R loop oscillate
XMNFB IB ENB NBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ shorts RNF in standby

* ---- degenerated V->I on VCTRL, folded into SUM ----
* Kvco/f = a (dI_VI/dV) / I_SUM, a the ring's f-against-I exponent (~0.4 slow to 0.65 fast):
* it falls from ~0.3 /V at 0.5 V to ~0.2 at 1.3 V (tt), within 1.8:1 in every band. Every
* device here is 6.5 x its size at the 13:2 masters, so the slope keeps its ratio to I_FIX.
XMVI VID VCTRL VIS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=13 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt: conducts at 0.5 V at every corner
XRVI VIS VIR VSS sky130_fd_pr__res_high_po w=0.35 l=45 m=13                                        $ RVI ~ 3.5 kOhm: 13 of 2 x 23 kOhm, the width RF and RX use, so RVI tracks them
XMVS VIR VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58   $ enable switch under RVI (~15 Ohm, 0.4% of RVI)
XMPV VID VID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ wide lvt diode: VID ~ VDD - 0.6 V keeps MVI saturated at 1.3 V, 1.71 V
XMPV2 VQ VID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1:1 copy
XMNV VQ VQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ fold diode, L = 2 against flicker
XMNV2 SUM VQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ sinks I_VI from SUM
XMNVK VQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ park VQ when disabled
XMPVK VID VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ park VID at VDD when disabled

* ---- master and mirrors ----
* Masters of thirteen units like the starve devices: at 13:2 the mirror gain of 6.5 carried
* the noise of every device ahead of the starve gates into the ring. The NMOS side runs at
* 3 x I_SUM because its line moves the ring twice as hard as SUM (1.2 against -0.66 GHz/V,
* slow) and MNN's flicker still led the bias noise at 1:1.
XMPM SUM SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt master, 13 units: 1:1 into the stages; SUM near 1 V
XMPMK SUM VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ park SUM at VDD
XMPN NBN SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 3 x I_SUM for the NMOS side
XMNN NBN NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=39 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ NMOS master diode, 39 units: its flicker reaches the stages at gain 1/3
XMNNK NBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ park NBN at VSS

* ---- three stages: starve PMOS, inverter, starve NMOS ----
* Inverter L = 0.15 um: at 0.30 um the ring tops out near 1.45 GHz at code 0 (tt) and stops
* being current-limited. Starve devices in small units (1 um / 0.5 um) so P and Q hold little
* charge against the stage node: doubling them sped the ring 20% at slow with no gain in
* Kvco/f; doubling their length raised the supply sensitivity from 15% to 18% (slow).
XMPS1 P1 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 13 units, 1:1 of MPM; small drain so P1 holds little charge
XMPI1 N1 N3 P1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58           $ inverter, L = 0.15
XMNI1 N1 N3 Q1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS1 Q1 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ 1:3 of MNN
XMPS2 P2 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 N2 N1 P2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI2 N2 N1 Q2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS2 Q2 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPS3 P3 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI3 N3 N2 P3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI3 N3 N2 Q3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS3 Q3 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=13 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- band bank, one per stage node: 1, 2, 4, 8 units of ~4.2 fF (tt) ----
* Every bit is built of 1.25 um unit plates: the MIM's edge term made drawn 1x1/1x2/2x2/2x4
* plates weigh 1 : 1.88 : 3.53 : 6.84 (a 10% step from code 0 to 1). BAND3 is the MSB, high
* puts the capacitor in, code 0 is fastest.
XB1 N1 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank
XB2 N2 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank
XB3 N3 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank

* ---- disable holds ----
XMNH N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ N1 low when disabled
XMPH N2 VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ N2 high when disabled

* ---- buffer: N1 -> B1 -> OUT; dummies on N2, N3 ----
XMPB1 B1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ restores the starved edges
XMNB1 B1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 OUT B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives /2 and 4/5 clocks plus ~100 um wire
XMNB2 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD2 D2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ dummy load, N2
XMND2 D2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 D3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ dummy load, N3
XMND3 D3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads ----
CwN1 N1 VSS 4f       $ ~40 um: stage to stage, bank and buffer
CwN2 N2 VSS 4f       $ ~40 um
CwN3 N3 VSS 4f       $ ~40 um (ring closing wire)
CwSUM SUM VSS 15f    $ ~150 um: starve gate line across three stages
CwNBN NBN VSS 15f    $ ~150 um
CwB1 B1 VSS 1f       $ ~10 um
CwD2 D2 VSS 1f       $ ~10 um
CwD3 D3 VSS 1f       $ ~10 um
CwVC VCTRL VSS 5f    $ ~50 um of VCTRL inside the block
CwVID VID VSS 2f     $ ~20 um
CwVQ VQ VSS 2f       $ ~20 um
CwRC RC VSS 2f       $ ~20 um: Vgs/R loop, local
CwRB RB VSS 2f       $ ~20 um
CwRA RA VSS 3f       $ ~30 um, RF's top
CwFX FX VSS 5f       $ ~50 um: MR3 and XMNF to the switch
CwIB IB VSS 3f       $ ~30 um
CwFXD FXD VSS 2f     $ ~20 um: dummy diode, local
CwRAF RAF VSS 10f    $ ~100 um: CRF and MR3's gates span the fixed-share block
CwRAM RAM VSS 2f     $ ~20 um
CwNBF NBF VSS 5f     $ ~50 um
.ends ring

* band bank of one node: MIM to the node, NMOS switch to VSS, W scaled with C
.subckt ring_bank N VSS VDD BAND3 BAND2 BAND1 BAND0
XC0 N K0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=1                                            $ 1 unit, ~3.9 fF at tt (edge term included)
XS0 K0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ Ron ~1.5 kOhm: 6 ps with its unit
XC1 N K1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=2                                            $ 2 units of the same plate: binary at every corner
XS1 K1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC2 N K2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=4                                            $ 4 units
XS2 K2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.7 ps=3.7
XC3 N K3 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 m=8                                            $ 8 units
XS3 K3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
* Tie each bottom plate to the node while its bit is off. Left floating, K dipped below VSS
* every cycle, the off switch conducted there, and K's charge (and the frequency, +0.056% from
* 0.1 to 1 us at tt, code 5) crept for microseconds.
XT0 K0 BAND0 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ conducts while N is above |Vtp|, bit off
XT1 K1 BAND1 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum: it only restores K's charge each cycle
XT2 K2 BAND2 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 K3 BAND3 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CwK N VSS 2f         $ ~20 um bank bus
.ends ring_bank
