* ring -- banded current-starved ring oscillator core

.subckt ring VDD VSS SUM BAND3 BAND2 BAND1 BAND0 VCO_EN OUT
* enable inverter
XMPE ENB VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNE ENB VCO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- master and mirrors ----
* Masters in the starve devices' units: at 13:2 the mirror gain of 6.5 carried the noise of
* every device ahead of the starve gates into the ring. MPN is long against its drain
* conductance, which at 0.35 um raised the ring 2.5% more over the supply's +-5% (slow); its
* 54 units of twice the width carry about I_SUM. The NMOS side ran at 3 x I_SUM through a 1:3
* mirror for MNN's flicker, at half the ring's power: at 1:1 the ring is 7 to 12% faster (slow)
* on a quarter less power.
XMPM SUM SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt master, 39 units: 1:1 into the stages; SUM near 1 V
XMPMK SUM VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ park SUM at VDD
XMPN NBN SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 m=54 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ~I_SUM for the NMOS side
XMNN NBN NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=39 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ NMOS master diode, 1:1 of each MNS
XMNNK NBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ park NBN at VSS

* ---- three stages: starve PMOS, inverter, starve NMOS ----
* Starve devices are three of the first cut's: the bank's drawable unit (2 x 2 um, 9.2 fF at tt)
* is 2.4 times the 1.25 um plate, and the drawn stage node carries about 40 fF of wiring and
* bank plates of its own; at two, 1.8 times the current bought only 15% at slow (1.22 GHz at
* code 0, extracted) as the starve devices left saturation. Inverters of
* three units: at two the ring followed its current less at slow (Kvco/f 2.06 times as high at
* fast as at slow, against 1.87) and moved 10.8% over the supply at fixed current (8.6).
* Inverter L = 0.15 um: at 0.30 um the ring tops out near 1.45 GHz at code 0 (tt) and stops
* being current-limited. Starve devices in small units (1 um / 0.5 um) so P and Q hold little
* charge against the stage node: doubling their width alone sped the ring 20% at slow with no
* gain in Kvco/f; doubling their length raised the supply sensitivity from 15% to 18% (slow).
XMPS1 P1 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 39 units, 1:1 of MPM; small drain so P1 holds little charge
XMPI1 N1 N3 P1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ inverter, L = 0.15, two units
XMNI1 N1 N3 Q1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS1 Q1 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=39 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ 1:1 of MNN
XMPS2 P2 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 N2 N1 P2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI2 N2 N1 Q2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS2 Q2 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=39 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPS3 P3 SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI3 N3 N2 P3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI3 N3 N2 Q3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNS3 Q3 NBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 m=39 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- band bank, one per stage node: 1, 2, 4, 8 plates of 2 x 2.6 um ----
* BAND3 is the MSB; high puts the capacitor in; code 0 is fastest.
XB1 N1 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank
XB2 N2 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank
XB3 N3 VSS VDD BAND3 BAND2 BAND1 BAND0 ring_bank

* ---- disable holds ----
XMNH N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ N1 low when disabled
XMPH N2 VCO_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ N2 high when disabled

* ---- buffer: N1 -> B1 -> OUT; dummies on N2, N3 ----
* The buffer keeps its size: its load (the /2 and 4/5 clocks) did not grow with the ring.
XMPB1 B1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ restores the starved edges
XMNB1 B1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 OUT B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives /2 and 4/5 clocks plus ~100 um wire
XMNB2 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD2 D2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ dummy load, N2
XMND2 D2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 D3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ dummy load, N3
XMND3 D3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* No estimated wire loads: the drawn ring's extraction carries its wiring, and LVS refuses
* ideal capacitors.
.ends ring

* band bank of one node: MIM to the node, NMOS switch to VSS, W scaled with C
.subckt ring_bank N VSS VDD BAND3 BAND2 BAND1 BAND0
XC0 N K0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.6 m=1                                                  $ 1 plate, 11.8 fF at tt: at 2 x 2 um (9.2 fF) fast's lowest band sat above the range with the current slow's top needs
XS0 K0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ Ron ~1.3 kOhm: 15 ps with its plate; its junction loads the node while off
XC1 N K1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.6 m=2                                                  $ 2 plates of the same size: binary at every corner
XS1 K1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2 N K2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.6 m=4                                                  $ 4 plates
XS2 K2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3 N K3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.6 m=8                                                  $ 8 plates
XS3 K3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Tie each bottom plate to the node while its bit is off. Left floating, K dipped below VSS
* every cycle, the off switch conducted there, and K's charge (and the frequency, +0.056% from
* 0.1 to 1 us at tt, code 5) crept for microseconds.
XT0 K0 BAND0 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ conducts while N is above |Vtp|, bit off
XT1 K1 BAND1 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum: it only restores K's charge each cycle
XT2 K2 BAND2 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 K3 BAND3 N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_bank
