* lf -- loop filter

.subckt lf VDD VSS VCTRL C1_ISO VC_SET
* Junctions: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).

* ---- invert the controls ----
XIIP isob C1_ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum logic
XIIN isob C1_ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XISP setb VC_SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XISN setb VC_SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- set R: two 10 kOhm units ----
XR1 VCTRL nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.08          $ icorr's R_REP unit: Icp x R ignores the resistor corner
XR2 nr1 nr VSS sky130_fd_pr__res_high_po w=0.35 l=9.08

* ---- isolate C1 ----
* On while C1_ISO is low: 40..660 Ohm over 0.5..1.3 V and the corners (<= 3.3% of R).
XTIN nr isob c1t VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XTIP nr C1_ISO c1t VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ off: ~0.25 nA at 125 C, 1 mV on C1 over 100 us with VCTRL at C1's voltage

* ---- integrate on C1: 16 x 1.51 pF ----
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
* ---- shunt C2 ----
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2       $ the generator's least plate (~15 fF): the ring's V->I gate (0.82-0.84 pF) is the loop's C2

* ---- preset VDD/2 on VC_SET ----
XSH dt setb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ header, ~90 uA when set
XSR1 dt vmid VSS sky130_fd_pr__res_high_po w=0.35 l=9.08          $ 10 k + 10 k: VDD/2 from ~5 kOhm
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
