* spur -- reference spur bench

.param vc=0.5

VDD VDD 0 {vdd}
VSS VSS 0 0
VRST RSTN 0 PWL(0 0 4n 0 4.2n {vdd})
VEN CPEN 0 {vdd}
* Stop the ring in the charge and ripple runs: its 1 GHz edges would set their time step
VVCO VCO_EN 0 0
* band code 7 (0111), the middle of the bank
VB3 BAND3 0 0
VB2 BAND2 0 {vdd}
VB1 BAND1 0 {vdd}
VB0 BAND0 0 {vdd}

* reference and divider: 50 ohm, 150 ps edges; DIV starts 40 ps ahead
VR rs 0 PULSE(0 {vdd} 9.925n 150p 150p 9.85n 20n)
RR rs REFIN 50
VD ds 0 PULSE(0 {vdd} {9.925n-40p+0.7p} 150p 150p 8n 20n)
RD ds DIVIN 50
xrb VDD VSS REFIN REF refbuf
xdb VDD VSS DIVIN DIV refbuf
xbias VDD VSS 0 IBCP IBCR IB_RING IBLW bias
xpfd VDD VSS REF DIV RSTN UP UPB DN DNB pfd
* the lock window on UP and DN with its bias held off, as in the pump bench: its decode gates load
* the PFD, and its integrators, which VCTRL never sees, stay idle
xlw VDD VSS REF UP DN IBLW_OFF PHERR lockwin
VLWOFF IBLW_OFF 0 0
XDLW IBLW IBLW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp VDD VSS UP UPB DN DNB IPUMP IBCP CPEN VCTRL cp
* the pump code the logic sets at this corner (model bench: 3 at slow, 1 at tt, 0 at fast),
* told apart by the corner's supply
.param pcode={vdd < 1.75 ? 3 : (vdd > 1.85 ? 0 : 1)}
VP1 PUMP1 0 {vdd * floor(pcode / 2)}
VP0 PUMP0 0 {vdd * (pcode - 2 * floor(pcode / 2))}
xcorr VDD VSS VCTRL IBCR CPEN PUMP1 PUMP0 IPUMP icorr
xlf VDD VSS VCTRL 0 0 lf
xringbias VDD VSS VCTRL IB_RING VCO_EN SUM ringbias
xring     VDD VSS SUM BAND3 BAND2 BAND1 BAND0 VCO_EN VCO ring
xd2 VDD VSS VCO VDD D2O D2OB div2
xps VDD VSS VCO 0 VDD PSO presc45
CwVCO VCO 0 5f
Cd2 D2O 0 5f
Cd2b D2OB 0 5f
Cps PSO 0 5f
CwUP UP 0 2f
CwDN DN 0 2f
CwREF REF 0 4f
CwIP IPUMP 0 3f
CwVC VCTRL 0 10f
VH vh 0 {vc}
RH vh VCTRL 1

.ic v(VCTRL)={vc} v(xlf.c1t)={vc} v(xring.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach v 0.5 0.9 1.3
  alterparam vc = $v
  reset
  save VDD VCO VCTRL i(VH)
  * The pump's net charge is a small difference of two pulses within a nanosecond of each
  * edge: trtol=0.5 shrinks the step to a few ps there and lets it grow to 250 ps between the
  * edges. Options go after the reset, which drops them.
  option trtol=0.5 vntol=1e-8
  echo "spur: VCTRL $v V, run a, DIV 40 ps ahead"
  tran 10p 65n 0 250p
  let vd = v(VDD)[0]
  set vd = $&vd
  * Integrate the charge over the period around the 30 ns REF edge; the post script checks
  * the next period
  let qc = integ(i(VH))
  meas tran qas find qc at=25n
  meas tran qae find qc at=45n
  let qa = qae - qas
  set qa = $&qa
  wrdata spur_a_{$v}.txt i(VH)
  echo "spur: VCTRL $v V, run b, DIV 40 ps behind"
  let tdb = 9.925e-9 + 40e-12 + 0.7e-12
  alter @vd[pulse] = [ 0 $vd $&tdb 150p 150p 8n 20n ]
  tran 10p 65n 0 250p
  let qc = integ(i(VH))
  meas tran qbs find qc at=25n
  meas tran qbe find qc at=45n
  let qb = qbe - qbs
  wrdata spur_b_{$v}.txt i(VH)
  * Find the zero-charge offset; the post script checks it against its own
  let z = -40e-12 + 80e-12 * (-$qa) / (qb - $qa)
  echo "spur: zero-charge offset at $v V (s): $&z"
  echo "spur: VCTRL $v V, run c, VCTRL free at that offset"
  let td = 9.925e-9 + z + 0.7e-12
  alter @vd[pulse] = [ 0 $vd $&td 150p 150p 8n 20n ]
  alter rh = 1e12
  * 120 ns: the ripple is read over the last three periods, after C2 and C1 share through R
  tran 10p 120n 0 250p
  wrdata spur_c_{$v}.txt VCTRL
  echo "spur: VCTRL $v V, runs d and e, pump off, ring at V -+ 20 mV"
  * 25 ns: from its operating point the ring settles with a time constant of up to 6 ns (0.5 V,
  * fast) and still moved 0.12% a period 15 ns in (0.5 V, slow); the last four periods are measured
  option trtol=7
  alter rh = 1
  alter ven dc = 0
  alter vvco dc = $vd
  let vlo = $v - 0.02
  let vhi = $v + 0.02
  set vlo = $&vlo
  set vhi = $&vhi
  alter vh dc = $vlo
  tran 10p 25n 0 20p
  wrdata spur_d_{$v}.txt VCO
  alter vh dc = $vhi
  tran 10p 25n 0 20p
  wrdata spur_e_{$v}.txt VCO
end
.endc
.end
