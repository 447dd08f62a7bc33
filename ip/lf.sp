* lf -- second-order loop filter: R in series with C1, C2 shunt; C1 isolation; mid-window preset.
* Ports: VDD VSS VCTRL C1_ISO VC_SET
*
* R = 20 kOhm: two 10 kOhm res_high_po units (w = 0.35 um, l = 9.08 um; R = 963 + 995 l), the
* same unit as icorr's R_REP, so the pump current's V/R_REP tracks this R (R4).
* C1 = 24 pF: sixteen cap_mim_m3_1 of 27.3 x 27.3 um (1.51 pF each). C2 = 0.35 pF: one MIM of
* 13 x 13 um; the ring's V->I gate (0.4-0.7 pF over the corners) sits on VCTRL beside it, so the
* loop's C2 is about 0.8 pF. MIM drawn area: C1 11,924 um^2, C2 169 um^2, about 12,100 um^2.
* f_z = 1/(2 pi R C1) = 332 kHz, f_p = (C1 + C2)/(2 pi R C1 C2) = 10 MHz around f_c = 2 MHz.
*
* C1 isolation (C1_ISO high): transmission gate between R and C1's top plate; nfet 16/0.15 and
* lvt pfet 16/0.35 give 40..660 ohm over 0.5..1.3 V and the corners (adds <= 3.3% to R), and
* about 0.25 nA off leakage at 125 C (1 mV of droop on 24 pF over 100 us of standby).
* VC_SET high: a 10 k + 10 k res_high_po divider from VDD, switched at both ends, drives
* VCTRL and C1's top plate through two transmission gates to VDD/2 (0.9 V at 1.8 V) with about
* 5 kOhm source resistance (C1 settles in ~0.5 us from a rail). VC_SET low: header, footer
* and gates all off, so the path draws nothing from VCTRL but junction leakage.
* Junctions: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).

.subckt lf VDD VSS VCTRL C1_ISO VC_SET
* ---- control inverters ----
XIIP isob C1_ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic
XIIN isob C1_ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XISP setb VC_SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XISN setb VC_SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- R: two 10 kOhm units ----
XR1 VCTRL nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XR2 nr1 nr VSS sky130_fd_pr__res_high_po w=0.35 l=9.08

* ---- C1 isolation gate: on when C1_ISO is low ----
XTIN nr isob c1t VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XTIP nr C1_ISO c1t VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6

* ---- C1: 16 x 1.51 pF ----
XC1_00 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_01 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_02 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_03 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_04 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_05 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_06 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_07 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_08 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_09 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_10 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_11 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_12 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_13 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_14 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1_15 c1t VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
* ---- C2 ----
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ---- mid-window preset: VDD/2 through a transmission gate while VC_SET is high ----
XSH dt setb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ header, ~90 uA when set
XSR1 dt vmid VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XSR2 vmid db VSS sky130_fd_pr__res_high_po w=0.35 l=9.08
XSF db VC_SET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ footer
XSTN vmid VC_SET VCTRL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP vmid setb VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second gate straight onto C1's top plate: C1 charges through ~5 kOhm, not through R (25 kOhm x
* 24 pF would take 3 us); the gate above keeps VCTRL held when C1 is isolated at the same time
XSCN vmid VC_SET c1t VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCP vmid setb c1t VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- estimated wire loads ----
CwVC VCTRL VSS 10f     $ ~100 um: control line from the pump across to the ring's V-to-I
CwNR nr VSS 2f         $ ~20 um
CwC1 c1t VSS 15f       $ ~150 um: top-plate strap over the C1 array
CwVM vmid VSS 1f       $ ~10 um
CwIS isob VSS 1f       $ ~10 um
CwSB setb VSS 1f       $ ~10 um
.ends lf
