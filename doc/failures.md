# Design failures

Each design failure met while building the blocks and the loop: what failed, its cause, its fix.
Figures are schematic simulations at the corner named; the run is named with each.

## ring: the ring ignored its current
Failed: with large starve devices (72 um) the tuning range was 2–6% and f went as I^0.35 (ring
alone, tt). Cause: the starve devices sat in triode and their drain nodes stored charge that fed
the edges, so the stage delay was not set by the starving current. Fix: small starve units
(1 um / 0.5 um) copied 13:2 from the master, so the drain nodes hold little charge.

## ring: inverters at twice the minimum length could not reach the range
Failed: with L = 0.30 um inverters the ring topped out near 1.45 GHz at code 0 (tt) even at high
current, and stopped following its current (f ~ I^0.4). Cause: the inverter's own delay at 0.30 um
is a large share of the period at 1.6 GHz. Fix: L = 0.15 um inverters; the starve devices, which
set the current and most of the flicker upconversion, stay at 0.35 um (PMOS) and 0.30 um (NMOS).
This departs from the architecture's L = 2·Lmin for the stages and is said in ip/ring.sp.

## ring: band bank too large
Failed: a 5.1 fF unit put code 15 at 337 MHz (VCO) at tt, far below the range. Cause: the bank's
ratio to the stage's own capacitance was sized by hand before the stage was simulated. Fix: a
2.4 fF unit.

## ring: the V->I lost its gain at the slow corner's top
Failed: Kvco/f fell to 0.064 /V at 1.3 V at slow (ss, 1.71 V, 125 C). Cause: the V->I device's
drain sat on the lvt master at about 0.85 V and left saturation. Fix: the V->I current is folded
through a wide lvt PMOS diode, so its drain sits near VDD − 0.6 V (0.098 /V after the fix).

## pfd: reset pulse far longer than needed
Failed: four inverters at L = 0.5 um in the reset path gave a 944 ps reset pulse at tt and 1270 ps
at slow (PFD check deck, schematic); a long pulse multiplies the pump's up/down mismatch into static
phase error and ripple. Cause: the delay chain was sized for the minimum (150 ps) with a wide margin
and long devices. Fix: minimum-length inverters: 272–463 ps over the three corners.

## lockwin: threshold not set by its ramp
Failed: the first threshold was about 380 ps against a 600 ps ramp design (tt). Cause: a PMOS switch
between the current mirror and the ramp capacitor let the mirror's drain (about 10 fF) charge to
VDD between cycles and dump that charge into the ramp at each start. Fix: the source stays on and an
NMOS clamp holds the ramp low between cycles.

## lockwin: lagging and leading thresholds unequal
Failed: DIV-lagging and DIV-leading thresholds differed by 45–85 ps. Cause: the XOR's series NMOS
stack was faster when UP arrived second. Fix: two mirrored stacks; now 22–47 ps apart.

## pfd: UP and UPB crossing apart under the real pump load
Failed: UP/UPB crossings 15–29 ps apart with the pump's steering switches as load. Cause: the
pass-gate path to UPB was faster than the two-inverter path to UP. Fix: a 0.6/1.2 um pass gate and a
2.52 um first-inverter PMOS: 7 ps or less at tt and fast, 15 ps or less at slow.

## ring: frequency crept up for microseconds at a fixed control voltage
Failed: in the first whole closed loop at tt (band 5, N = 20) the loop's VCTRL settled 15 mV below
the oscillator bench's value for 1000 MHz and kept drifting, so the phase error was still moving
at the end of a 2 us run; the ring alone at code 5, 0.8 V, rose 0.056% from 100 ns to 1 us and was
still rising (tt). Short oscillator runs (30–60 ns) did not show it. Cause: the band bank's
capacitor bottom plates floated when their switch was off; the off switch conducted slightly
each time a plate dipped below ground, so the plates' charge crept toward an equilibrium over
microseconds. A weak pull-up on the plates did not cure it (0.061%). Fix: one minimum PMOS per
bit from the plate to its own stage node, gated by the band bit, resets an off plate every
cycle: below 0.001% from 100 ns to 1 us at codes 0, 5 and 15 (tt).

## ring: bank bits not binary, so one step was 10%
Failed: band overlap at slow was 7.37% for the pair 0/1 (the specification asks 25% of the step).
Cause: the MIM model adds an edge term to each plate, so plates drawn 1:2:4:8 in area weighed
1 : 1.88 : 3.53 : 6.84; the step from code 0 to 1 was 10% and from 7 to 8 only 1%. Fix: every bit
is built from one 1.25 um unit plate (1, 2, 4, 8 of them), and the V->I resistor went from 31 to
23 kOhm for more span: 27.2% at slow.

## ring: frequency moved 11–15% over the supply's ±5%, and 28% over temperature
Failed: vdd_drift_pct 11.8 / 14.9 / 10.8 (tt / slow / fast), rising with VDD; at fixed code and
0.9 V the ring ran 15% slower at −40 °C and 13% faster at 125 °C (tt process). Cause: the fixed
share of the ring's current came from the beta multiplier, whose current rises steeply with
temperature and does not track the V->I's resistor; the short starve devices' output conductance
adds a rise with VDD. Fix: the fixed share is a voltage-over-res_high_po loop plus 1x IB, with an
80 kOhm res_high_po from VDD that lowers the fixed current as VDD rises: 4.16 / 6.59 / 1.63%
over the supply and +0.4% / −2.8% over temperature at code 0 (tt). The slow corner's 6.59% still
misses the project's 6% row; longer starve devices made it worse (18%).

## ring: the new fixed-share loop sat with a device nearly off
Failed: the first voltage-over-resistor loop found an operating point with one PMOS of its mirror
nearly off. Cause: regular PMOS (threshold about 1 V) left no headroom. Fix: wide lvt PMOS.

## cp and icorr: regular PMOS too weak for the mirrors
Failed: the V/R servo of the pump's reference sat at the rail (tt). Cause: pfet_01v8 gives 2.6 uA
at Vsg = 1.2 V with W/L = 2, too little for the mirrors' headroom. Fix: lvt PMOS in every mirror.

## cp: both steering switches off at a mid-rail crossing
Failed: −3.4 fC a period into VCTRL and +68 ps of static phase error (tt). Cause: when UP and UPB
crossed at mid-rail both steering switches were off for a moment, and the source node was then
refilled from VCTRL. Fix: skewed make-before-break drivers for each switch and narrower switches;
the skewed edge about 3–4 times the fast one (a 300 ps soft edge made the error depend on VCTRL).

## cp: UP source too weak at the window's top at slow
Failed: Iup/Idn fell to 0.70 at 1.3 V at slow. Cause: a 1 um PMOS steering switch left the UP
source without headroom. Fix: W = 3 um.

## cp: unity-gain amplifier offset at the window's low end
Failed: +42 mV of offset at 0.5 V (tt), which moves charge between the dummy and VCTRL at every
switch. Cause: drain-induced barrier lowering of an L = 0.5 um input pair at unequal Vds. Fix:
L = 1 um and 30 uA tails: +14 mV.

## lf: VC_SET charged C1 through R
Failed: the mid-window preset took VCTRL's integrating capacitor through the 20 kOhm resistor
(tau = 600 ns). Cause: the preset drove VCTRL alone. Fix: a second transmission gate onto C1's top
plate: 0.3 V to 0.84 V in 372 ns.

## icorr: fold points fitted to the wrong shape
Failed: the first fold fit assumed a Kvco/f bump centred in the window; the measured Kvco/f falls
across it (0.29 to 0.17 /V at tt), so the corrected product was not flat. Fix: refit to the
oscillator bench's figures, the low fold moved below the window: Icp·Kvco/f within 1.17:1 at
code 7 (tt), against 1.56:1 with a constant pump current.

## outbuf and div2: duty 3-sigma missed at slow
Failed: 52.57% at the 3-sigma edge at slow (sigma 0.71%, 10 samples). Cause: div2's devices and
the buffer's first stages were small, so mismatch moved the duty. Fix: all div2 widths and the
first two buffer stages doubled: 51.29%.

## ctr: first DIV edge early after reset
Failed: after DIV_RSTN rose the first DIV edge came N − 2.8 input cycles later. Cause: reset put
the program counter one state from its end. Fix: reset to the counter's first state: N + 1.2.

## presc bench: false cycles in the count
Failed: the modulus count read one cycle too many at some N. Cause: counting raw input edges
between output edges adds one wherever the output's fixed delay passes a whole input period.
Fix: each output edge is traced back to the input edge that caused it.

## loop bench: the fast corner did not settle
Failed: the first version of the loop bench missed the lock row at fast (26.1 ps peak-to-peak over
the last 20 reference cycles, first CI run) while tt and slow met it. Cause: the bench placed the
first reference edge from the divider's latency after reset seen at tt, but at fast the divider's
first DIV edge came 15.3 ns after release instead of about 21.9 ns, so the loop started 4.8 ns off
and 1.6 us did not settle it. Fix: the bench now runs the PLL with the pump off for 30 ns at the
corner to find that edge and the reference buffer's delay, and starts the loop about 300 ps off: at
tt and slow it did (3.1 and 1.4 ps at the end, final CI run). At fast it did not: the first DIV edge
after reset is not repeatable there (13.3 ns in the pump-off run, 3.5 ns later in the loop run), so
the loop started 3.5 ns off and ended at 19.45 ps, just inside the row. The divider's first edge
after reset at fast is still open (listed with standby and wake): on wake the first DIV edge must
follow N VCO cycles, repeatably.
