* wake logic test deck
Vref REF_IN 0 PULSE(0 1.8 30n 100p 100p 9.9n 20n)
Vdiv DIV 0 PULSE(0 1.8 30.2n 100p 100p 9.9n 20n)
Vph PHERR 0 0
{logic}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 560n 0 20p
wrdata wake_logic.txt v(REF_IN) v(sBAND3) v(sBAND2) v(sBAND1) v(sBAND0) v(sN4) v(sN0) v(sPUMP1) v(sPUMP0) v(sVCO_EN) v(sCP_EN) v(sDIV_RSTN) v(sVC_SET) v(sC1_ISO)
.endc
.end
