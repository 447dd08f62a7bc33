* vref -- bandgap reference of the ring supply

.subckt vref VDD VSS PD VREF IREG
* invert the power-down
XMPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic inverter
XMNDI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- set the PTAT current: dVBE of 1 : 8 across R0 ----
* A PTAT core with its own VEB branch, not the current-mode (Banba) form: with R1 across both
* diodes the Banba core held a second state at ss -40 C, 1.71 V (VREF 0.36 V, both PNPs off,
* only R1 conducting), which a zero-current start-up does not see.
XMP1 VA VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ 4 uA; W/L = 10 keeps Vsg <= 1.25 V at ss -40 C, 1.71 V
XMP2 VB VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ matched to XMP1
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40                                                 $ the larger PNP: better matched, VEB 0.5-0.8 V
XQ2 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8                                            $ 1 : 8, dVBE = VT ln 8 (54 mV at 27 C)
XR0 VB VE2 VSS sky130_fd_pr__res_high_po w=0.35 l=13                                            $ ~13.5 kOhm: 4 uA at 27 C

* ---- add VEB: the bandgap VO (~1.08 V, loaded by its divider) ----
XMP3 VO VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ 4 uA; drain at VO leaves 0.6 V at 1.71 V
XR2 VO VE3 VSS sky130_fd_pr__res_high_po w=0.35 l=132                                           $ same type as R0, so VO rests on their ratio; 132 gave 2.4 mV of VREF over -40..125 C (130: 3.9, 134: 3.7)
XQ3 VSS VSS VE3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- hold VA = VB: NMOS pair at the PNPs' level, PMOS mirror load ----
XMA1 OD VB TL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ lvt, weak inversion: TL >= 0.15 V at 125 C with VEB near 0.5 V
XMA2 VG VA TL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 OD OD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ 1 uA in W/L 2.5: the core's current density, so OD sits at VG
XMA4 VG OD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAT TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 2 uA tail, wide: saturated at 0.15 V
XMP5 NB VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ the tail's 2 uA from the core
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ ~0.8 pF to VDD: dominant pole, and VG follows VDD

* ---- start ----
XMSUP SUX PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak pull-up, two in series (one l=20 device has no model bin at ss)
XMSUP2 SU PD SUX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSUN SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ copies XMNB's 2 uA: holds SU low once the core runs
XMSU VG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ pulls VG down at zero current
XMSUK SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds SU low in power-down

* ---- park in power-down ----
XMPK VG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ l = 1: at 0.15 um its leakage into VG set 1.1 mV of offset at ff 125 C
XMNK NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- source the regulator's bias ----
XMP4 IREG VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 2 uA PTAT into ringreg's IB

* ---- take 0.65 of VO ----
XRDA VO VH VSS sky130_fd_pr__res_high_po w=0.35 l=350                                           $ 0.35 : 0.65 of ~1 MOhm: 1.1 uA from VO (R2 fitted with it); 2.3 uA pulled VO to 0.96 V
XRDB VH VSS VSS sky130_fd_pr__res_high_po w=0.35 l=650                                           $ VREF ~0.70 V: the regulator's PMOS pair needs the headroom below it at fs 125 C

* ---- filter: ~0.7 kHz, bypassed at power-up ----
* The core and its divider give 300-370 nV/rtHz at VH (tt, slow): a pole near 10 kHz would pass
* about 37 nV/rtHz at 0.1 MHz against the regulator's 12. 2.2 MOhm with 100 pF sits at ~0.7 kHz
* and leaves ~1.7 nV/rtHz of the resistors' own noise at 0.1 MHz. res_high_po, not res_xhigh_po:
* the kit's res_xhigh_po body is noiseless in ngspice, and its expression overflowed (out of range
* for ^) in the bench's first Newton steps.
XRF1 VH RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=500                                            $ four ~0.5 MOhm units
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRF4 RF3 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCF VSS VREF VSS VSS sky130_fd_pr__pfet_01v8 w=5 l=5 m=540 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ ~100 pF in accumulation, well at VSS: no junction on VREF, no VDD coupling
XMBY VH BYP VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ shorts R_F until the timer ends

* ---- time the bypass: a core copy charges CT ----
XMTC TMX VG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ two in series, ~1/400 of a core branch: ~10 nA
XMTC2 TM VG TMX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT VSS TM VSS VSS sky130_fd_pr__pfet_01v8 w=5 l=5 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ ~15 pF in accumulation: the bypass opens after ~0.35 ms (slow); at 5.5 pF it opened at 0.13 ms with VREF still 2% low
XMTK TM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ reset in power-down
XMTP BYP TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ long: little crowbar current while TM ramps
XMTN BYP TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- estimated wire loads ----
CwVG VG VSS 10f      $ ~100 um: gate line over the six core mirrors
CwVA VA VSS 3f       $ ~30 um
CwVB VB VSS 3f       $ ~30 um
CwVO VO VSS 3f       $ ~30 um
CwVH VH VSS 3f       $ ~30 um
CwVREF VREF VSS 20f  $ ~200 um: VREF out to ringreg
CwIREG IREG VSS 10f  $ ~100 um: IREG out to ringreg
CwTM TM VSS 1f       $ ~10 um
CwBYP BYP VSS 1f     $ ~10 um
.ends vref
