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

## divider: the first DIV edge after reset moved from run to run
Failed: at fast the first DIV edge after DIV_RSTN rose came 13.3 ns in one run of one deck and
16.8 ns in the next (loop bench, the first loop's final CI run). With the clock stopped in reset and
the prescaler's nodes started at mid-supply, X3 and Y3 stayed at 0.28 V and 1.35 V and A drifted to
1.8 V (fast). Cause: the reset held only B, MCX and Q3, so FF3's first two stages and the core's
clocked stages floated whenever their clock stood still, and RSTN acted on B and FF3 directly, out
of step with CK. Fix: two VCO-clocked flops retime the release inside presc45; every clocked node
is driven in reset, in the state just before an OUT rising edge; ctr retimes its own release onto
the first falling edge of the prescaler output and loads a reset state from N. Spread over six
release phases: 0.85 / 0.84 / 0.82 VCO periods (tt / slow / fast, divstart bench). The divstart
bench also meets its row on the old divider (spread 0.76–0.85): the history effect shows in the
held-state check above, not in that bench.

## divider: the first DIV period was N + 1 at N = 17–19
Failed: modulus_err 1 at N = 17, 18, 19 (presc bench, tt, first counter reset state of the new
divider). Cause: the prescaler takes MC at OUT's rising edge for the period that starts there, not
in that period's second half. Starting SW at 0 with P already at TC for M = 4 left MC high at the TC
edge, and one extra ÷5 followed. Fix: SW starts at S, and MC is held high only while the counter is
in reset at M = 4.

## presc bench: a straddling delay read as a wrong count
Failed: modulus_err read 1 at N = 17, 19, 21, 23 at slow while the DIV periods measured directly
were 17.005 / 17.012 / 17.002 input periods. Cause: the DIV edge fell 0.003 or 0.997 of an input
period after the input edge before it, by turns, and the plain median of those delays put the
trace-back point near half a period. Fix: the delays are unwrapped to within half a period of the
first before the median.

## vco bench: a control staircase read frequencies still settling
Failed: one run a band code with VCTRL stepped through its nine values read frequencies still moving
0.10–0.17% within 4 ns windows (tt). Cause: after a VCTRL step the ring took 6–7 ns to settle within
0.01%, longer after 0.4 V; a run from its operating point settles in about 3 ns. Fix: one short run a
point from its operating point, four whole periods after 3 ns; the post script fails a point whose
four-period frequency moved more than 0.05% from one period earlier.

## vco bench: odd counts of periods
Failed: frequencies moved up to 0.04% with the number of periods averaged. Cause: the ÷2 and ÷4
loads make alternate ring periods differ by about 0.9%, and the bench averaged an odd or even count.
Fix: four whole periods at every point, and the same in the spur bench's gain.

## pump bench: a fixed 20 ps step
Failed: static phase error up to 2.9 ps off a 10 ps step (tt), and pump current 5.9% off at fast,
0.5 V; a 100 ps step moved the error by 9 ps. Cause: the net charge is a small difference of two
pulses within a nanosecond of each edge. Fix: `trtol=0.5` with a 250 ps largest step, within 0.8 ps
(tt) and 1.4 ps (fast) of a 10 ps step; `trtol=1` left two identical periods 2.4 ps apart.

## spur bench: a wrong zero-charge offset and a drift read as ripple
Failed: spur 4 dB high at 0.9 and 1.3 V (tt). Cause: `meas integ` charges were up to 0.7 fC off the
trapezoid sum over the same points, so DIV sat 8–10 ps off zero charge; the net charge decayed from
C2 into C1 (about 15 ns), and the curved drift survived the straight-line fit. Fix: the deck
integrates with `integ()`, the post script checks the deck's offsets and both periods; the drift is
taken as the line through VCTRL at each period's start, and each period's ripple must agree within 5%.

## presc bench: idle sections
Failed: 14 minutes at tt. Cause: three sections in one deck, so a modulus run took 76 s against 26 s
alone. ngspice's `.if` would drop the idle ones, but it breaks the kit's forward parameter
references ("Undefined parameter rrdl"). Fix: a Tcl driver runs three decks; about 6 minutes, same
figures.

## model: a DIV edge reported at the end of its period
Failed: the time-step plant returned a DIV rising edge at 20.000000000000002 ns in a 20 ns reference
period, outside [0, T) (known-answer case: code 0 at exactly 1 GHz, N = 20, the edge on the REF
edge). Cause: the crossing test accepted a crossing equal to the end of a constant-current interval,
and rounding of absolute time put it past the end. Fix: a crossing must fall strictly inside an
interval; an edge that rounds onto the end is carried into the next period.

## model: the first sequence model locked 11% early
Failed: cold lock 10.6 µs at N = 20 on the provisional parameters, against 11.9 µs with the logic's
own timing. Cause: the first controller model counted exact W-period windows and left out the
count's start, arm and handshake drain and the reset and standby synchronisers. Fix: the controller
model follows the logic clock by clock, module by module; the known-answer case's cold lock (515
periods) and lock flag (period 546) are derived by hand in the test.

## logic: lock status one cycle late when the loop left tracking
Failed: in the logic bench's N-change, standby and override cases the locked flag stayed set for one
REF cycle after the sequencer left tracking (RTL, cocotb on Icarus). Cause: lock detection was
enabled from the current state, so it cleared the flag one edge after the sequencer moved. Fix: it
is enabled from the next state, and the flag clears on the edge that leaves tracking.

## logic: a new N started its search one cycle after N changed
Failed: N changed on the write's edge, but the search and the lock clear came one edge later, so
status read locked at the new N for one cycle (logic bench, N written up and down). Cause: the
register block registered its "N changed" strobe. Fix: the strobe is decoded from the write itself,
so N, the search start and the lock clear share one edge.

## noise: half a kick did not move the edge half as far
Failed: the ring's kick bench read 0.61 and 0.38 for a half-charge kick's shift over a full one
(slow, band 2, 1.044 V). Cause: the half kicks came after 36 full kicks had moved the ring's phase by
up to 20 ps, and the kicked run started 14 ps away from the free run that placed them. Fix: each half
kick follows its full one in the next slot, and each kick's phase comes from the kicked run's own
edges less the delays of the kicks before it: 0.495 and 0.515.

## noise: kick fit left 66 fs against 1–4 ps shifts
Failed: fitting the ring's edges to a common period and one delay a kick left 66 fs rms. Cause: the
period was still settling 17–25 cycles after start (the fixed-share loop), and edges that fell inside
a kick were counted as before it. Fix: 40 cycles before the first kick, and edges during a kick left
out: 3–6 fs.

## noise: the filter's .noise read 1.20 of 4kTR at 10 kHz
Failed: the whole filter's .noise at VCTRL was 20% above 4kTR·(C1/(C1+C2))² at 10 kHz (slow). Cause:
the off VC_SET header's channel noise reaches VCTRL through the off gates and rises as 1/f² into the
capacitors; the isolation gate adds its own thermal noise. Fix: compare the resistor's own thermal
noise (ratio 0.9995 at 10 and 100 kHz) and carry the rest as a source of its own (0.1 ps).

## noise: starve-device copies mis-weighed the bias's frequency noise
Failed: copies of the starve transistors at fixed drain voltages predicted a 1.39% frequency step for
2 µA into SUM where a transient gave 1.22% (slow, band 2). Cause: the starve transistors spend most
of the cycle in triode, so a copy does not weigh the PMOS and NMOS sides as the ring does. Fix: force
the two mirror lines 3 mV off their mean in three short transients and run .noise on the gradient's
combination of the lines: the frequency noise directly.

## noise: the PFD clock inverter's noise read at a rail
Failed: the PFD clock inverter's edge read 54 fs; its .noise point sat at 0.25 mV, not at mid-swing.
Cause: swept through the reference buffer, three inverters in a row have a gain near 1000, so a
10 mV sweep could not place the trip point. Fix: drive the PFD's REF input directly, find each trip
point by a coarse then a 0.2 mV sweep, and check every gate sits within 5% of mid-swing before its
noise is used (or fail): 327 fs.

## loop bench: the ring staircase read as unsettled
Failed: periods moved 1.3% within a settled step (tt). Cause: the divide-by-2 and the prescaler load
the ring differently on alternate cycles, so single periods alternate. Fix: periods are compared and
counted in blocks of four cycles.

## loop bench: VCTRL steps not settled
Failed: after a 0.1 V step the period still moved 0.41% with 2 ns allowed (tt) and 0.31% with 4 ns
(fast). Cause: the ring's V→I settles with a time constant of 1 ns at tt and about 1.5 ns at fast.
Fix: 6 ns after each step before the counted cycles.

## loop bench: steps too short at fast
Failed: a step held 8 rising edges where 9 are counted (fast). Cause: step lengths came from the
probe's frequencies, read just after the ring starts, up to 7% fast. Fix: 15% in hand, and the start
step is not held to the settling check.

## loop bench: time step too small on a staircase
Failed: ngspice stopped at the same VCTRL corner of the slow corner's staircase (405.848 ns), with and
without KLU. Cause: the PWL corners were written rounded to 1 ps (6 digits). Fix: corners written at
full precision; the staircase ends 1 ns past the stop time.

## loop bench: .ac record read as one column
Failed: the filter's admittance had no imaginary part. Cause: wrdata writes a complex vector as two
columns under one name, and the shared reader keys columns by name. Fix: the .ac record is read as
one complex value and checked for its two columns.

## loop bench: settling run with a coarse time step
Failed: with a 100 ps largest step, the trajectory after the 1 ns step was up to 41 ps (4%) away from
a 25 ps run (tt). Forcing time points every 20 ps around each REF edge cost as much as a 25 ps step,
because ngspice restarts with a small step at every corner. Fix: a 50 ps largest step, within 18 ps
(1.8%) of the 25 ps run in half its time.

## loop bench: correction sign judged on a crossing offset
Failed: in the first ten-cycle run (tt) the offset went from +90 to −69 ps, because the ring in the
PLL ran about 0.08% off its bench curve; the summed pump charge was 0.07 fC, a sign by luck. Cause:
the charge was summed over all ten cycles. Fix: each cycle more than 30 ps from the static error must
deliver net charge of its own sign, C1 must move that way over the leading cycles, and the run starts
250 ps off.

## ring: integrated jitter 3.8 times the specification's limit
Failed: the noise budget estimated 45.3 ps rms at slow (N = 24) against 12 ps (model on measured
sensitivities and device noise). Cause: the ring's bias noise is common to the three stages and
reached every starve transistor through a 13:2 copy; the fixed share's MR1 (copied ×4, then ×6.5;
34% at 1 MHz), the NMOS master pair MNN (16%, flicker) and the beta multiplier (7%) led; the stages
gave 8.0 ps. Fix, first attempt: 1:1 masters with everything ahead ×6.5, and a 100 kHz RC (190 kΩ,
about 9 pF) on MR3's and XMNF's gates: 16.2 ps; the NMOS master pair still held 26% of the bias
jitter power (NBN moves the ring twice as hard as SUM), and the filter resistor's own noise and
the reference loop's noise from 0.1 to 1 MHz passed the 100 kHz corner. Second: NMOS side at three
times the sum, 560 kΩ with 15 pF (about 18 kHz) and 1 MΩ with 3.8 pF, fold pair at L = 2: 10.5 ps
at the ring's own lock point (noise driver), 9.6 ps in the model bench after the loop's centring.

## ring: a longer fixed-share mirror moved the reference
Failed: MR1 and MR3 at 16/2 moved Vgs1 from 0.621 to 0.571 V, I(MR1) −23%, the fixed share −12%
(slow). Cause: the Vgs/R reference rests on MR1's threshold at L = 1. Fix: kept 8/1.

## ring: supply drift at slow, second attempt
Failed: with the new fixed share the supply_drift row reads 6.018% at slow (was 6.59%); a shorter RX
(79 µm) cut the fixed share by 9% and raised Kvco/f at tt to 0.196–0.332 /V. Cause: I(MR1) =
Vgs1/RF − (VDD − Vgs1)/RX, so a stronger RX lowers the fixed share and raises Kvco/f everywhere.
Fix: none found in the fixed share; RX back to 82 µm. Still open; the ring is re-sized with its
layout next.

## ring: MR3 at 28 units
Failed: slow overlap fell to 24.39% (row 25%) and slow drift rose to 6.27%. Cause: slow's band
span shrinks with Kvco/f. Fix: back to 26 units.

## ring: wake kick from the filtered fixed share
Failed: with only a drain switch on the fixed share, MR3 and XMNF sat in triode in standby; at
VCO_EN they gave charge back to their filtered gates: +8 mV on RAF (12% of MR3's current at slow),
bled off over about 10 µs; a 0.3 µs bypass after VCO_EN made it worse (the ring ran 4.7% slow).
Fix: the share is steered into a dummy of MPM in standby; the ring is within 0.03% 100 ns after
wake at every corner.

## ring: standby oscillation of the Vgs/R loop
Failed: shorting the whole filter resistor in standby put 16 pF on RA, the Vgs/R loop's node, and the
loop swung between 0.52 and 0.76 V with a period of about 0.6 µs, so a wake could catch the filter
anywhere in that swing (30% off frequency). A wake bench started from the DC operating point
missed it. Fix: the resistor is split so 30 kΩ stays in series with the bypass; the loop is stable
and the filter within 0.3 mV 3 µs after power-up (slow).

## ring: fixed share stopped in standby, gates left to bleed alone
Failed: with the drain switch stopping the share in standby and the bypasses held on for about 2 µs
after wake (the dummy diode gone), MR3 and XMNF handed +21.3 mV to RAF and +12.8 mV to NBF at wake
(tt; RAF +21.8 mV at slow, +19.8 mV at fast, 20 ns after wake); I_SUM ran 16–21% high and fell with
about 0.35 µs as RAF bled through RRF (ringbias with the ring's master side as load, schematic, the
sign-off's models). Cause: the channel's change from triode to saturation and FX's rise through the
overlap, onto RAF's 21 pF. Fix: compensators on RAF and NBF (MOS capacitors whose channel forms as
YC falls with FX).

## ring: wake compensator's length
Failed: at L = 0.22 µm (44 units of 8 µm) the compensator left +1.02 mV on RAF at slow and −0.84 mV
at fast, 20 ns after wake (I_SUM +0.78% and −0.61%); at L = 1 µm (22 units) −0.31 and +0.39 mV. The
0.22 µm was first tuned on the kit's corner libraries, where it tracked within 0.25 mV: the
sign-off's models lean the other way. Cause: the compensator's overlap swings with VDD where MR3's
swings with FX, and the share of channel and overlap in each differs with L. Fix: 30 units of 8/0.6
µm, tuned on the sign-off's models: −0.18 / +0.15 / +0.02 mV at tt / slow / fast.

## ring: bypasses opened by the wake delay's ramp
Failed: driving XMRFB and XMNFB from the delay's ramp (DLY) itself opened them gradually from about
0.5 µs after wake at slow, before RAF had bled: −0.3 mV stayed on RAF (I_SUM −0.21%, decaying with
the filter's 9 µs; the kit's corner libraries). Cause: the switches turn off as DLY passes VDD less
about 1.2 V, not at the inverter's threshold. Fix: two inverters on DLY; the bypasses open
2.14–2.37 µs after wake.

## ring: bypass charge left on the filters as they close
Failed: as XMNFB opened it left −0.14 mV on NBF (I_SUM −0.06% at tt, decaying over about 5 µs).
Cause: its channel charge, split onto NBF's 4.6 pF. Fix: dummies of 0.75 µm on NBF and RAF driven
by EN2 (+0.01 mV left; 0.5 µm left −0.04 mV, 1.0 µm +0.06 mV).

## ring: a shorter resistor for the kick's bleed
Failed: bypassing part of RRF during the wake phase to bleed the kick faster made the Vgs/R loop
oscillate in standby at 5 kΩ (173 mV peak to peak on RA at slow); 7.5 kΩ rang (0.13 mV) and 10 kΩ
overshot; 15 kΩ bled 1.5 times as fast as 30 kΩ (the kit's corner libraries). Cause: RA's loop
against the filter's capacitance, as in the standby oscillation above. Fix: none taken: the whole
30 kΩ stays in series (a 0.33 µs decay at tt).

## standby current above its target
Failed: with the fixed share stopped the whole IP draws 0.213 mA in standby at tt against the 0.2
mA target (0.219 at slow, 0.231 at fast; standby bench, the top at its standby pins, ring
extracted). Cause: what stays on at tt: the bias generator 62 µA, the pump 69 µA (its VDUM buffer's
two tails of about 30 µA), the ring's Vgs/R loop 31 µA (it holds RA for the bypasses), the lock
window 29 µA, the corrector 22 µA. Fix: the pump's VDUM buffer runs at a twelfth of its current
while CP_EN is low (below); the Vgs/R loop was left on: stopping it needs RAF held on CRF alone and
a second delay for the loop's restart.

## pump: the VDUM buffer stopped in standby moved VCTRL
Failed: with switches that stopped the VDUM buffer whenever CP_EN was low (0.145 / 0.149 / 0.162 mA
in standby, tt / slow / fast), the start calibration of the loop and wake benches (the PLL with the
pump off, the PFD running) saw VCTRL jump 46 mV at the first DIV edge (tt), so the wake run started
1.6% off its lock; the pump's off leakage into VCTRL over 100 µs of standby rose from 40 mV to 296 mV
at slow. Cause: VDUM, left floating on CD, drifted 0.1-0.2 V from VCTRL within 80 ns, and at each
UP or DN edge the steering pair's overlap shared CD's charge into VCTRL; between edges the off
switches leak from VCTRL towards VDUM. Fix: a keeper device beside each switched tail keeps the
buffer at a twelfth (13 of 70 µA) in standby, so VDUM stays at VCTRL: the calibration deck's DIV
edge within 0.03 ps and VCTRL within 0.03 mV of the unswitched pump's; 0.155 / 0.161 / 0.172 mA.

## ring: N3 floats in standby
Failed: in the standby bench the ring (extracted) drew 27.5 µA in standby at tt and 35.0 µA at fast
after its stop, 0.9 µA at slow, and 0.1 µA at tt after a stop at another phase. Cause: the holds
fix N1 low and N2 high, but N3 is left where the stop put it, and at mid-rail the dummy inverter on
N3 conducts. Fix: open (a hold on N3 changes the drawn ring).

## logic: bias settle shorter than the ring's filtered share
Failed: after power-up the ring's filtered fixed share takes about 3 µs to settle at slow, while the
logic waited 16 REF cycles (320 ns) before the band search, which would then count a ring running
with MR3 nearly off. Cause: the bias settle was sized before the ring's bias was filtered. Fix:
BIAS_SETTLE = 160 (3.2 µs); cold lock rises by about 2.9 µs (the stretch row, 15 µs, is missed by
0.3 µs at slow).

## loop: bandwidth under its row at slow
Failed: 1.2988 MHz at slow, code 0 at 0.5 V (model bench), against 1.3; 2.27–2.67 MHz at fast.
Cause: Icp·R set before the oscillator's gain was measured at the corners (design review R14).
Fix: the corrector's output mirror 13 → 13.8 µm: 1.37–2.81 MHz over corners, bands and window ends.
The spread, 2.05:1, is above the 2.0:1 at which the pump current should follow the oscillator's
corner; that is not built yet.

## loop bench: the settling run refused a coarser tuning grid
Failed: with the loop bench's ring measured on a 0.2 V grid (five points, to save time) the
settling run stopped: its ring stand-in is a fixed eleven-point table, nine measured points and two
ends (CI run of commit 866abfd, every corner). Cause: the grid was cut without the stand-in
following it. Fix: the loop bench measures the ring on the model bench's 0.1 V grid again.

## pump bench: settling tolerance under the method's own memory
Failed: tt mismatch sample 4, 0.5 V: periods 1 and 4 at one offset differed by 0.064 fC (1.46 ps)
against a 1 ps tolerance, so the run gave no figure (CI run of commit 866abfd). Cause: the two
periods differ by the dummy node's memory of the offsets between them, not only by settling, and
the tolerance had been set from one sample a corner. Fix: 3 ps, 2% of the static phase error row.

## ring layout: the master and starve array sat half a unit low
Failed: the first drawn ring failed DRC with gate poly on the n-tap ring. Cause: sizes written as
integers (w = 1) made Tcl's `expr` divide w/2 to 0. Fix: sizes written as decimals, every half as
`/ 2.0`.

## ring layout: a second PMOS array out of its taps' reach
Failed: Magic's LU.3 rule (p-diffusion within 15 um of an n-tap) flagged MPN's 2/0.7 um array
beside the 1 um array. Cause: only the well's outer ring tapped it. Fix: a tap column between the
arrays; MPN later moved to a well of its own, with its own ring, under the NMOS row.

## ring layout: the MPN well's VDD strap shorted a stage node
Failed: LVS found N3 and VDD joined, and later VDD and SUM. Cause: the strap's landing sat first
under bank 3's metal4 top-plate bar, then on SUM's track. Fix: it lands left of the banks and above
the top track, and the script stops if it cannot.

## ring: the drawn ring ran at 0.6 of its schematic
Failed: extracted, at tt, code 0, 1.3 V the ring ran 1069.6 MHz against 1742.5 on its schematic
(0.61), and fout_max at slow read 432 MHz against the specification's 600. Cause: each stage node
carried about 35 fF of wiring of its own against a 5 fF estimate, crossing a 12 um channel shared
with every static net; at code 0 the off bits also hang their K nodes' ground capacitance (mostly
the bottom plates) on the node through the MIM. On the extracted netlist, removing the node's
wiring gave +52%, removing the K nodes' parasitics +17%. Fix: only the stage nodes cross between
the rows (static nets in bands outside, static gates on the far pads), on a 1.3 um pitch, with the
ties' sources on the track beside them (+8.4%); then the starve units and masters at 1.5 times,
the ring's current at 1.8 times (ringbias) and 2 x 2.6 um plates: fout_max 672.9 MHz at slow,
extracted (ring configuration, ring bench). A stage node still carries about 29 fF of its own
wiring; a layout with one compact column a stage is the next lever.

## ring bench: a skipped point lost a code
Failed: the first cut had no code-0 point at 1.3 V. Cause: skipping the 0.5 V points already run
with a compound `if … & …` and `continue` did not act as meant in ngspice. Fix: a list of control
voltages for each code.

## presc bench: the modulus clock's corners
Failed: the nine modulus runs took about 6 of the bench's 6.5–7.3 minutes a corner. Cause: the
pulse clock's four corners a cycle each restarted the time step, and the 20 ps largest step held
about 50 points a nanosecond (19,849 Newton iterations at N = 20, tt). Fix: a tanh(6 sin) source
with the same 48 ps edges through the same 100 Ω and inverters, a 30 ps largest step, each run
ending 3N + 14 input cycles after release (the fourth DIV edge comes by 3N + 11.5 at every corner):
3.0–4.7 minutes a corner, headroom and every modulus identical.

## spur bench: three chains side by side
Failed: 3.8 / 6.0 / 5.8 minutes (tt / slow / fast). Cause: the three chains, one a control
voltage, shared one deck; their DIV edges and pump pulses fall at different times, so each chain
took the time steps of all three. Fix: one chain, run at each control voltage in turn from a
reset: 1.5–1.9 minutes; spur within 0.47 dB, zero-charge offsets within 0.7 ps.

## spur bench: a value lost between runs
Failed: the one-chain deck stopped with "&vhi: no such variable". Cause: a `let` vector belongs to
the plot of the run that made it, and each `tran` starts a new plot. Fix: values a later run needs
are copied into `set` variables first.

## decks: options set before a reset are dropped
Failed: `option trtol=0.5` ahead of `reset` left the default in force (965 against 1749 iterations
over 30 ns of the pump deck). Cause: `reset` rebuilds the circuit with default options. Fix: the
spur deck sets its options after each reset.

## spur bench: the re-sized ring still settling in its gain runs
Failed: on the re-sized ring every corner's spur run stopped: at 0.5 V the ring still moved 0.12%
a period 15 ns after its operating point, against the 0.05% check. Cause: from its operating
point the re-sized ring settles with a time constant of about 5–6 ns at 0.5 V. Fix: the gain runs
last 25 ns.

## pump bench: shorter runs that took as long
Failed: removing one of the seven periods cut iterations by 15% but not run time (43–58 s a sample
either way); a 1 ns largest step read −8.6 fC for −3.7 fC in one period; tanh edges, one staircase
run and KLU ran as long or longer; trtol = 1 moved the static phase error 0.7 ps and trtol = 7 by
19 ps. Cause: the time goes into the first periods, where the lock window's flip-flop inner nodes
still drift 50 mV, then 11 mV a period. Fix: none yet; the bench stays at 0.73–0.79 minutes a
sample.

## ring: wider bands on the drawable bank moved the ring 8.7% over the supply
Failed: 8.7% fixed-code drift for the supply's ±5% at slow (schematic with wire loads). Cause: the
fixed share, the only part of the current that falls as VDD rises, became a smaller share; MPN
(L 0.35) and the fold PMOS added drain conductance. Fix: MPN at L 0.7 um (6.2%), the fold PMOS at
L 1 um (5.4%). On the extracted ring the drift reads 8.45% at slow.

## ring: more current alone did not lift the top at slow
Failed: 1.8 times the current gave code 0 1063 → 1223 MHz (extracted, slow) and Kvco/f 0.16 /V.
Cause: the 26-unit starve devices left saturation. Fix: 39 units.

## ring: wider inverters slowed the drawn ring
Failed: inverters of four units read 936–1108 against 974–1131 MHz (schematic plus 55 fF a node).
Cause: the drawn node is limited by its capacitance, and the inverter gates are most of it. Fix:
three units kept.

## ring: fast's lowest band above the range with slow's current
Failed: about 790 MHz (VCO) at code 15, 0.5 V, against 760 needed. Cause: 2 x 2 um plates. Fix:
2 x 2.6 um plates (11.8 fF at tt), one plate size for every bit: 598 MHz extracted.

## ringbias: no RX centres the supply drift at both slow and fast
Failed: RX = 84 kOhm gave +11.6% at slow, 72 kOhm −7.1% at fast. Cause: the fixed share's fall acts
through the ring's f-against-I exponent (about 0.42 at slow, 0.8 at fast), while the ring's own
rise at fixed current is about 12% at slow and 6% at fast. Fix: 74 kOhm; the drift row stays open.

## ringbias: a floor on MR1's current at high supply
Failed: at ss, 1.89 V, 125 °C RX's current meets RF's (15.5 µA each), MR1 falls to MK0's 2.1 µA
and I_SUM at 0.9 V from 1.251 to 0.861 mA; the ring's Kvco/f at code 0, 0.9 V reads 0.610 /V against
0.241 at 1.71 V (oscillator bench, extracted ring). Tried: a floor on I(MR1) of about 0.38 × IB: half
of MR1 (gate RA) against IB/6 from a PMOS mirror sets a node FQ whose NMOS draws up to IB/2 more from
RC, which MPD copies into MR1; about 1.3 pF on FQ (without it MR1 swung 3.2–6 µA, at 0.2 pF it rang at
wake). At the three sign-off corners over their ±5% MR1 stays at least 10% above the floor (4.79
against 4.33 µA at slow, 1.7955 V) and the benches read as before: supply drift 2.722 / 5.781 /
3.436% (tt / slow / fast), range and overlap unchanged, slow at −40 °C within 4.01% of slow. At ss,
1.89 V, 125 °C I_SUM at 0.9 V held 1.068 mA and Kvco/f at code 0, 0.9 V 0.398 /V (0.610 before); the
ring at a fixed code moved −8.3 to +13.3% from 1.71 to 1.89 V (−31.6 to +7.5% before). The model
bench there read bandwidth 2.05–5.41 MHz (27 of 32 outside 1.3–3.0) and phase margin 33.9–61.4°
(16 under 50°), against 3.15–7.84 MHz and 15.6–52.7° before. At fast, 125 °C (1.89 V) the floor holds
MR1 at 6.4 µA where the loop had fallen to 3.3 µA, and the ring ran up to 14.5% away from fast at a
fixed code (code 5, 0.5 V), against 9.9% before; at fast, 1.71 V, 125 °C the floor meets MR1 at
1.7955 V and the supply drift reads 7.45%. Cause: a flat floor cannot hold Kvco/f, because at 1.89 V
the ring's f-against-I exponent is larger (about 0.43 against 0.33 at 1.71 V, code 0, 0.9 V) and
Kvco/f falls about as I_SUM⁻² there: I_SUM would have to end about 10% above its 1.71 V value, while
slow's own supply drift needs I_SUM to fall 19.5% up to 1.7955 V. The fast corner's balance over
temperature was set on the loop already fallen at 125 °C. A floor on MPC's current that feeds MR1
beyond MPD (RA then rises with VDD, so I_SUM rises past the floor) gave 1.275 mA at ss, 1.89 V with no
margin at 1.7955 V, and 2.20 mA at ff, 1.89 V, 125 °C (1.285 before); not run on the benches.
Fix: none kept; the fixed share is unchanged. Runs: build/fsb_base_vco_slow189 (before),
build/fsb_vco_slow189, build/fsb_vco_slow, build/fsb_vco_tt, build/fsb_vco_fast,
build/fsb_vco_slowcold, build/fsb_vco_fast125, build/fsb_vco_fast171h, build/fsb_model_slow189
(schematic blocks, the ring extracted).

## model and loop benches: the ring staircase did not settle on the re-sized V->I
Failed: "code 0 at 0.6 V: the period moved 1.09% within the step" at every corner. Cause: MVI's 79
units put 0.41–0.73 pF on VCTRL behind the bench's 5 kOhm source, and the fold's 79-unit L = 2
mirror adds a tail of about 5 ns. Fix, in part: a 500 Ohm source (0.36% left at tt); the tail
remains. A step of VCTRL from 0.5 to 0.6 V (tt, extracted ring, code 0, 500 Ohm source) settles
to 0.1% of the period in about 13 ns: VQ and VID follow with time constants of about 1.3 and 2.5
ns, because the fold's diodes are large for their current (MPV/MPV2 79 x 8/1 um, about 11 pF on
VID; MNV/MNV2 79 x 2/2 um, about 5 pF on VQ; 70-500 uA over the window). The V->I's gate is also
counted in the loop's C2 now (0.46 pF beside the filter's 0.8), which the model had not seen.
Next: the V->I and its fold at a fraction of their area, with a copy ratio where the current must
grow. A first look, in the same step deck with the fold's four devices at 26 units instead of 79
(nothing else changed): settled to 0.03% 7.7 ns after the step, the step's frequency change 4.75%
against 4.96%, the period at 0.5 V 0.45% longer; the oscillator bench was not run on it.

## loop: one pump current does not hold the bandwidth over the drawn ring's corners
Failed: model bench on the drawn ring, MNO refitted to 7.6 um: bandwidth 1.57–2.37 MHz at tt,
0.94–1.63 at slow (17 values under 1.3), 2.34–3.20 at fast (12 over 3.0); phase margin under 50° in
8 values at fast. Cause: Kvco/f follows the corner (window averages 0.23–0.30 /V at slow,
0.35–0.44 at tt, 0.51–0.61 at fast): the ring's f-against-I exponent is about 0.6 at slow and 0.8
at fast, and no fixed Icp·R centres a 3.4:1 spread in the 2.3:1 row. Fix: a pump-current code from
the logic (the band found for N against the band's typical N), four binary-weighted output legs in
the corrector.

## logic: the pump-code table as an array parameter
Failed: Icarus 13 would not build `pumpsel`. Cause: it supports neither unpacked array parameters
("sorry: unpacked array parameters are not supported yet") nor packed multi-dimensional ones.
Fix: one flat 432-bit localparam of 27-bit rows {T0, T1, T2}, band 15 first so that band b sits at
T[27*b +: 27], split into three 9-bit signals by one assign.

## spur bench: the ripple read while C2 and C1 still shared
Failed: CI run of commit 66186fd, fast, 0.5 V: "not settled: ripple 2.56 uV over the window, 2.45,
2.59, 2.64 uV period by period" (5% allowed). Cause: with the filter's own C2 at 0.35 pF and pump
code 0 the ripple is a few uV, and the three periods from 20 ns still held the start of the charge
sharing between C2 and C1 after VCTRL is released at 0. Fix: the free run lasts 120 ns and the
ripple is read from 60 ns: 0.63% period to period at fast (spur -59.2 dBc).

## faults: the filter fault no longer applied
Failed: the same CI run, "1 out of 1 hunk FAILED" on `ip/lf.sp`, so the fault run had no design to
judge. Cause: the block's comments moved (its header went to the block guide) and the patch's
context with them. Fix: the patch rebuilt on the present file; a test now dry-runs every planted
fault against the tree.

## drift run: the model bench at slow made cold did not settle its ring staircase
Failed: `make drift` on the drawn ring, slow at -40 C: "ring: code 3 at 0.5 V: the period moved
0.23% within the step" (0.2% allowed); again with commit 9dc28bc's circuits, at code 1 (0.216%).
Cause: only the steps that bring VCTRL down from 0.6 to 0.5 V fail (0.22-0.23% at codes 1, 3 and
5); a band change at 0.5 V settles within 0.006%, and the steps up from 0.5 to 0.6 V reach 0.06-0.14%.
After the step down the period starts 2-3.5% short and its excess halves about every 2.5 ns (a
time constant of about 3.5 ns): at ss, -40 C and 0.5 V the V->I is nearly off, so its fold's nodes
charge on little current, and the step's 6 ns of settling is sized for the three sign-off corners.
The same staircases with 12 ns a step (a diagnostic run from the failed run's header and cells)
move at most 0.077% within a step. Fix: none yet; the slow corner's cold drift pairs are not run
(drift_after_search), and the bench's settling time was not lengthened for it.

## band search: the nearer of two left room for the drift on one side only
Failed: `make drift` on the drawn ring (commit 9dc28bc's circuits): calibrated at slow 1.89 V and
locked at 1.71 V, N = 19 and N = 23 locked at 1.341 and 1.360 V. Cause: the window holds more of a
band below VC_SET than above it (VC_SET follows VDD/2, and Kvco/f falls across the window): 0.3-0.7
counts more at 1.71 V, 2.9-3.6 at 1.8 V, 5.4-11.0 at 1.89 V. At 1.89 V both pairs' counts differed
by one (68 and 61 at N = 23), and the nearer by count, the slower code, had the least room above.
Fix: the last step keeps the slower code only when nearer by more than SLOWER_BY = 1 count (the
least of those asymmetries, rounded up); 0 of the 54 cases run are out. A lean of 2 or more moves
slow, N = 18 to 0.592 V, so no single lean balances every supply: the logic can't tell the supply.

## model: the oscillator gain at the window's ends read from the end segment
Failed: the model took Kvco at a point as the slope of the table segment holding it, so at 1.3 V
the 1.2–1.3 V segment's: slow band 0 read 170 MHz/V where the ring's f at 1.3 V ± 10 mV gives
154 MHz/V, and the band's bandwidth read 1.50 MHz where 1.37 MHz (the model bench on the drawn
ring, `signoff sim signoff/pll.toml model`). Cause: ln f was interpolated piecewise linearly, and
ln f is concave in VCTRL (Kvco/f falls about 2:1 over the window). Fix: one cubic Hermite interpolant of ln f through the nine points, its slope at
each point that of the parabola through the point and its neighbours (one-sided at the ends); f
and Kvco come from it in the open-loop gain, the bandwidth, the time-step loop and the noise bench.
The model bench prints the ring's measured Kvco beside the model's at both ends of three bands:
at 1.3 V they agree within −3.0 to +1.0%; at 0.5 V the model reads 2–12% high, since ln f bends
inside the first 0.1 V, between the table's points.

## noise bench: the filter's noise check compared unlike circuits
Failed: the check set the .noise of the filter alone (C2 0.36 pF) against 4kTR shaped by C2 with
the ring's load (0.83 pF), and the resistor's noise alone against 4kT of a fitted R that holds the
isolation gate: two errors of about 3% that cancelled to 1.009; the model then counted the gate's
noise twice (in 4kTR and in the filter's other part). Fix: one deck at the lock voltage fits R, C1
and the filter's own C2 and gives the series branch's .noise (resistor and gate), held within 2%
of 4kTR (0.994 at slow, the model bench); the gate's noise leaves the other part, so the model
counts it once.

## ring table: read at another time step and with other loads than the loop's
Failed: the staircases that give f(code, VCTRL) ran at an 8–25 ps step with the divide-by-2 and a
bare prescaler as loads, where the loop deck runs at 20 ps with the prescaler driving the counter
and the divide-by-2 driving the output buffer into 100 fF; a frequency read from a transient
depends on the step. Fix: every staircase at the loop's 20 ps largest step with those loads; the
counter's two clock inverters stand in for the whole counter, which read the same frequency within
0.00004% at five times the run time (slow, code 0, 0.49 V). Against the parameter files of the
same extraction the tables moved −0.075 to +0.073% at tt (codes 0–5 about 0.04% slower, codes
6–15 about 0.04% faster), 0 to +0.05% at slow and −0.23 to +0.13% at fast; the tt lock voltage for
N = 20 moved by −1.8 mV, a fifth of what the loop's own start needs.

## loop: the transistor loop was not in lock when its step came
Failed: CI's ten transistor cycles, meant to start in lock with DIV 250 ps late, started 119 /
445 / 939 ps late (tt / slow / fast), and the whole loop met its 1 ns step while still pulling in
(−284 ps before the step at tt), so the model, started from its own lock, differed from it by
20–39%. Cause: the start came from the ring's staircase (its lock voltage 0.29% fast on the loop's
own deck at tt, 0.19% at slow, 0.41% at fast, even at the loop's step and loads) and from the
divider bench's first edge, not from the deck that runs; and the whole loop's static error (−30 to
−50 ps) is not the blocks' DC prediction (about 0). Fix: the loop bench calibrates its start on
the loop's own deck: open-loop runs with the pump off at the loop's 20 ps step give the frequency
error (the lock voltage corrected by the model's local gain, then a secant: two runs reach
0.001%) and the first DIV edge, from which REF is placed; the whole loop leads twelve edges, the
first seven letting it reach its own static error, and the five before the step are held to 20 ps
and 0.02%. The two-run form's ten cycles start from the same calibration.

## CI: the loop bench passed its 30 minutes
Failed: the clean-clone CI run of 0207905 stopped the loop bench at 30 minutes at every corner, so
every loop row gave no value (the model bench's runs took up to 40.9 of their 45 minutes). Three
whole-loop runs of `make loop-whole` ran beside the sign-off's eight, eleven in all on the eight
cores; the two-run form had grown by its start calibration (two open-loop runs of 90 ns) and its
blocks (4.2, 3.9, 4.9 and 4.8 minutes at tt with about six runs at once). Cause: the calibration
and a settling run of 110 edges after the step, and a machine whose ngspice runs take 1.6 to 2
times as long with eight at once as with four. Fix: one DIV period a calibration run and the first
DIV edge at 30 ns (runs of 60 ns), 80 edges after the settling run's step (its tail at slow 11.0
ps against 20), the lock window's threshold read coarsely (six offsets a side, the loop does not
use it); CI runs four sign-off runs at a time.

## faults: the filter fault errored the model bench at slow instead of failing its row
Failed: in the CI run of 6f9782a the filter fault (R paralleled) was not caught: at slow the model
bench exited before its figures, because the noise bench's filter check, tightened to 2% on one
circuit, read .noise / 4kTR = 0.978 on the faulted filter (R 6.5 kOhm, where the isolation gate's
channel noise is a larger share of the series branch than 4kT of its resistance); tt and fast read
0.77-1.07 MHz against 1.3. Cause: a self-check of the noise measurement that ends the bench, set on
the design's own filter only. Fix: the check compares the resistor's own .noise with 4kT of its
share of the fitted R, split from the gate by the AC drops across each (one current flows through
both). Model bench at slow on 1caec8b with this change (`signoff sim`, one run each): the design's
filter reads 0.9995 and 0.9996 at 10 and 100 kHz (R 23.99 kOhm: resistor 23.27, gate 0.72), every
row as before (jitter 4.88-5.47 ps); with the fault's patch 1.0000 and 1.0001, the bench runs
through and the bandwidth row reads 0.64-1.01 MHz (32 of 32 outside 1.3-3.0), phase margin
31.4-42.2 deg. The bench already printed its bandwidth rows before the noise budget; what lost
them was the bench's exit.

## CI: the run of 1caec8b passed its 120 minutes on the project's CI machine
Failed: on the project's CI machine (four sign-off runs at a time) the rows of `signoff/pll.toml`
took 4296 s and its fault runs did not finish within the CI's 7200 s. Cause: each fault's copy ran
its row's benches in full, and the filter fault's row is the model bench (8 to 14 minutes a corner,
the noise budget at slow); with four runs at a time the rows alone took over an hour on that
machine. Fix: the benches run every ngspice deck through a run cache keyed by the deck's circuit
(the subcircuits it reaches) and commands, so the filter fault's model runs re-simulate only the
filter, the pump's DC sweeps and the filter's noise deck (0.12-0.25 minutes a corner); CI runs six
at a time. CI run of 9dc28bc, a clean clone on an 8-core machine of this kind: 27.0 minutes, 129.3 core-minutes, faults
stage 177 s.

the design's own filter only. Fix (not made yet): compare the resistor's own .noise with 4kTR of the
resistor alone, so the check holds for any filter, and let the bench print its bandwidth rows
before the noise budget can fail.

## wake bench: the logic's pins behind behavioural switches ran a hundred times slower
Failed: with each pin driven by a B-source that chose between its start level and the logic's
bridge output (the hand-over at 22 ns), the whole PLL took steps of about 2 ps at tt: 500 points
and 100 s a nanosecond against the start runs' 53 points and about 1 s, so 1.9 µs would have run
for two days. Setting trtol back to 7 (ngspice lowers it to 1 when an XSPICE device is present)
did not help, nor did a preroll clock a thousand times faster. Cause: the B-sources on the pins
themselves (with no XSPICE device left in the deck they still took 527 points a nanosecond); why
they cut the step was not found. Fix: no analog switch: the bench's wrapper holds each pin at its
start level until the hand-over and sends every bit relative to that level, a pin that starts high
takes an inverting bridge (ngspice starts every digital output at 0), and `set xtrtol=7` keeps the
start runs' time-step control. 25 ns then ran in 26 s at 51 points a nanosecond.

## loop: the settling run's start at slow crossed its row
Failed: in the CI run of 301a2a1 (the ring bias's standby change and the lean in the search) the
settling run's start at slow read 20.0104 ps against its row's 20 (19.995 in the runs before):
the five edges before the step sat at −28.9 ps, and the run's final value, the mean of its last 20
edges, at about −9 ps, its tail still moving 0.5 ps an edge. Cause: at slow the tail after the step
decays with about 34 edges, so 80 edges after the step end about 20 ps short of the lead's value;
any small change moved the figure across its row. Fix: 100 edges after the step (the residual about
11 ps by that decay).

## oscillator bench: a run's last step at the slow corner made cold
Failed: in `make corners` on fc532de the oscillator bench at sscold stopped three runs of code 6
with "timestep too small" at their stop time (a last step of 1.25e-23 s), so range, overlap and
drift read no value there; the same deck had run on bc8143a's ring bias. Cause: each run's stop was
the computed length printed to six digits, which left a last interval far below the smallest step.
Fix: each stop rounded up to the 10 ps step; sscold then read 176.8 / 681.7 MHz, as before.

## flow: a core too tight for the router
Failed: at 65% of a 121 µm core the detailed router spent about 16 minutes on stubborn tiles before
it reached 0 violations, and the whole flow took 19 minutes. Cause: the crossings' synchronisers
and the counters crowd the routing at that density. Fix: a 135 µm die (58% of the core): 3.5 minutes.

## flow: no antenna count to read
Failed: the flow script's first reading found no antenna figure: the router's antenna log and its
DRC report are empty files when there is nothing to report. Fix: the counts come from the last
DRT-0199 and ANT-0001/0002 lines of the detailed-route log, held against the DRC report's count.

## wake bench: runs after wake cut too short
Failed: cut to fit the CI budget (six edges in lock, 1.3 / 1.55 / 1.35 µs after STANDBY fell at tt /
slow / fast), the wake bench at slow on 3035fd2's circuits saw the phase error within 100 ps for
only 8 edges at the run's end, 20 needed, and ended without a relock figure; tt's relock at 0.86
µs left 22 edges. Cause: at slow the release fell 0.6 VCO cycles later against the ring than the
start's did, so the first error after wake was 1.75 ns instead of about 0.9 and the relock 1.40 µs.
Fix: 1.9 µs after STANDBY at slow and 1.45 µs at tt.

## model: the relock took the divider's first edge at one release phase
Failed: the wake bench at slow relocked in 1.40 µs where the model, on the same corner's blocks,
gave 0.84 µs (tt 0.86 against 0.68). Cause, in part: the model's relock put the first DIV edge after
wake at the count the bench measured once, at the start's release; the divider retimes its release
onto the ring, so the count moves by up to a VCO period with the ring's phase at release (at slow
the wake's came 0.62 cycles after the start's, and the first error was 1.75 ns against 0.87 at
tt). Fix: the relock row takes the slowest of the measured count and one VCO period either side
(the divider start's row bounds the spread at one period): on the logic bench's parameter files
1.22-1.42 µs became 1.34-1.58 µs at N = 16 (tt, slow). The wake bench also prints the model with
the run's own first edge, so that the rest of the gap shows on its own.

## CI: the wake bench's logic lost in a folder with capitals
Failed: in the CI run of 4d28de3 the wake bench ended with "the logic did not run": Icarus could not
open the compiled logic, whose path ngspice had lowered to small letters (a .model line's
sim_args are not spared) while the CI's temporary folder has capitals; the bench's own check
caught it. Cause: the deck named the compiled logic by its full path. Fix: the deck names it
without its folder and runs in the folder that holds it; the d_cosim test now runs in a folder with
capitals (it fails on the old deck).

## spur bench: a ripple at the simulator's voltage tolerance
Failed: in the same CI run the spur bench at fast read its 0.5 V ripple as 2.77, 5.33 and 5.79 µV
period by period and stopped as not settled (the periods must agree within 5%); on 77477ff's pump
the same run read 2.65 µV with the periods within 0.6%. Cause: a ripple of a few µV is a few times
ngspice's default voltage tolerance (1 µV), so the period-by-period figures carry the solver's
error; the keepers added to the pump changed the time steps. Fix: the bench's runs set vntol to
10 nV: at fast 0.5 V the periods then agree within 1.4% (5.51 µV, −89.4 dBc), and the worst spur at
fast reads −59.13 dBc as before (−59.14).

## model: the relock took N = 20's first DIV edge at every N
Failed: the model's relock at slow, N = 16, read 1.58 µs, the slowest of its rows, where the whole
transistor PLL woken at N = 16 at slow relocked in 0.522 µs (the wake bench with `--n 16`). Cause:
the model bench measured the divider's first edge after release once, at N = 20 (11.2 VCO cycles),
and the model put it there at every N; at N = 16 the divider's first edge comes at 8.2 cycles, so
the model woke three VCO periods (3.7 ns) further from lock than the circuit. Fix: the model bench
measures the first edge at each reported N on that N's band (`divider.first_edge_by_n`); the
relock takes N's own count (at an N between two measured ones, the line through them) with the
spread of one VCO period either side: 0.88 / 1.16 / 0.82 µs at slow (N = 16 / 20 / 24). The wake
bench takes N (`--n`) to run others.

## ringbias: the slow corner's drift over temperature at a fixed code
Failed: at slow the ring at a fixed code runs +5.4 to +10.6% faster at 125 °C than at −40 °C at
0.5 V, +1.2 to +6.9% at 0.9 V and −2.2 to +3.8% at 1.3 V, against the ±3% the band spacing assumes
(design review R6); calibrated cold and run hot, the model's drift run locks N = 17 and 21 below
the window. tt reads +2.8 to +6.1 / −2.1 to +2.1 / −5.7 to −1.1%, fast +5.5 to +8.5 / −2.7 to +1.0 /
−7.8 to −4.0% (oscillator bench at each corner and with `--at temp=-40` or `125`, ring extracted).
Cause: three parts. The drawn ring at a fixed current runs 16–18% faster at 125 °C near 1 mA at
every corner, 2–7% near 1.8 mA (current forced into SUM, ring extracted). The V->I gains 80–120 µA
hot wherever MVI conducts, as its threshold falls (at ss −40 °C it carries 21 µA at 0.5 V, against
105 µA at 125 °C), and nothing at 1.3 V, where RVI's rise takes it back. The fixed share falls least
at slow, to 0.80 of its cold value against 0.72 at tt and 0.76 at fast: MR1's current is
Vgs1/RF − (VDD − Vgs1)/RX, a difference nearest zero at fast's higher supply and lower Vgs1 (bias
diagnostic, schematic, SUM loaded by a copy of MPM). Every share moves by about as many µA at each
corner, and the ring follows its current about twice as hard at fast, so no mix of the present
shares lowers slow's hot current without lowering fast's; nor does the fixed share's supply
slope, set by RX and MR3's copy, move at slow without moving at fast. A temperature-tracking offset
in the V->I is the same move: it subtracts a current that grows with temperature, and a share of
IB large enough to matter would switch MVI off at 0.5 V at ss −40 °C. A negative-TC resistor in RVI
(res_xhigh_po) would lift the hot slope, but ngspice 45 gives it no temperature coefficient (its
body is a resistor set by an expression: 16.11 kΩ at −40 °C, 16.09 kΩ at 125 °C), so it can't be
checked. Fix: the fixed share rebalanced toward MR3 (below, kept): slow's drift within 4.2%.

## ringbias: the Vgs/R loop off at fast, 125 °C
Failed: at fast and 125 °C RF's and RX's currents are equal (19.4 µA), MR2 carries none, RB sits at
0.10 V and MR1, in triode, sinks MK0's start-up current through MPC and MPD (2.8 µA of its 3.3 µA):
RA is then the RX–RF divider of VDD and MR3's share follows it (bias diagnostic, schematic). The
ring there moves 12.6% over the supply's ±5% (oscillator bench, fast, 125 °C). Cause: RX's current
rises with VDD and with temperature as Vgs1 falls, and at fast it meets RF's. Fix: none yet; every
change of RX or MK0 moves fast's drift over temperature by several percent for this reason.

## ringbias: the fixed share rebalanced, the V->I and MK0 holding Kvco/f
Failed: MR3 104 units, XMNF 39, MK0 1.05 µm, the V->I at 83 units (fold 42 / 27), the wake
compensators at 35 / 10, sized on the bias diagnostic to hold Kvco/f and the bias's own supply
slope: slow's drift fell to +1.9 to +6.9 / −0.7 to +4.9 / −3.3 to +2.7% (0.5 / 0.9 / 1.3 V), but
fast's grew to 9.4% at code 0, 1.3 V (6.7% over codes 7–15, the bands its search keeps, against 8.1)
and tt's to 6.9% (6.1); the supply drift read 8.31 / 5.25 / 0.60% at slow / tt / fast against
8.05 / 4.75 / 1.19, the ring power 9.48 mW at tt (+6.0%); ranges and overlap met (oscillator bench
as above). Cause: the ring's own rise with its supply grows with its current (14.3% at 1.2 mA,
16.1% at 1.6 mA, slow, code 7, a fixed current), which the bias's supply slope does not show; the
fixed share's steeper fall lowers tt's and fast's hot current as well. Fix: none taken.

## ringbias: the fixed share rebalanced toward MR3 alone (kept)
Tried: MR3 106 units and XMNF 23 (the wake compensators 35 / 6), nothing else: slow's drift −0.1 to
+4.2 / −1.6 to +3.6 / −3.8 to +1.9%, and slow's supply drift 5.78% (8.05); but fast's supply drift
grew to −3.44% (−1.19), fast's drift over temperature to −6.9 to −3.2 / −7.0 to −4.6 / −9.9 to −6.9%
(9.9% at code 0, 1.3 V; 7.7% over codes 7–15, against 8.1) and tt's to 7.8% (6.1), every code at tt
and fast now slower hot; ring power −1.5 to +0.8%, ranges and overlap met (oscillator bench as
above). Cause: MR3's share is the one that falls with both temperature and supply, and its supply
slope is steepest at fast, where MR1's current is the smallest difference of RF's and RX's; more of
it turns fast's supply drift negative and lowers fast's and tt's hot current as much as slow's.
Kept: it meets the supply drift row at every corner (5.78 / 2.72 / 3.44%) and brings slow within
about 4% over temperature, against fast's and tt's drift over temperature (both already over the
budget's ±3% before it, and fast's bands in use move less than before).

## ringbias: the fixed share rebalanced with every supply drift held
Failed: MR3 96 units, XMNF 42, MK0 1.05 µm (the wake compensators 32 / 11), sized on the bias
diagnostic to hold the supply drift at every corner: slow's drift over temperature fell only to +3.8
to +8.8 / +0.4 to +6.0 / −2.6 to +3.3%; fast read 8.6% at code 0, 1.3 V (8.5; 5.8% over codes 7–15),
tt 6.2% (6.1); the supply drift 8.09 / 4.78 / 1.24% (8.05 / 4.75 / 1.19), ring power +1.6% at tt
(oscillator bench as above). Cause: with the supply drift held, MR3's extra share is limited to the
supply slope that XMNF and MK0 give back, and both follow IB, which rises with temperature, so the
fixed share's fall with temperature grows little. Fix: none taken.

## ringbias: the supply slope taken out of the Vgs/R loop
Tried: RX removed, so MR1 carries Vgs1/RF (RF 60 kΩ, ~13 µA at tt) at every supply; MR3 (106 units)
mirrors a new master MRD (4/1 µm, 212:1), fed by a 1.4 x copy of MPC less (VDD − Vgs)/RS (RS 80 kΩ
into a 40/1 µm diode in weak inversion, mirrored 1:1 out of MRD); XMNF and the wake compensators
unchanged; the new branch runs on in standby, as RX did (standby current not measured). The loop no
longer starves: at ss, 125 °C, 0.9 V, I_SUM falls 1.353 → 1.061 mA from 1.71 to 1.89 V (1.251 →
0.861 before) and MRD 3.37 → 1.90 µA (bias diagnostic, schematic ring). Oscillator bench (bias and
ringbias schematic, ring extracted; run folders build/fsa_c1_* against build/fsa_base_*): supply
drift +1.52 / +7.90 / −7.62% at tt / slow / fast (+2.72 / +5.78 / −3.44), +8.43% at ff, 1.71 V,
125 °C (+4.79), −6.09% at slow, 1.89 V (+5.72); ring power 9.11 mW at tt (8.93); ranges and overlap
met; slow over temperature −4.1 to +3.2% (within 4.2), fast up to +12.9% at 0.5 V (9.9% before, code
0, 1.3 V). Kvco/f at code 0 and 0.5 / 0.9 / 1.3 V, slow, 1.89 V: 0.647 / 0.407 / 0.167 /V (1.036 /
0.610 / 0.185 before; 0.304 / 0.203 / 0.102 at 1.71 V). The model bench was not run: the candidate
misses two supply-drift rows. Subtracting at the output instead (an lvt PMOS diode over 80 kΩ,
mirrored x114 into FX) needs MR3's gross share near 2.5 mA: the block's supply current read 2.71 mA
against 1.06 at tt, 1.80 V (+1.65 mA, about a third of the ring's power), and I_SUM fell only
0.065 mA from 1.71 to 1.89 V at tt (0.291 before), MR3's share rising with FX and MR1's with VDD
(bias diagnostic). Cause: the slope set by RS alone is the same at every corner, while the ring
needs more at slow than at fast; the old loop got that difference from its steepening as MR1's
current fell, the mechanism that starves it above 1.8 V. Kvco/f at 1.89 V still doubles with I_SUM
only 22% down, which points to the ring's f-against-I exponent growing with the supply: neither
slope tried here holds Kvco/f. Fix: none taken; RX kept.

## ringbias: a supply slope that stops near 1.8 V
Tried: the same branch with RS at 40 kΩ behind an lvt PMOS limiter (9 x 16/2 µm) that copies a
quarter of MR1's current through a 16/2 µm diode, so the slope flattens near 1.8 V; MPR 66 µm, XMNF
35 units (the wake compensators not rescaled). Oscillator bench as above (run folders
build/fsa_k1_*): supply drift +0.54 / +6.86 / −5.76% at tt / slow / fast, +1.05% at slow, 1.89 V;
ring power 9.04 mW at tt; Kvco/f at code 0, slow, 1.89 V, 0.588 / 0.375 / 0.161 /V (0.289 / 0.194 /
0.100 at 1.71 V). A copy of the bench's two supply runs (code 7, 0.9 V; within 0.4% of the bench)
read +17.1% at slow, −40 °C and −10.0% at fast, 125 °C (+14.0 and +12.7 before), and, with XMNF at
23, a limiter 5% wider moved fast's drift from −5.0 to −11.0%. With half of IB added to the
limiter's reference (three quarters of MR1's current plus half of IB, copied x1.9), slow and fast
read +2.2 and −0.3%, but slow, 1.89 V read −18.8% and slow's hot current fell to 0.65 of its cold
value (0.85 before; bias diagnostic). Cause: the ring's own rise with supply flattens above about
1.8 V (the linear slope reads +7.9% below it and −6.1% above, slow), so a slope that stops there
suits it; but the knee falls inside fast's supply travel, and its position moves with every corner.
Fix: none taken.

## lock window: the threshold followed the bias current
Failed: at the crossings the lock window's threshold read 1291–1347 ps at ss, 1.71 V, −40 °C and
383–391 ps at ff, 1.71 V, 125 °C (700 nominal), and its bench's fixed offsets read 41 and 18 wrong
PHERR there (`make corners`). Cause: the threshold was a ramp of twice IB into about 11 fF tripping
an inverter, T = C × Vtrip / I, and the beta multiplier's IB follows mobility and the resistor; at
the three sign-off corners process and temperature happened to cancel. Fix: ratio timing. The
error current (25 units) and a reference current (one unit) discharge two matched capacitors, the
first over the phase error and the second over the reference period, and a comparator samples
which is lower after REF falls, so the threshold is the period over 25 and IB cancels: 633–770 ps
at all seven conditions, 0 wrong PHERR (lockwin bench).

## lock window: a passive RC threshold moved with the resistor and capacitor corners
Failed: a res_high_po of 0.35 x 20 µm into a 10 x 10 µm cap_mim_m3_1 charged to 50% in 0.81 to
1.24 times its tt time over the three corners and the four crossings (a scratch deck of the
two devices, schematic: 1.24 at slow, 1.22 at sf, 1.16 at ss −40 °C, 0.81 at fast and at fs),
against the ±15% the window allows, before any gate delay. Cause: in the kit's corners the
resistor and the MIM capacitor move together, res and cap high at slow, sf and ss −40 °C, and
the resistor's temperature coefficient adds 6% at 125 °C; a trip point that is a fixed share of
VDD removes neither. Fix: no absolute time: the window compares the charge of an error current
over the PFD's pulse with that of a unit current over the REF period, so only the ratio of 25
unit devices to one and the reference period set it (633–770 ps over the seven corners).

## lock window: A and B unequal when released and when compared
Failed: with A reset by a device of its own and B reset through its current node, A started a
cycle 15 mV above B, and a latch decided A against B with B still tied to its current node while
A was cut from its own: 905 and 965 ps at tt (lockwin bench, schematic). An earlier clamp on A,
gated by the PFD's pulse, had let 56 mV onto A each time the pulse ended. Cause: the release's
and the comparator's charges landed on unequal capacitance, the units' drain junctions on B and
not on A. Fix: A idles on VDD through its own switch and the dump switch, and the first PFD edge
releases A with its current node, as the reset's end releases B; B's switch opens on REF falling
as A's does on the second edge, before the comparison; every switch on A has its copy on B.

## lock window: a latch decided against 46..130 mV at the bench's time step
Failed: a StrongARM latch between A and B, clocked after REF falls, read PHERR high with A above B
by 46 mV at tt and by 130 mV at ss −40 °C 1.71 V, in some cycles and not others (lockwin bench,
schematic). Cause: the bench steps up to 100 ps; ngspice took 4 to 9 steps across the latch's whole
decision, too few for a regeneration of about 20 ps, so its outcome followed the step sizes. The
same latch alone, where its clock's own edge forces fine steps, decided 4 mV right. Fix: a
continuous two-stage comparator whose output follows A − B smoothly, sampled by a flop 1 ns after
REF falls; the error current doubled to about 19 µA, so A moves 0.4 mV/ps against the few mV of
step noise.

## lock window: the comparator settled too slowly after B crossed A
Failed: the first continuous comparator read A 47 mV above B as an error at tt (sample 1.4 ns
after REF falls). Cause: its second stage's gate (8.5 fF at W/L = 1/1) loaded the first stage's
output, which slewed at 0.15 V/ns; near the threshold B crosses A only 2–3 ns before REF falls,
since B moves 17 mV/ns. Two ways round it failed, both leaving the output away from its next
gate's trip when released: holding the first stage balanced while REF is high raised the
threshold by 130 ps and more (1029–1071 ps at fs), and holding the A-side gate on B left PHERR
low at every offset. Fix: lvt loads at L = 0.35 µm, a 6 µA tail and a 3 µA second stage: the
comparator now trips 20–45 mV early, a steady 55–80 ps over the corners that the unit ratio
takes up.

## lock window: a starved delay fell at once
Failed: a delay made of a switch above 12 long unit devices pulled its node from VDD to 0.15 V in
80 ps instead of about 2 ns. Cause: the units sat in triode below the open switch, and their
gate-channel capacitance, about 200 fF, took the node's 12 fF at once. Fix: one short device as
the current source, its drain on the node, with the switch below it. Delays set this way, going
as 1/IB, also widened the window's spread over the corners (627–794 ps) when they set the dead
time before B's release; only the sample delay goes as 1/IB now, and the reset pulse is three
slow gates.

## lock window: a node named ib shorted the bias input
Failed: with the comparator's outputs buffered to nodes ia and ib, A and B stopped moving and
PHERR read low at every offset. Cause: SPICE names are not case-sensitive, so ib was the cell's
IB port; the buffer held the bias line at 24 mV. Fix: the buffer's nodes were renamed.

## lock window: B's release charge moved from cycle to cycle
Failed: B's level just after its release varied by about ±7 mV from cycle to cycle (tt), and so did
the threshold, by about ±20 ps. Cause: the reset switch's channel charge, about 50 mV on B, split
between B and VDD by its gate's edge, which shifted by some 20 ps with the load on the reset pulse.
Fix, in part: half-size dummies on the current nodes, switched one gate after the reset and dump
switches, on B and on A alike. B's level still varies by about ±7 mV, but with the dummies the
seven corners read 633–770 ps, and in a trial without them 575–739 ps, with an error at tt.

## lock window: B not reset by the end of the reset pulse
Failed: with a reset pulse of three gates at L = 0.5 µm (0.45 ns at tt), B stood up to 13 mV below
VDD at its release at tt, 5 mV at slow and 8 mV at ss −40 °C. Cause: B's 47 fF through its switch
and reset device take about 90 ps a time constant, and the reset device's gate rises slowly. Fix:
the pulse's gates at L = 0.6 µm (0.6 ns at tt, 0.8 ns at slow): B is within 1.3 mV of VDD before
its release at tt and within 0.7 mV at slow.

## lock window: the threshold spread 65–76 ps under the kit's mismatch
Failed: with 10 mismatch samples a corner (make lockwin-mc, schematic) the threshold read
551.9–817.6 ps at tt (sigma 64.7 ps), 550.0–820.3 at slow (75.9) and 625.3–869.7 at fast (63.5),
with up to 2, 3 and 3 wrong PHERR (2, 4 and 1 samples of 10 outside the row); without mismatch
708–718, 650–659 and 728–770 ps. Cause: the comparator, not the units. Each device's gate shifted
by 10 mV in a DC copy of the comparator and the units (tt), times the kit's mismatch for its
area: the input pair (1/0.5, 7.2 mV each) moves the trip 7.2 mV each, the lvt loads (1/0.35,
18.4 mV each) 9.3 and 10.3 mV, the second stage 1.1 mV, the tail and second-stage units under
0.2 mV; 100 draws of the same copy read 16.2 mV (about 43 ps at A's 0.38 mV/ps). The units
(0.5/8, 2.5 mV; the kit draws A's m = 25 as one device) spread B's ratio to A by 2.0% (14 ps),
and the MIM caps by 0.2% (1.5 ps). The rest, about 45 ps in quadrature, is not separated: the
minimum-size gates that time A's window and the PFD and reference buffers ahead of it are the
candidates (the kit gives a 0.42/0.15 NMOS about 55 mV). Tried: units at 1/16 (ratio 0.7%, 100
draws) and the comparator at 2/0.5 with loads 2/0.7 (8.3 mV, 60 draws of the DC copy); see the next
note for the larger comparator. Nominal: 657–718 ps at tt,
650–659 at slow, 728–744 at fast, 0 wrong PHERR (lockwin bench). Under mismatch, the first 6 samples at tt
(build/lwmc/mc/tt): 576.3–722.2 ps, sigma 38.5 ps, against 551.9–723.3 ps and 50.8 ps for the
same samples before; sample 4 still reads 1 wrong PHERR (590 ps; 2 before). Not yet the
aim of 30 ps: the unseparated part above is now the larger. Slow and fast not run under mismatch.
Not kept: the resized cell was not run in the loop, wake and fault benches before the release's CI
run; the cell stays as it was and the spread stands listed (lockwin_mismatch).

## lock window: a larger comparator decided too late at fast
Failed: the comparator at 3/1 with lvt loads 3/1.5 (about 4 mV of offset, 100 draws of the DC
copy) and units at 1/16 read 733–768 ps at tt and 675–735 at slow, but 803–847 ps at fast with
2 wrong PHERR (lockwin bench, schematic, no mismatch). Cause: the comparator: the units alone at
1/16 read 728–744 ps at fast and the comparator alone 778–847 with 4 wrong PHERR. Its mirror
node carries about 50 fF of load gate, several times the first design's, and at fast the
decision lands later against B's ramp. Fix: loads of the old W/L at 2/0.7 and the pair at 2/0.5,
a smaller step (previous note).

## lock window: a wide comparator pair dragged A and decided late
Failed: with the comparator's pair at 4/0.5 and its lvt mirror and second-stage device at 1/1.5
(4.4 mV of offset, 100 draws of a DC copy), the lockwin bench read 562.5 and 612.5 ps at tt, and
PHERR was not monotonic in the offset (a shortened copy of the bench, 25 ps steps, schematic, no
mismatch). Cause: with A floating after its window, the pair's gate dragged A down at about a
third of B's slope, and the second stage's 1.5 µm² of gate on o1 left the first stage slewing o1
at 0.12 V/ns, so the comparator was still in its error state when sampled. Fix: a 2/0.5 pair with
2/0.7 lvt loads and the second-stage device at 1.4/0.5; A's and B's MIM removed and the units at
0.75/8, so A falls 0.86 mV/ps (0.4 before) and a mV of offset weighs 1.2 ps (2.6). First, the
spread was separated in that copy of the bench by leaving the kit's mismatch on in one group of
devices at a time (8 seeds, tt, the cell of commit 65ed1aa): comparator 42.1 ps, B's switches and
sample timing 20.5, the bias, pump and corrector 14.2, the reference buffers 13.9, the PFD 12.5,
A's window gates and switches 11.1, the units 9.8; they do not add in quadrature, since near the
threshold the comparator is still slewing when sampled. Kept (the third attempt on the spread):
`make lockwin-mc` with 10 samples a corner reads σ 24.8 / 23.5 / 29.2 ps at tt / slow / fast
(64.7 / 75.9 / 63.5 before), thresholds 669–756 / 606–707 / 700–823 ps, 1 wrong PHERR in 1 of 30
samples (fast, sample 9: −810 ps read low); without mismatch 717–733 / 626–659 / 716–728 ps, 0
wrong. Still open: the corners' means (656 / 710 / 771 ps) put the mean ± 3σ at 585–726 ps at
slow and 683–858 ps at fast, 10 and 53 ps outside 700 ps ± 15%; the lead side sits 24 ps under
the lag side at slow and 37 ps over it at fast, which this design did not explain. The cell's
supply power on the lockwin bench rose 13–14% (156 / 148 / 171 µW with the two reference buffers
and the PFD). lockwin_mismatch stays listed with these figures.

## CI: the spur bench at fast, 0.5 V, not settled after the fixed share's rebalance
Failed: in the CI run of ac681cd the spur bench at fast gave no figure: "V = 0.5: not settled:
ripple 6.56 uV over the window, 8.52, 5.77, 5.66 uV period by period" (its post log), so the
ref_spur row has no value at fast; the stopped run of d9ce1c3 printed no spur figure at fast
either, and the project's CI run of 21581a7 (the same circuits) read it and passed. Cause: the
bench run alone at fast on the same circuits read the periods 5.39, 5.56 and 5.42 µV; its
extracted ring held the same elements as the CI run's in another order (Magic's extraction wrote
them so), and that order alone moved VCTRL's period-start samples by up to 6 µV. At fast and
0.5 V the ripple (about −89 dBc, far under the −35 dBc row) is at the solver's resolution, and
the bench's settling test, a relative spread of the periods' ripples, read that noise. Fix: a
spread under 5 µV between the periods is taken as the solver's and the largest period's ripple is
reported (the CI run's records then read −85.78 dBc at 0.5 V, −59.05 dBc worst); a larger spread
still stops the bench. Tests in tests/test_spur_post.py. In the CI run of fecf60a the same point
read 3.61, 5.21 and 5.49 µV, and the bench took 5.49 µV (−89.59 dBc).

## CI: the wake bench near its limit once every deck is simulated
Failed: with the run cache gone, the wake bench at tt simulates its blocks and its start
calibration again (2.7 minutes) and took 18.51 minutes with four other runs on the machine
(`signoff sim … wake --corner tt`, commit b7ba21d's circuits), where two thirds of its 30 minutes
is 20; the CI run of fecf60a, six runs at a time, had read 18.89 with those decks from the cache.
Cause: the run after STANDBY fell (1.45 µs at tt) held 0.58 µs more than the relock (0.782 µs) and
its 20 confirming edges need. Fix: 1.30 µs at tt, which still holds the 0.862 µs of the slowest tt
relock seen (3035fd2's circuits) and its 20 edges: 15.73 minutes in the same conditions, relock
0.7821 µs as before. The model bench's wake kick run ends 1.3 µs after wake (2.5 before) and its
fit 1.2 µs (2.0): at slow the fit on the old run's waveform read A within 0.5%, τ within 2.2% and the floor
within 0.0007% of frequency of the longer fit's.
A planted fault on the jitter row, which runs the model bench at slow alone, was tried in place of
the filter fault (three model runs): ringbias's two filter bypasses driven from EN2 instead of
EN2B. Its model bench stopped at the wake kick (the decay's time constant at the fit's end, 50 µs),
which is no catch; the filter's own slips moved the jitter at slow to at most 11.2 ps (R a quarter,
model on the slow corner's measured blocks), under the 12 ps row. The filter fault stays.

## vref: the current-mode bandgap held a second state
Failed: a Banba core (R1 across each PNP) settled at VREF 0.36 V at ss, 1.71 V, -40 C (schematic
op, vref alone) with both PNPs off and only R1 conducting, while tt and fast read 0.75 V. Cause: with
the diodes off both nodes see R1 alone, the amplifier has no error to act on, and the start-up only
watches for zero current. Fix: a PTAT core (dVBE across R0) with its own VEB branch and a divider
to VREF; its only degenerate state is zero current, which the start-up leaves.

## vref: a power-down switch's leakage set the amplifier's offset
Failed: VA - VB grew to 1.1 mV at ff, 125 C and VREF fell 5.5 mV from 90 to 125 C (vref op sweep,
fast). Cause: the minimum-length PMOS that parks VG in power-down leaked into VG, and the
amplifier's 1 uA output stage needed an input error to sink it. Fix: that PMOS at l = 1 um; the
offset fell to 0.05 mV, and the final core moves VREF 2.4-2.5 mV over -40..125 C (tt, slow, fast).

## ringreg: supply rejection through the wake kick's driver
Failed: VRING over VDD -27.6 dB at 1 MHz (tt, ring at code 0, 1.3 V) with the pass device and
the amplifier on a quiet supply, -31.6 dB. Cause: the inverter that drives CK onto the integrator
ran on VDD, so CK carried 7% of any VDD ripple into VI. Fix: the inverter runs on VRING (-35 dB, and
the kick's size follows the regulated supply).

## ringreg: the amplifier's pair coupled VDD into VREF and VFB
Failed: -30 dB at 1 MHz and VREF moving 27 mV/V of VDD ripple at 10 kHz (slow). Cause: the PMOS
pair's well sat on VDD; the body effect moved the tail node with VDD and the pair's gate
capacitance carried it into the high-impedance VREF and VFB. Fix: the pair in its own well at its
tail node; VREF then moved 0.8 mV/V (slow), and the final bench reads -40.4 to -43.7 dB at 1 MHz
over tt, slow and fast.

## ringreg: a standby switch set the crossing at ss, -40 C
Failed: phase margin 35-44 deg at ss -40 C with the crossing at 27 MHz, where slow read 55 deg at
14 MHz (largest load). Cause: the single NMOS that shorts the standby resistor sat at Vgs 0.96 V
with body effect and about 1 kOhm, so the lag's high-frequency gain rose at cold. Fix: ten units;
with the final design the bench at ss, 1.71 V, -40 C crosses at 18.2 MHz with 57.4 deg (largest
load).

## ringreg: the amplifier starved its own input device at fs, 125 C
Failed: VRING 1.67 to 1.76 V at fs 125 C, 1.89 V (op) while the other corners regulated. Cause: with
the tail current PTAT and its short device at 1.89 V (190 uA) and the NMOS mirror degenerated by
2-3 kOhm, the mirror's diode node rose within 0.05 V of the pair's tail, and the input device on
that side fell into triode. Fix: VREF raised from 0.58 to 0.70 V, lvt mirror devices of twice the
width, 1.2 kOhm of degeneration and L = 1 um in the tail; the bench at fs, 1.89 V, 125 C reads
1.49 V at every load.

## ringreg: the bias filter's kick and its slow recovery
Failed: after wake VRING sat 15-35 mV above its DC value at 0.5 us (slow wake run). Cause: the run
tail switched on from deep triode and moved charge into its 3 MOhm x 18 pF gate filter (55 us);
with the mirror node then too high, XM1 left saturation. Fix: the headroom above (the kick now only
trims the tail current) and a filter of 1 MOhm x 50 pF; the running mean 0.45 us after wake is
within 1 mV of the DC value at the largest load (bench, tt, slow, fast).

## ringreg: an NMOS bypass capacitor leaked into VFB
Failed: VRING 1.677 V at slow with no load, VFB 0.606 V against a divider ratio of 0.40 (op).
Cause: the NMOS capacitor across the divider's upper resistor had its junctions on VFB, a
2 MOhm node: 27 nA at 125 C. Fix: a capacitor with no junction on VFB (now MIM).

## ringreg bench: res_xhigh_po and the operating point
Failed: the bench stopped on "out of range for ^" in a res_xhigh_po body (slow, fast), and at fast
its op left VREF at 0.42 V, the timer node at 0.11 V and 0.28 uA flowing out of a MOS capacitor's
gate, a state that a 1 ms transient from it left for the regulated one (VRING 1.479 V). Cause: the
kit's res_xhigh_po body is an expression that overflows in Newton's first wide steps, and the
false op was reached from a fresh start with VCO_EN high. The body is also noiseless in ngspice.
Fix: res_high_po throughout vref and ringreg, and the bench reaches every load by altering
sources from the standby op, which converges; no error at the three corners.

## vref: the bypass opened before VREF had settled
Failed: VREF settled 470-560 us after the supply ramp (slow power-up run) though the bypassed
filter's time constant is 23 us. Cause: the timer opened the bypass at 30 us, then 130 us, while VH
was still rising; the rest then crept through the 0.2 ms filter. Fix: 15 pF on the timer (the
bypass opens at 0.28 ms at slow, 0.22 ms at fast); VREF settles in 185 us at slow.

## ring: the drawn ring does not yet run from VRING
Failed: three cuts of the drawn ring for the regulated supply (VRING 1.45-1.55 V), each measured
on its extraction with ringbias and bias on VDD and VRING from a source as a design aid (scratch
decks, not kept in the product):
- First cut (masters and starve devices at 78 units of 2/0.35 um, inverters of nine units of
  regular 3/0.15 um, MPN at 216 units of 2/0.7 um): the range held (slow top 1315 MHz at 1.45 V,
  code 0, 1.3 V; fast bottom 442 MHz), but with SUM fed by a fixed 1 mA sink the frequency rose
  +82% from -40 to 125 C at ss (382 to 696 MHz, code 7) and +93% at ff, against +18% for the ring
  in the product on 1.71 V. Cause, on its schematic: MPN copies SUM through a longer channel than
  MPM, so the NMOS side's current moved 0.45 to 0.79 mA over temperature at fixed SUM; and at 1.5 V
  the inverters' regular-Vt PMOS barely conducts at mid-swing (Vsg about 0.6 V from a P node within
  0.17 V of VRING), so the edges wait for the input to pass a threshold that moves with
  temperature.
- Second cut (MPN 1:1 with MPM, inverter PMOS lvt, six units of 3/0.35 um): at fixed I_SUM the
  temperature slope fell to within +-5% at most points (ss 1 mA code 7 +6.0%, ff -0.9%; code 0 at
  1.6 mA +5.2 / -6.3% at tt, +6.0 / -7.0% at ff), but the slow top fell to 1088 MHz against the
  1260 the range row needs with its margin: at code 0 the inverters, not the starve current, set
  the edges (1087 / 1120 / 1154 / 1179 MHz at I_SUM 1.6 / 2.0 / 2.5 / 3.0 mA). Kvco/f at code 7,
  slow, fell to 0.27 / 0.17 per volt (0.5-0.9 / 0.9-1.3 V) from the product ring's 0.38 / 0.23,
  which would take the slow corner's bandwidth under the 1.3 MHz row with today's pump.
- Third attempt (stage-node tracks spread to 2.0 and 2.6 um pitch): 1088 and 1085 MHz. Removing
  the node's capacitance by kind in the extraction located it: the bank's bottom-plate net K
  (its metal2 from the switch below the channel across the PMOS row and the static tracks to the
  plates' tab, about 25 fF a node) is the largest single share (1224 MHz without it); node to node,
  node to its own P and Q, and node to the rails each give 1170-1216; all halved 1322.
- Fourth attempt (each bit's switch and tie drawn under its own plates, K only from switch to
  plates; DRC and LVS clean): 1091 MHz at 1.45 V, 1154 at 1.50 V; K's load fell only from 25 to
  20-21 fF a node, since most of it is the plates' own metal3 sheet (the kit's generator draws each
  2 x 2.6 um plate on 3.86 x 3.0 um of metal3, merged into one sheet a bit). Two of the nine
  inverter NMOS units as nfet_01v8_lvt (in the extraction only) read 1128 MHz, the temperature
  slope unchanged.
Fix: open. The ring stays on VDD in the product. Next: the plates drawn without the generator's
bottom contact and merged metal3, then the node-to-node and node-to-P/Q couplings; the fixed
share's temperature balance and the pump's current follow the ring that lands (its Kvco/f).

## ringbias: the fixed share without RX
Failed: with RX removed (the ring on VRING no longer needs the supply slope) and RF lengthened to
keep MR1's current, the Vgs/R loop's fixed share stayed within 3% over temperature at slow, so the
ring (second VRING cut, whose frequency at fixed current rises at low current and falls at high)
drifted +22% from -40 to 125 C at tt (code 7, 0.9 V); and with no current into RF from outside
the loop, its operating point fell to a near-zero state at ss -40 C (0.03 mA of fixed share).
With the lvt follower MR2, RB sat at 1.48 V at ss -40 C, 1.62 V, which left MPD in triode and moved
I_SUM 10% over the supply's +-5%. Cause: RX both set the temperature slope (its current rises as
Vgs1 falls) and started the loop. Fix (a candidate, not in the product): a 1.25 uA copy of IB into
RF in RX's place (it starts the loop and gives the fixed share a falling slope that does not
follow the supply), a native follower (nfet_03v3_nvt, RB 1.07 V), XMNF's share raised to 15 x IB:
supply drift at fixed code and VCTRL 0.35-1.13% over ss, tt and ff at -40, 27 and 125 C (code 7,
0.9 V, second VRING cut, VRING from a source); but the temperature drift spread from +4.2% (ss)
to -7.3% (ff), and from +12.5% at 0.5 V to -11.7% at 1.3 V over the corners: the slope the ring
needs depends on its current and process, which no one fixed-share slope follows. Open with the
ring.

## CI: over the core-minute budget with the regulator's bench
Failed: the clean-clone CI run of commit 2af89a1 passed (both configurations SIGNOFF PASS) but
counted 212.9 core-minutes against the project's 200, in 70.9 minutes of wall time. Cause: the
model bench's six runs took 91.86 core-minutes against 72.52 on the same code and circuits in the
run of 7f00ed2 (the machine's speed varies from run to run), and the new ringreg bench adds 8.03
(three corners and its fault's three). Fix: open: the model bench's runs are the place to cut
(its three fault reruns are a third of the sign-off); the regulator's bench at fast (2.0 minutes
against 0.7-0.8 at tt and slow in the design runs) is the next.


## logic: the pump code under the band override
Failed: the logic judged the ring's speed from N against the band's typical N at VC_SET, which holds
only where the search put the lock, near VC_SET. Under the band override the lock can sit at a
band's end: a lock low in the band read as a slow ring and got more pump current where Kvco/f is
highest. The model bench's row at both ends of each band's lockable part, at the code the logic
sets there, read 1.49-3.52 MHz at tt (5 of 19 over 3.0, code 3 at the bottoms) and 2.14-3.25 MHz at
fast (9 of 24 over, code 1 against the band's 0); slow met (signoff sim, the ring extracted).
Cause: the rule took N for the ring's speed. Fix: the speed is the band's own count at VC_SET,
s = N count / (W Nref): the search keeps the count of the code it settles on, the override counts
its code once over W before closing (about 80 REF cycles in place of SETTLE), and PUMP takes the code
one cycle after each such count; the model (`model/bandsearch.py`, the controller and
`loop.logic_pump_code`), the logic's bench (the override's code against the model's on the count
the logic took, at N = 16, 20, 24 in every band) and the wake bench's wrapper (which feeds the
override's count while the logic runs fast) follow.

## ringbias: the V->I near cut-off at the window's bottom at ss 1.71 V -40 C
Failed: with Kvco at the window's ends taken as the ring's measured local slope, the model's
bandwidth at ss, 1.71 V, -40 C read 1.171-2.498 MHz, 5 of 32 band ends under 1.3 MHz (the bottoms of
the fast bands, pump code 3); the table's one-sided parabola had read 20-26% over the measured
slope at 0.5 V there (signoff sim with temp -40 C, the ring extracted). Cause: the V->I's lvt input
(79 x 5/0.5 um) is near cut-off at 0.5 V when cold and slow: its slope over I_SUM read 0.37 /V
against 0.80-0.85 at tt, slow and fast (DC operating points of bias, ringbias and the master,
schematic), while the corrector gives the least pump current there. Tried, the same DC points:
79 x 5/0.25 and 5/0.35 (lower at ss -40 C: the lvt's threshold rises at short length), 79 x 5/1
(+12%), 99 x 5/0.4 at the same gate area (+10%; the model read 1.261 MHz, 1 band end short, tt met),
105 x 5/0.75 (+24%, tt +5%, fast +7%), 132 x 5/0.6 (+30%, fast +12%), 158 x 5/1 (+42%, four times
the gate). Fix: 105 x 5/0.75 um, twice the gate; the filter's own C2 down to the generator's least
plate (2 x 2 um), since the V->I's gate (0.82-0.84 pF) now makes the loop's C2 by itself. With the
filter's C2 at 4 x 4 um the model read 1.416-2.434 MHz and 58.46 deg at ss -40 C, 1.681-2.445 MHz and
58.58 deg at fast, and a phase margin of 50.94 deg at ff 1.89 V 125 C (51.95 before).

## ringbias: the fixed share off at ff, 1.89 V, 125 C (three attempts)
Failed: at ff, 1.89 V, 125 C the model's bandwidth at both ends of every band read 1.234-3.722 MHz,
16 of 32 outside 1.3-3.0: Kvco/f at 0.5 V 0.72-1.03 /V (tt 0.49-0.61) and at 1.3 V 0.19-0.27 /V,
3.7:1 within a band, against the corrector's 1.5:1 (signoff sim with temp 125 C, the ring
extracted). Cause: RF's current Vgs1/RF meets RX's (VDD - Vgs1)/RX, MR2 carries nothing, MR1 sits
in triode on MK0's 3.3 uA and RA is the RX-RF divider of VDD (0.54 V): the fixed share is 0.62 mA
against 1.02 at fast -40 C and 0.97 at ff, 1.71 V, 125 C, so the V->I makes most of I_SUM at the
window's bottom (DC operating points of bias, ringbias and the master, schematic; I_SUM at 0.9 V
over the supply's +-5%: -20.5 / -21.4 / -21.6% at tt / slow / fast, the slope that holds the supply
drift row). Attempts, each on the model bench at ff 1.89 V 125 C and the oscillator bench at slow:
1. The fixed share restored: RX 120 kOhm, MR3 55 units (DC: 0.98 mA at ff 125 C; 0.92 / 0.81 /
   1.05 at tt / slow / fast). Bandwidth 0.819-2.051 MHz, 16 outside, now all under 1.3 MHz (the
   1.3 V ends: the hot ring's Kvco/f at the top of its fast bands), phase margin 57.1 deg or more;
   the supply drift at slow 14.01% (row 6%).
2. A floor through the start-up sink: MK0 two units, MR3 80 (DC: I_SUM at 0.9 V 1.54 mA against
   1.29 at ff 125 C; slopes -13.0 / -11.0 / -14.6%). Bandwidth 0.953-2.392 MHz, 16 outside, all
   low; at the lockable ends 1.318-2.276 MHz; the supply drift at slow 10.83%.
3. RX's current limited to about four times MPC's by an lvt PMOS (128/2 um, gate on RC) in series
   with RX at 70 kOhm: the loop stays alive at ff 125 C (RB 1.00 V, MR1 5.25 uA, I_SUM at 0.9 V
   1.44 mA); slopes -16.8 / -16.4 / -17.3%. Bandwidth 1.089-2.918 MHz, 7 outside (the 1.3 V ends of
   the fastest bands), phase margin 56.3 deg or more, every lockable end within 1.408-2.821 MHz; but
   the supply drift at slow 8.27% (fast 0.20%).
Analysis: the fixed share's supply slope is the difference of RF's and RX's currents, and at slow
+5% it already runs RX at about three times MR1's current; ff 125 C at 1.89 V asks for less than
two. No limit, floor or ratio separates the two, so each attempt that keeps the loop alive at ff
125 C weakens the slope that the supply drift row needs at slow. And a fixed share restored at ff
125 C lowers the 1.3 V ends of the fastest bands under 1.3 MHz, where the hot ring's Kvco/f
(0.19 /V at band 0) is least: within a band the bandwidth spans more than the row's 2.3:1 at that
corner whatever the fixed share. Fix: none kept; the row stands pending. The architecture's
regulated ring supply removes RX (the ring's own supply slope goes with it).

## model bench: the Kvco steps at the window's ends not settled
Failed: with each end read 10 mV either side over 16 periods after 10 ns, the bench stopped on
"the period moved 0.030-0.034% within the step" (ff 125 C, code 0 at 1.29 V; fast -40 C with the
V->I at 99 x 5/0.4, code 3 at 1.31 V) against its 0.02%, and with 20 and 16 ns still on 0.020-0.031%
at ff 125 C, code 0 at 1.31 V. Cause: two parts. The fastest bands' 16 periods are about 8 ns, over
which the edges' time-step noise alone reads 0.010-0.014% between halves; and at the top of the
fastest band a tail of 20-30 ns follows the 20 mV step. Fix: the first side a code reaches settles
20 ns and the second 16 ns, each side is read over 16 ns at least (up to 33 cycles), and a side may
move by a tenth of the two sides' own frequency difference (0.02% at least), which bounds its error
in Kvco near 5%.

## ringbias: the larger V->I raised slow's supply drift over its row
Failed: with the V->I's input at 105 x 5/0.75 um the supply drift at fixed code read 6.145% at slow
(row 6%; 5.78% before), the rest of that sign-off run met (worktree run of 590230e). Cause: the V->I
carries more of I_SUM at 0.9 V, and its fold rises with the supply, so the fixed share's fall is a
smaller part of I_SUM: the slope of I_SUM over the supply's +-5% at slow read -21.0% (-21.4% before;
DC operating points, schematic). Fix: RX 73 kOhm, -23.0% at slow: supply drift 1.92 / 4.85 / 4.52%
(tt / slow / fast), and ff 1.89 V 125 C moves from 1.170-3.681 to 1.186-3.468 MHz, its margin from
51.3 to 52.7 deg.

## wake bench: the larger V->I relocked after the run had ended
Failed: in the same run the wake bench at tt saw the phase error within 100 ps for 18 edges before
its 1.30 us ended, 20 needed. Cause: the larger V->I's gate kicks VCTRL harder through standby, and
the loop undershoots 157 ps after its +994 ps first error, coming within 100 ps about 0.93 us after
STANDBY falls (0.78 us before). Fix: the tt run is 1.45 us; the row reads 1.0021 us (CI run of
88504f8, 17.1 of its 30 minutes).

## logic bench: no corner's bands took the search's repair step
Failed: on the parameter files of make params after the V->I change the repair-path case found no
corner and N whose measured bands let a short count pass, and failed its first check (1 failure of
337). Cause: whether a slower code slips depends on the bands' spacing near the target, which the
new fixed share and V->I moved. Fix: where no corner's bands take the step, the case scales the
typical bands until the model's search does (x0.900, N = 24), as the lean case does: 350 checks,
0 failures.

## make params and the drift run: every row's at at every corner
Failed: signoff sim ran the model bench at each corner's own conditions and at every `at` of the
stability rows (tt at -40 and 125 C, and so on), so make params would find three parameter files a
corner, and the drift run's plain runs took the first found. Cause: signoff sim takes a row's `at`
for every corner it is given. Fix: both name each corner's own temperature with --at.

## CI: still over the core-minute budget with the stability rows at the crossings
Failed: the clean-clone CI run of commit 88504f8 exited 0 (pll SIGNOFF OPEN on its one pending row,
ring SIGNOFF PASS) in 56.5 minutes but counted 224.5 core-minutes against the project's 200. Cause:
the model bench reads Kvco at both window ends of every band on its staircase (64 steps of 16
periods or more, 20 and 16 ns settles), which lengthened each run to 15.3-18.6 minutes at the
sign-off corners, and the two rows at the crossings add two runs. Done: the filter fault now aims
at the one-corner row at ss -40 C (one model run of 11.9 minutes in place of three full ones), and
away from its corner's own supply and temperature the bench stops after the stability figures
(10.2-12.0 minutes). Fix: open; the Kvco steps' settles and the model bench's three sign-off runs
are where to cut next.

