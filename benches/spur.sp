* spur -- reference spur bench
* Three copies of the chain, one a control voltage (0.5, 0.9, 1.3 V), each with its own 50 ohm,
* 150 ps reference and divider sources so that they do not load one another. Runs a and b hold
* VCTRL with DIV 40 ps ahead and behind, for the offset of zero charge; run c frees VCTRL at that
* offset for the ripple; runs d and e hold VCTRL 20 mV either side with the rings running, for
* the gain. The rings stop in runs a to c (VCO_EN low), so their 1 GHz switching does not set
* the time step of runs that need tens of reference periods; their V->I gate still loads VCTRL.

.param v1=0.5 v2=0.9 v3=1.3

VDD VDD 0 {vdd}
VRST RSTN 0 PWL(0 0 4n 0 4.2n {vdd})
VEN CPEN 0 {vdd}
VVCO VCOEN 0 0
* band code 7 (0111), the middle of the bank
VB3 B3 0 0
VB2 B2 0 {vdd}
VB1 B1 0 {vdd}
VB0 B0 0 {vdd}

* ---- copy 1: V = {v1} ----
VR1 rs1 0 PULSE(0 {vdd} 9.925n 150p 150p 9.85n 20n)
RR1 rs1 REFIN1 50
VD1 ds1 0 PULSE(0 {vdd} {9.925n-40p+0.7p} 150p 150p 8n 20n)
RD1 ds1 DIVIN1 50
xrb1 VDD 0 REFIN1 REF1 refbuf
xdb1 VDD 0 DIVIN1 DIV1 refbuf
xbias1 VDD 0 0 IBCP1 IBCR1 IBRG1 IBLW1 bias
xpfd1 VDD 0 REF1 DIV1 RSTN UP1 UPB1 DN1 DNB1 pfd
xlw1 VDD 0 REF1 UP1 DN1 IBLW1 PHERR1 lockwin
xcp1 VDD 0 UP1 UPB1 DN1 DNB1 IPUMP1 IBCP1 CPEN VC1 cp
xcorr1 VDD 0 VC1 IBCR1 CPEN IPUMP1 icorr
xlf1 VDD 0 VC1 0 0 lf
xring1 VDD 0 VC1 IBRG1 B3 B2 B1 B0 VCOEN RO1 ring
xd21 VDD 0 RO1 VDD D2O1 D2OB1 div2
xps1 VDD 0 RO1 0 VDD PSO1 presc45
CwRO1 RO1 0 5f
Cd21 D2O1 0 5f
Cd2b1 D2OB1 0 5f
Cps1 PSO1 0 5f
CwUP1 UP1 0 2f
CwDN1 DN1 0 2f
CwREF1 REF1 0 4f
CwIP1 IPUMP1 0 3f
CwVC1 VC1 0 10f
VH1 vh1 0 {v1}
RH1 vh1 VC1 1

* ---- copy 2: V = {v2} ----
VR2 rs2 0 PULSE(0 {vdd} 9.925n 150p 150p 9.85n 20n)
RR2 rs2 REFIN2 50
VD2 ds2 0 PULSE(0 {vdd} {9.925n-40p+0.7p} 150p 150p 8n 20n)
RD2 ds2 DIVIN2 50
xrb2 VDD 0 REFIN2 REF2 refbuf
xdb2 VDD 0 DIVIN2 DIV2 refbuf
xbias2 VDD 0 0 IBCP2 IBCR2 IBRG2 IBLW2 bias
xpfd2 VDD 0 REF2 DIV2 RSTN UP2 UPB2 DN2 DNB2 pfd
xlw2 VDD 0 REF2 UP2 DN2 IBLW2 PHERR2 lockwin
xcp2 VDD 0 UP2 UPB2 DN2 DNB2 IPUMP2 IBCP2 CPEN VC2 cp
xcorr2 VDD 0 VC2 IBCR2 CPEN IPUMP2 icorr
xlf2 VDD 0 VC2 0 0 lf
xring2 VDD 0 VC2 IBRG2 B3 B2 B1 B0 VCOEN RO2 ring
xd22 VDD 0 RO2 VDD D2O2 D2OB2 div2
xps2 VDD 0 RO2 0 VDD PSO2 presc45
CwRO2 RO2 0 5f
Cd22 D2O2 0 5f
Cd2b2 D2OB2 0 5f
Cps2 PSO2 0 5f
CwUP2 UP2 0 2f
CwDN2 DN2 0 2f
CwREF2 REF2 0 4f
CwIP2 IPUMP2 0 3f
CwVC2 VC2 0 10f
VH2 vh2 0 {v2}
RH2 vh2 VC2 1

* ---- copy 3: V = {v3} ----
VR3 rs3 0 PULSE(0 {vdd} 9.925n 150p 150p 9.85n 20n)
RR3 rs3 REFIN3 50
VD3 ds3 0 PULSE(0 {vdd} {9.925n-40p+0.7p} 150p 150p 8n 20n)
RD3 ds3 DIVIN3 50
xrb3 VDD 0 REFIN3 REF3 refbuf
xdb3 VDD 0 DIVIN3 DIV3 refbuf
xbias3 VDD 0 0 IBCP3 IBCR3 IBRG3 IBLW3 bias
xpfd3 VDD 0 REF3 DIV3 RSTN UP3 UPB3 DN3 DNB3 pfd
xlw3 VDD 0 REF3 UP3 DN3 IBLW3 PHERR3 lockwin
xcp3 VDD 0 UP3 UPB3 DN3 DNB3 IPUMP3 IBCP3 CPEN VC3 cp
xcorr3 VDD 0 VC3 IBCR3 CPEN IPUMP3 icorr
xlf3 VDD 0 VC3 0 0 lf
xring3 VDD 0 VC3 IBRG3 B3 B2 B1 B0 VCOEN RO3 ring
xd23 VDD 0 RO3 VDD D2O3 D2OB3 div2
xps3 VDD 0 RO3 0 VDD PSO3 presc45
CwRO3 RO3 0 5f
Cd23 D2O3 0 5f
Cd2b3 D2OB3 0 5f
Cps3 PSO3 0 5f
CwUP3 UP3 0 2f
CwDN3 DN3 0 2f
CwREF3 REF3 0 4f
CwIP3 IPUMP3 0 3f
CwVC3 VC3 0 10f
VH3 vh3 0 {v3}
RH3 vh3 VC3 1

.ic v(VC1)={v1} v(xlf1.c1t)={v1} v(VC2)={v2} v(xlf2.c1t)={v2} v(VC3)={v3} v(xlf3.c1t)={v3} v(xring1.n1)=0 v(xring2.n1)=0 v(xring3.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sources and the hold change by alter between runs: a reset would re-expand three chains.
save VDD RO1 RO2 RO3 i(VH1) i(VH2) i(VH3) VC1 VC2 VC3
* The pump's net charge is a small difference of two pulses within a nanosecond of each edge:
* trtol=0.5 shrinks the step to a few ps there and lets it grow to 250 ps between the edges.
option trtol=0.5
echo "spur: run a, DIV 40 ps ahead"
tran 10p 65n 0 250p
let vd = v(VDD)[0]
set vd = $&vd
* Integrate the charge over the period around the 30 ns REF edge; the next period checks
* that it has settled
let qc1 = integ(i(VH1))
let qc2 = integ(i(VH2))
let qc3 = integ(i(VH3))
meas tran qa1s find qc1 at=25n
meas tran qa2s find qc2 at=25n
meas tran qa3s find qc3 at=25n
meas tran qa1e find qc1 at=45n
let qa1 = qa1e - qa1s
meas tran qa2e find qc2 at=45n
let qa2 = qa2e - qa2s
meas tran qa3e find qc3 at=45n
let qa3 = qa3e - qa3s
set qa1 = $&qa1
set qa2 = $&qa2
set qa3 = $&qa3
wrdata spur_a.txt i(VH1) i(VH2) i(VH3)
echo "spur: run b, DIV 40 ps behind"
let tdb = 9.925e-9 + 40e-12 + 0.7e-12
alter @vd1[pulse] = [ 0 $vd $&tdb 150p 150p 8n 20n ]
alter @vd2[pulse] = [ 0 $vd $&tdb 150p 150p 8n 20n ]
alter @vd3[pulse] = [ 0 $vd $&tdb 150p 150p 8n 20n ]
tran 10p 65n 0 250p
let qc1 = integ(i(VH1))
let qc2 = integ(i(VH2))
let qc3 = integ(i(VH3))
meas tran qb1s find qc1 at=25n
meas tran qb2s find qc2 at=25n
meas tran qb3s find qc3 at=25n
meas tran qb1e find qc1 at=45n
let qb1 = qb1e - qb1s
meas tran qb2e find qc2 at=45n
let qb2 = qb2e - qb2s
meas tran qb3e find qc3 at=45n
let qb3 = qb3e - qb3s
wrdata spur_b.txt i(VH1) i(VH2) i(VH3)
* Find the zero-charge offsets; the post script checks them against its own
let z1 = -40e-12 + 80e-12 * (-$qa1) / (qb1 - $qa1)
let z2 = -40e-12 + 80e-12 * (-$qa2) / (qb2 - $qa2)
let z3 = -40e-12 + 80e-12 * (-$qa3) / (qb3 - $qa3)
echo "spur: zero-charge offsets (s): $&z1 $&z2 $&z3"
echo "spur: run c, VCTRL free at those offsets"
let td1 = 9.925e-9 + z1 + 0.7e-12
let td2 = 9.925e-9 + z2 + 0.7e-12
let td3 = 9.925e-9 + z3 + 0.7e-12
alter @vd1[pulse] = [ 0 $vd $&td1 150p 150p 8n 20n ]
alter @vd2[pulse] = [ 0 $vd $&td2 150p 150p 8n 20n ]
alter @vd3[pulse] = [ 0 $vd $&td3 150p 150p 8n 20n ]
alter rh1 = 1e12
alter rh2 = 1e12
alter rh3 = 1e12
tran 10p 80n 0 250p
wrdata spur_c.txt VC1 VC2 VC3
echo "spur: runs d and e, pump off, rings at V -+ 20 mV"
* 15 ns: at slow the rings were still settling 11 ns in; the last four periods are measured
option trtol=7
alter rh1 = 1
alter rh2 = 1
alter rh3 = 1
alter ven dc = 0
alter vvco dc = $vd
alter vh1 dc = 0.48
alter vh2 dc = 0.88
alter vh3 dc = 1.28
tran 10p 15n 0 20p
wrdata spur_d.txt RO1 RO2 RO3
alter vh1 dc = 0.52
alter vh2 dc = 0.92
alter vh3 dc = 1.32
tran 10p 15n 0 20p
wrdata spur_e.txt RO1 RO2 RO3
.endc
.end
