* cp -- current-steering charge pump

.subckt cp VDD VSS UP UPB DN DNB IPUMP IB EN VCTRL
* Junctions: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).

* ---- invert the enable ----
XEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic
XEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEU IPUMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ EN low: MPD gate to VDD
XMED ndg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ EN low: MND gate to VSS

* ---- mirror IPUMP into UP and DN ----
XMPD IPUMP IPUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.1 as=37.1 pd=256.6 ps=256.6   $ reference diode, same device as MPU (1:1)
XMPU su IPUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.1 as=37.1 pd=256.6 ps=256.6     $ UP source: W/L 64, Vdsat ~0.15 V at 60 uA; L = 2 um for output resistance
XMPR ndg IPUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6      $ half copy into the NMOS diode (saves 20-30 uA)
XMND ndg ndg VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6          $ NMOS diode, Vov ~0.15 V
XMNDN sd ndg VSS VSS sky130_fd_pr__nfet_01v8 w=31 l=2 ad=8.99 as=8.99 pd=62.6 ps=62.6          $ DN sink x2 of MND less 3%: MPR and MNDN sit at higher Vds than their diodes; L = 2 um

* ---- drive the switches ----
* A steering pair whose gates cross at mid-rail has both switches off for a moment when its
* common source (su or sd) sits near the crossing: the source then discharges (sd) or charges
* (su) that node, and the deficit is refilled from VCTRL on the turn-on and from VDUM on the
* turn-off, a net charge of Icp x gap per pulse (tens of ps of static phase error, of opposite
* sign at the two ends of the window). Two measures close the gap:
*  - skewed inverters: fast fall / slow rise (strong NMOS) for the PMOS pair, fast rise / slow
*    fall (strong PMOS) for the NMOS pair, slow edge about 3-4x the fast one (~150 ps), so the
*    gates cross at about 25% of the swing (PMOS pair) and 75% (NMOS pair); a much slower edge
*    steers softly over most of the 300 ps pulse and brings back a VCTRL-dependent error;
*  - narrow switches: the conducting NMOS (W = 1 um) needs Vgs ~1.2 V, so sd stays <= 0.6 V
*    even at VCTRL = 1.3 V; the PMOS (W = 3 um) needs Vsg ~1.0 V, so su stays near 1.0 V at
*    VCTRL = 0.5 V. Narrower PMOS would lift su further but costs the UP source its
*    compliance at 1.3 V (W = 1 um: Iup/Idn fell to 0.70 at slow, 1.3 V).
* The fast edges are the timed ones, sized for equal delay (PMOS 2.4x NMOS).
XDU1P gu UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ weak: slow rise (turn-off of MSUP)
XDU1N gu UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ strong: fast fall (turn-on of MSUP)
XDU2P gub UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDU2N gub UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDD1P gd DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ strong: fast rise (turn-on of MSDN)
XDD1N gd DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak: slow fall (turn-off of MSDN)
XDD2P gdd DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XDD2N gdd DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- steer the currents ----
* Each pair is a differential pair; both pairs have equal gate area.
XMSUP VCTRL gu su VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ UP into VCTRL (gu low while UP is high)
XMSUD vdum gub su VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ UP into dummy
XMSDN VCTRL gd sd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ DN out of VCTRL (gd high while DN is high)
XMSDD vdum gdd sd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ DN out of dummy

* ---- hold VDUM at VCTRL ----
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ IB diode, 10 uA, Vov ~0.2 V
XMNT tns IB VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.6 ps=22.6           $ NMOS-pair tail 27.5 uA, switched; with XMNTK 30 uA, gm ~0.4 mS a half: 10 uA tails left +42 mV at 0.5 V
XMNTK tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 2.5 uA kept in standby
XMNP pbs IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ 7.5 uA into the PMOS bias diode, switched
XMNPK pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 2.5 uA kept in standby
* Run the buffer at a twelfth in standby (13 of 70 uA): VDUM must stay at VCTRL, or the steering
* pair's overlap at each UP or DN edge shares CD's charge into VCTRL (a buffer stopped outright
* moved VCTRL 46 mV on one edge with the pump off) and the off switches leak between them.
XMNTS tn EN tns VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ tail switch: ~4 mV at 27.5 uA, tn >= 0.25 V
XMNPS pb EN pbs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ bias-diode switch
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6             $ PMOS bias diode
XMPT tp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6            $ PMOS-pair tail 30 uA (7.5 in standby)
* Pairs L = 1 um against DIBL: the starved half's inputs sit at very different Vds, and at
* 0.5 um VDUM's offset was +28 mV at 0.5 V (DC, tt); an offset shares charge into VCTRL.
* NMOS half (works from about 0.7 V up): lvt, weak inversion at 5 uA a side
XMN1 na VCTRL tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2 vdum vdum tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPL1 na na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.6 ps=16.6        $ lvt load keeps MN1's drain high at VCTRL = 1.3 V; L = 3 um: VDUM is 0.5 V off this diode
XMPL2 vdum na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
* PMOS half (works up to about 1.0 V at 1.71 V): lvt
XMP1 pc VCTRL tp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMP2 vdum vdum tp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNL1 pc pc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ L = 3 um, as above
XMNL2 vdum pc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD vdum VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ ~1 pF: 60 fC of a long pulse moves VDUM < 60 mV

* ---- estimated wire loads ----
CwIPUMP IPUMP VSS 5f   $ ~50 um: from icorr's output and across three wide PMOS gates
CwNDG ndg VSS 2f       $ ~20 um
CwSU su VSS 1f         $ ~10 um between source and the two switches
CwSD sd VSS 1f         $ ~10 um
CwVC VCTRL VSS 3f      $ ~30 um to the filter's pin
CwVD vdum VSS 2f       $ ~20 um
CwIB IB VSS 2f         $ ~20 um inside the block (the bias line itself is the bias block's)
CwPB pb VSS 1f         $ ~10 um
CwTS tns VSS 0.5f      $ ~5 um
CwPS pbs VSS 0.5f      $ ~5 um
CwNA na VSS 0.5f       $ ~5 um
CwPC pc VSS 0.5f       $ ~5 um
CwEN enb VSS 0.5f      $ ~5 um
CwGU gu VSS 1f         $ ~10 um driver to switch gate
CwGUB gub VSS 1f       $ ~10 um
CwGD gd VSS 1f         $ ~10 um
CwGDD gdd VSS 1f       $ ~10 um
.ends cp
