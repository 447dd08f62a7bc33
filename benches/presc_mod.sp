* presc modulus -- presc45 and ctr at 1.2 GHz for N = 16..24
.include header.spice
.include cells.spice

.param nn=16
.param b4={floor(nn/16)-2*floor(nn/32)} b3={floor(nn/8)-2*floor(nn/16)}
.param b2={floor(nn/4)-2*floor(nn/8)} b1={floor(nn/2)-2*floor(nn/4)} b0={nn-2*floor(nn/2)}
Vdd  vdd 0 {vdd}

* Drive presc45 and ctr as the ring does; release RSTN at 3 ns
* A pulse source's four corners a cycle each restart the time step: tanh(6 sin) gives the same
* 48 ps 10-90% edges, rising through mid-supply at 30 ps, with no breakpoints, and the run takes
* about half the iterations. The 100 ohm and two inverters give the CMOS edges the prescaler sees.
Bm ms 0 V = {vdd}*0.5*(1 + tanh(6*sin(6.283185307*1.2e9*time - 0.2262)))
Rm ms min 100
XPm1 m1  min vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNm1 m1  min 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPm2 ckm m1  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNm2 ckm m1  0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwm ckm 0 5f
Vrsm rstm 0 PWL(0 0 3n 0 3.1n {vdd})
Vn4 n4 0 {b4*vdd}
Vn3 n3 0 {b3*vdd}
Vn2 n2 0 {b2*vdd}
Vn1 n1 0 {b1*vdd}
Vn0 n0 0 {b0*vdd}
Xpm  vdd 0 ckm mc rstm pout presc45
Xctr vdd 0 pout n4 n3 n2 n1 n0 rstm mc div ctr
Xdm  vdd 0 ckm vdd dmo dmob div2
Cdm  dmo 0 2f
Cdmb dmob 0 2f
* DIV into the PFD as in the loop (REF held low, PFD running)
Xpfd vdd 0 0 div vdd up upb dn dnb pfd
Cup up 0 2f
Cdn dn 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run each modulus to four DIV edges after release
* The first DIV edge comes 8.0 to 11.5 input cycles after release (the counter's reset state,
* near N/2), so the fourth comes by 3N + 12: run to 3N + 14. Cap the step at 30 ps: at 50 ps
* the fast corner took 11 Newton iterations a time point and ran slower.
foreach n 16 17 18 19 20 21 22 23 24
  echo "presc: modulus at N = $n"
  alterparam nn = $n
  reset
  save v(ckm) v(div) v(vdd)
  let ts = 3.1e-9 + (3*$n + 14)/1.2e9
  tran 20p $&ts 0 30p
  wrdata mod_{$n}.txt v(ckm) v(div) v(vdd)
  destroy all
end
.endc
.end
