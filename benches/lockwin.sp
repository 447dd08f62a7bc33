* lockwin -- lock window bench

VDD VDD 0 {vdd}
VSS VSS 0 0
* the two refbufs, the PFD and the lock window run from their own supply, to print their power
VDDL VDDL 0 {vdd}

* reference: 50 MHz, 200 ps edges, 50 ohm
VR rs 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RR rs REF_IN 50
XRBR VDDL VSS REF_IN REF refbuf
* divider output: same edges, offsets from the schedule above
* REF and DIV each pass a refbuf, so the PFD's inputs have matched drive. DIV minus REF (the
* cell's threshold is 700 ps): 3 cycles at 0, 3 each at +-0.3, +-0.7, +-1.4, +-2 x 700 ps, 2 at
* 0, a lagging sweep 300..1300 ps in 25 ps steps, 2 at 0, a leading sweep -300..-1300 ps.
VD ds 0 PWL(
+ 0.0000n 0 5.0000n 0 5.2000n {vdd} 14.8000n {vdd} 15.0000n 0 25.0000n 0
+ 25.2000n {vdd} 34.8000n {vdd} 35.0000n 0 45.0000n 0 45.2000n {vdd} 54.8000n {vdd}
+ 55.0000n 0 65.2100n 0 65.4100n {vdd} 75.0100n {vdd} 75.2100n 0 85.2100n 0
+ 85.4100n {vdd} 95.0100n {vdd} 95.2100n 0 105.2100n 0 105.4100n {vdd} 115.0100n {vdd}
+ 115.2100n 0 124.7900n 0 124.9900n {vdd} 134.5900n {vdd} 134.7900n 0 144.7900n 0
+ 144.9900n {vdd} 154.5900n {vdd} 154.7900n 0 164.7900n 0 164.9900n {vdd} 174.5900n {vdd}
+ 174.7900n 0 185.4900n 0 185.6900n {vdd} 195.2900n {vdd} 195.4900n 0 205.4900n 0
+ 205.6900n {vdd} 215.2900n {vdd} 215.4900n 0 225.4900n 0 225.6900n {vdd} 235.2900n {vdd}
+ 235.4900n 0 244.5100n 0 244.7100n {vdd} 254.3100n {vdd} 254.5100n 0 264.5100n 0
+ 264.7100n {vdd} 274.3100n {vdd} 274.5100n 0 284.5100n 0 284.7100n {vdd} 294.3100n {vdd}
+ 294.5100n 0 305.9800n 0 306.1800n {vdd} 315.7800n {vdd} 315.9800n 0 325.9800n 0
+ 326.1800n {vdd} 335.7800n {vdd} 335.9800n 0 345.9800n 0 346.1800n {vdd} 355.7800n {vdd}
+ 355.9800n 0 364.0200n 0 364.2200n {vdd} 373.8200n {vdd} 374.0200n 0 384.0200n 0
+ 384.2200n {vdd} 393.8200n {vdd} 394.0200n 0 404.0200n 0 404.2200n {vdd} 413.8200n {vdd}
+ 414.0200n 0 426.4000n 0 426.6000n {vdd} 436.2000n {vdd} 436.4000n 0 446.4000n 0
+ 446.6000n {vdd} 456.2000n {vdd} 456.4000n 0 466.4000n 0 466.6000n {vdd} 476.2000n {vdd}
+ 476.4000n 0 483.6000n 0 483.8000n {vdd} 493.4000n {vdd} 493.6000n 0 503.6000n 0
+ 503.8000n {vdd} 513.4000n {vdd} 513.6000n 0 523.6000n 0 523.8000n {vdd} 533.4000n {vdd}
+ 533.6000n 0 545.0000n 0 545.2000n {vdd} 554.8000n {vdd} 555.0000n 0 565.0000n 0
+ 565.2000n {vdd} 574.8000n {vdd} 575.0000n 0 585.3000n 0 585.5000n {vdd} 595.1000n {vdd}
+ 595.3000n 0 605.3250n 0 605.5250n {vdd} 615.1250n {vdd} 615.3250n 0 625.3500n 0
+ 625.5500n {vdd} 635.1500n {vdd} 635.3500n 0 645.3750n 0 645.5750n {vdd} 655.1750n {vdd}
+ 655.3750n 0 665.4000n 0 665.6000n {vdd} 675.2000n {vdd} 675.4000n 0 685.4250n 0
+ 685.6250n {vdd} 695.2250n {vdd} 695.4250n 0 705.4500n 0 705.6500n {vdd} 715.2500n {vdd}
+ 715.4500n 0 725.4750n 0 725.6750n {vdd} 735.2750n {vdd} 735.4750n 0 745.5000n 0
+ 745.7000n {vdd} 755.3000n {vdd} 755.5000n 0 765.5250n 0 765.7250n {vdd} 775.3250n {vdd}
+ 775.5250n 0 785.5500n 0 785.7500n {vdd} 795.3500n {vdd} 795.5500n 0 805.5750n 0
+ 805.7750n {vdd} 815.3750n {vdd} 815.5750n 0 825.6000n 0 825.8000n {vdd} 835.4000n {vdd}
+ 835.6000n 0 845.6250n 0 845.8250n {vdd} 855.4250n {vdd} 855.6250n 0 865.6500n 0
+ 865.8500n {vdd} 875.4500n {vdd} 875.6500n 0 885.6750n 0 885.8750n {vdd} 895.4750n {vdd}
+ 895.6750n 0 905.7000n 0 905.9000n {vdd} 915.5000n {vdd} 915.7000n 0 925.7250n 0
+ 925.9250n {vdd} 935.5250n {vdd} 935.7250n 0 945.7500n 0 945.9500n {vdd} 955.5500n {vdd}
+ 955.7500n 0 965.7750n 0 965.9750n {vdd} 975.5750n {vdd} 975.7750n 0 985.8000n 0
+ 986.0000n {vdd} 995.6000n {vdd} 995.8000n 0 1005.8250n 0 1006.0250n {vdd} 1015.6250n {vdd}
+ 1015.8250n 0 1025.8500n 0 1026.0500n {vdd} 1035.6500n {vdd} 1035.8500n 0 1045.8750n 0
+ 1046.0750n {vdd} 1055.6750n {vdd} 1055.8750n 0 1065.9000n 0 1066.1000n {vdd} 1075.7000n {vdd}
+ 1075.9000n 0 1085.9250n 0 1086.1250n {vdd} 1095.7250n {vdd} 1095.9250n 0 1105.9500n 0
+ 1106.1500n {vdd} 1115.7500n {vdd} 1115.9500n 0 1125.9750n 0 1126.1750n {vdd} 1135.7750n {vdd}
+ 1135.9750n 0 1146.0000n 0 1146.2000n {vdd} 1155.8000n {vdd} 1156.0000n 0 1166.0250n 0
+ 1166.2250n {vdd} 1175.8250n {vdd} 1176.0250n 0 1186.0500n 0 1186.2500n {vdd} 1195.8500n {vdd}
+ 1196.0500n 0 1206.0750n 0 1206.2750n {vdd} 1215.8750n {vdd} 1216.0750n 0 1226.1000n 0
+ 1226.3000n {vdd} 1235.9000n {vdd} 1236.1000n 0 1246.1250n 0 1246.3250n {vdd} 1255.9250n {vdd}
+ 1256.1250n 0 1266.1500n 0 1266.3500n {vdd} 1275.9500n {vdd} 1276.1500n 0 1286.1750n 0
+ 1286.3750n {vdd} 1295.9750n {vdd} 1296.1750n 0 1306.2000n 0 1306.4000n {vdd} 1316.0000n {vdd}
+ 1316.2000n 0 1326.2250n 0 1326.4250n {vdd} 1336.0250n {vdd} 1336.2250n 0 1346.2500n 0
+ 1346.4500n {vdd} 1356.0500n {vdd} 1356.2500n 0 1366.2750n 0 1366.4750n {vdd} 1376.0750n {vdd}
+ 1376.2750n 0 1386.3000n 0 1386.5000n {vdd} 1396.1000n {vdd} 1396.3000n 0 1405.0000n 0
+ 1405.2000n {vdd} 1414.8000n {vdd} 1415.0000n 0 1425.0000n 0 1425.2000n {vdd} 1434.8000n {vdd}
+ 1435.0000n 0 1444.7000n 0 1444.9000n {vdd} 1454.5000n {vdd} 1454.7000n 0 1464.6750n 0
+ 1464.8750n {vdd} 1474.4750n {vdd} 1474.6750n 0 1484.6500n 0 1484.8500n {vdd} 1494.4500n {vdd}
+ 1494.6500n 0 1504.6250n 0 1504.8250n {vdd} 1514.4250n {vdd} 1514.6250n 0 1524.6000n 0
+ 1524.8000n {vdd} 1534.4000n {vdd} 1534.6000n 0 1544.5750n 0 1544.7750n {vdd} 1554.3750n {vdd}
+ 1554.5750n 0 1564.5500n 0 1564.7500n {vdd} 1574.3500n {vdd} 1574.5500n 0 1584.5250n 0
+ 1584.7250n {vdd} 1594.3250n {vdd} 1594.5250n 0 1604.5000n 0 1604.7000n {vdd} 1614.3000n {vdd}
+ 1614.5000n 0 1624.4750n 0 1624.6750n {vdd} 1634.2750n {vdd} 1634.4750n 0 1644.4500n 0
+ 1644.6500n {vdd} 1654.2500n {vdd} 1654.4500n 0 1664.4250n 0 1664.6250n {vdd} 1674.2250n {vdd}
+ 1674.4250n 0 1684.4000n 0 1684.6000n {vdd} 1694.2000n {vdd} 1694.4000n 0 1704.3750n 0
+ 1704.5750n {vdd} 1714.1750n {vdd} 1714.3750n 0 1724.3500n 0 1724.5500n {vdd} 1734.1500n {vdd}
+ 1734.3500n 0 1744.3250n 0 1744.5250n {vdd} 1754.1250n {vdd} 1754.3250n 0 1764.3000n 0
+ 1764.5000n {vdd} 1774.1000n {vdd} 1774.3000n 0 1784.2750n 0 1784.4750n {vdd} 1794.0750n {vdd}
+ 1794.2750n 0 1804.2500n 0 1804.4500n {vdd} 1814.0500n {vdd} 1814.2500n 0 1824.2250n 0
+ 1824.4250n {vdd} 1834.0250n {vdd} 1834.2250n 0 1844.2000n 0 1844.4000n {vdd} 1854.0000n {vdd}
+ 1854.2000n 0 1864.1750n 0 1864.3750n {vdd} 1873.9750n {vdd} 1874.1750n 0 1884.1500n 0
+ 1884.3500n {vdd} 1893.9500n {vdd} 1894.1500n 0 1904.1250n 0 1904.3250n {vdd} 1913.9250n {vdd}
+ 1914.1250n 0 1924.1000n 0 1924.3000n {vdd} 1933.9000n {vdd} 1934.1000n 0 1944.0750n 0
+ 1944.2750n {vdd} 1953.8750n {vdd} 1954.0750n 0 1964.0500n 0 1964.2500n {vdd} 1973.8500n {vdd}
+ 1974.0500n 0 1984.0250n 0 1984.2250n {vdd} 1993.8250n {vdd} 1994.0250n 0 2004.0000n 0
+ 2004.2000n {vdd} 2013.8000n {vdd} 2014.0000n 0 2023.9750n 0 2024.1750n {vdd} 2033.7750n {vdd}
+ 2033.9750n 0 2043.9500n 0 2044.1500n {vdd} 2053.7500n {vdd} 2053.9500n 0 2063.9250n 0
+ 2064.1250n {vdd} 2073.7250n {vdd} 2073.9250n 0 2083.9000n 0 2084.1000n {vdd} 2093.7000n {vdd}
+ 2093.9000n 0 2103.8750n 0 2104.0750n {vdd} 2113.6750n {vdd} 2113.8750n 0 2123.8500n 0
+ 2124.0500n {vdd} 2133.6500n {vdd} 2133.8500n 0 2143.8250n 0 2144.0250n {vdd} 2153.6250n {vdd}
+ 2153.8250n 0 2163.8000n 0 2164.0000n {vdd} 2173.6000n {vdd} 2173.8000n 0 2183.7750n 0
+ 2183.9750n {vdd} 2193.5750n {vdd} 2193.7750n 0 2203.7500n 0 2203.9500n {vdd} 2213.5500n {vdd}
+ 2213.7500n 0 2223.7250n 0 2223.9250n {vdd} 2233.5250n {vdd} 2233.7250n 0 2243.7000n 0
+ 2243.9000n {vdd} 2253.5000n {vdd} 2253.7000n 0
+ )
RD ds DIV_IN 50
XRBD VDDL VSS DIV_IN DIV refbuf
VRN RSTN 0 PWL(0 0 20n 0 20.2n {vdd})

XPFD VDDL VSS REF DIV RSTN UP UPB DN DNB pfd
XLW VDDL VSS REF UP DN IB_LW PHERR lockwin
* logic input that PHERR drives (synchroniser flop and 30 um of wire in the cell): 3 fF
CPH PHERR 0 3f

* bias block, powered up
VPD PD 0 0
XBIAS VDD VSS PD IB_CP IB_CORR IB_RING IB_LW bias
* the ring's bias branch goes to a diode like the ring's own
XDR IB_RING IB_RING 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the PFD's load: the real pump's steering switches, pump running at the window's centre
VEN EN 0 {vdd}
* VCTRL: the filter's integrating capacitor, held at the window's centre through 10 kOhm
VVC vcs 0 0.9
RVC vcs VCTRL 10k
CVC VCTRL 0 24p
XCP VDD VSS UP UPB DN DNB IPUMP IB_CP EN VCTRL cp
* pump code 1, the typical
VP1 PUMP1 0 0
VP0 PUMP0 0 {vdd}
XIC VDD VSS VCTRL IB_CORR EN PUMP1 PUMP0 IPUMP icorr

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "lockwin: 112 reference cycles"
save v(VDD) v(REF) v(DIV) v(PHERR) v(VDDL) i(VDDL)
tran 5p 2270n 0 100p
wrdata lockwin.txt v(VDD) v(REF) v(DIV) v(PHERR)
* supply power of the two refbufs, the PFD and the lock window (not the bias current)
let pl = -i(VDDL)*v(VDDL)
meas tran pl_avg avg pl from=100n to=2260n
let power_uw = pl_avg*1e6
echo "power_uw = $&power_uw"
.endc
.end
