# Run records

Every figure in the README, the datasheet and the design review names one of these runs and says
whether it is a transistor simulation with the ring core **extracted** from its drawn layout
(every other block a schematic), a **schematic** simulation (the kit's models, `libs.tech/combined`,
junction areas and estimated wire loads), or a **model** figure (the Python loop and noise model
on parameters that the model bench measured at that corner). Runs before the ring was drawn say
schematic ring. Machine: 8 cores, ngspice 45, one thread a run.

## The CI run of commit 88504f8 (the stability rows at the crossings, the pump code from the band's count)
`bash .ci/run` on a clean clone of commit 88504f8 (HOME empty, 8 cores, nothing else running):
exit 0 in 3392 s (56.5 minutes); `make test` 234 passed; `signoff/pll.toml` **SIGNOFF OPEN** (spec
50 of 51 in 2536 s, the one open row bandwidth_fast_hot, pending; faults 4 of 4 in 720 s, the filter
fault caught on phase_margin_slow_cold); `signoff/ring.toml` SIGNOFF PASS (DRC, LVS, extraction,
spec 4 of 4, its fault caught, 93 s). **224.5 core-minutes**, over the 200 the project allows;
bench minutes (runs, longest, total): model 6, 18.58, 84.90 (tt 15.27, slow 18.58, fast 16.89; ss
1.71 V −40 °C 11.96, ff 1.89 V 125 °C 10.24, the filter fault's copy at ss −40 °C 11.93); loop 3,
11.98, 32.87; pump 30, 0.87, 20.49; wake 1, 17.07 of 30; lockwin 6, 3.54, 15.44; presc 9.25; ringreg
8.87; spur 7.18; flow 6.16 on two threads; vco 6.11; divstart 4.57; ring 3.04; outbuf 1.46; logic
0.81; standby 0.06. Every run within two thirds of its limit (model 18.58 of 45, wake 17.07 of 30).
Its figures are the README's results table and the datasheet's characteristics; against the run of
34ff87c the loop's power at tt reads 9.49 mW (11.09), the wake row 1.0021 µs (0.7821), the supply
drift 1.924 / 4.845 / 4.516% (2.72 / 5.78 / 3.44), the bandwidth 1.597–2.647 / 1.424–2.948 /
1.741–2.568 MHz with the measured end slopes (1.569–2.610 / 1.412–2.830 / 1.696–2.599 on the
table's), ss 1.71 V −40 °C 1.467–2.493 MHz and 58.51°, ff 1.89 V 125 °C 1.186–3.468 MHz (14 of 32
outside) and 52.74°, the lockable ends at the logic's code 1.916–2.546 / 1.793–2.668 / 2.180–2.660
MHz.

## Stability at the crossings and under the band override (design runs, commits a4747a2 to 70111ff)
`signoff sim signoff/pll.toml model --corner C --at temp=T` (the ring extracted, every other
block a schematic; Kvco at the window's ends the ring's measured local slope), one worktree a
commit, several runs beside each other on the machine.

The rows as they were found (commit a4747a2, the pump code from N and the band; slow and fast from the
same code with the Kvco ends read on a staircase of their own, 20 periods a side):

| figure | tt | slow | fast | ss 1.71 V −40 °C | ff 1.89 V 125 °C |
|---|---|---|---|---|---|
| bandwidth, both ends of every band (MHz) | 1.580–2.426 | 1.417–2.727 | 1.719–2.326 | 1.171–2.498, 5 of 32 under | 1.234–3.722, 16 of 32 outside |
| phase margin, same (°) | 59.67 | 55.95 | 60.15 | 58.08 | 51.95 |
| bandwidth at the lockable ends, the logic's code (MHz) | 1.490–3.517, 5 of 19 over | 1.758–2.261 | 2.140–3.252, 9 of 24 over | 1.382–2.498 | 1.715–4.553 |

After the pump code from the band's count (57210a5), the V→I's input at 105 × 5/0.75 µm with the
filter's C2 at 2 × 2 µm (590230e) and RX at 73 kΩ (70111ff), commit 70111ff:

| figure | tt | slow | fast | ss 1.71 V −40 °C | ff 1.89 V 125 °C |
|---|---|---|---|---|---|
| bandwidth, both ends of every band (MHz) | 1.597–2.647 | 1.424–2.948 | 1.741–2.569 | **1.472–2.492** | 1.186–3.468, 14 of 32 outside |
| phase margin, same (°) | 58.09 | 54.96 | 58.29 | 58.52 | 52.74 |
| bandwidth at the lockable ends, the logic's code (MHz) | 1.916–2.546 | 1.793–2.668 | 2.178–2.660 | 1.737–2.500 | 1.645–3.275, 5 over |
| phase margin there (°) | 58.73 | 57.21 | 57.84 | 58.46 | 54.01 |
| pump code at VC_SET, every band | 1 | 3 | 0 | 3 | 0 |
| relock, N = 16, 20, 24 (µs) | 0.76–0.96 | 0.78–1.06 | 0.72–0.84 | — | — |
| cold lock (µs) | 9.64–10.40 | 9.98–10.88 | 8.26–9.78 | — | — |
| jitter, N = 16, 20, 24 (ps) | — | 4.86–5.45 | — | — | — |
| supply drift at fixed code, vco bench (%) | 1.924 | 4.845 | 4.516 | — | — |
| lowest / highest CLKOUT, vco bench (MHz) | 238.5 / 866.5 | 187.1 / 662.4 | 296.6 / 1127.2 | — | — |

The wake bench at tt on 70111ff (`signoff sim … wake --corner tt`, 1.45 µs after STANDBY falls):
relock 1.0021 µs (the loop undershoots to −157 ps after its +994 ps first error; 0.7821 µs on the
V→I of 79 × 5/0.5 µm); 18.0 minutes of wake run, 21.8 in all, beside `make corners`. On 590230e
(RX 74 kΩ) a sign-off run on a worktree read every row met but the supply drift at slow (6.145%)
and the wake row, whose 1.30 µs run ended 18 edges inside 100 ps; its four faults were caught, the
filter's through phase_margin_slow_cold. The fixed share's three attempts at ff 1.89 V 125 °C and
the V→I's cuts at ss −40 °C are in `doc/failures.md`.

The model bench at ss, 1.89 V, 125 °C on 6d72ac6 (`signoff sim … model --corner slow --at
vdd=1.89`): bandwidth 3.03–7.49 MHz at both ends of every band (all 32 over 3.0), phase margin
19.4–54.6° (28 under 50): the fixed share's loop starves there as at ff 1.89 V 125 °C (3.15–7.84 MHz
and down to 15.6° before the V→I and RX change).

`make corners` on 70111ff: range, band overlap and the divider start hold at every crossing; the
supply drift at fixed code reads 13.94% (ss 1.71 V −40 °C), 18.42% (sf), 10.74% (fs), 3.50% (ff
1.71 V 125 °C), against 14.17 / 22.71 / 10.96 / 4.79% before.

## A CI run with the ring supply's bench, over the budget (commit 2af89a1)
`bash .ci/run` on a clean clone of commit 2af89a1 (HOME empty, 8 cores, nothing else running but
light git commands): exit 0 in 4254 s (70.9 minutes); `make test` 219 passed; pll SIGNOFF PASS
(spec 45 of 45 in 2128 s, faults 4 of 4 in 2007 s, the regulator's planted fault caught), ring
SIGNOFF PASS (DRC, LVS, extraction, spec 4 of 4, its fault caught). 212.9 core-minutes, over the
200 the project allows; bench minutes (runs, longest, total): model 6, 22.78, 91.86 (72.52 in
the run of 7f00ed2 on the same model code and circuits); loop 3, 9.79, 27.91; pump 30, 0.71,
18.51; wake 1, 16.90 of 30; lockwin 6, 3.29, 13.39; presc 3, 3.43, 8.32; ringreg 6, 1.78, 8.03 (new:
three corners and the fault's three); spur 5.80; vco 5.64; divstart 4.34; flow 3.63 on two threads;
ring 2.63; outbuf 1.38; logic 0.78; standby 0.07. Every run within two thirds of its limit (model
22.78 of 45, wake 16.90 of 30). The new rows read as the design runs below (VRING 1.4968–1.4988 /
1.4952–1.4972 / 1.4879–1.4901 V at tt / slow / fast); the other rows as in the run of 34ff87c
(power 11.09 mW, standby 0.1587 mA, wake relock 0.7821 µs at tt).

## The CI sign-off run (commit 34ff87c)
`bash .ci/run` on a clean clone of commit 34ff87c (HOME empty, 8 cores, nothing else running):
`make test` (206 passed), `make layout`, `signoff run -j 6 signoff/pll.toml`, `signoff run -j 6
signoff/ring.toml`. Every bench simulates every deck (no run cache), and the filter fault's copy
runs the model bench again at its three corners. Exit 0 after **3337 s** (55.6 minutes) and
**168.0 core-minutes** with the fault runs, within the 200 budget: `signoff/pll.toml` **SIGNOFF
PASS** (3204 s: spec 40 of 40 items passed in 1913 s, all three faults caught in 1290 s);
`signoff/ring.toml` **SIGNOFF PASS** (97 s: DRC, LVS, extraction, its four rows, its fault
caught). The static phase error's 3-sigma rows read −124.5 / −83.4 / +99.0 ps at their worst
corner (0.5 / 0.9 / 1.3 V; ±150). The code against 837352b's (above): the lock window's third sizing (units 0.75/8, no
MIM, comparator 2/0.5 with 2/0.7 loads, second stage 1.4/0.5), the pump and spur benches with the
lock window's bias held off, the model bench's lock-window offsets and divider step. Figures equal
to the CI run of fecf60a's (the table after this one) to its digits but these:

| row (limit) | tt | slow | fast |
|---|---|---|---|
| power_mw (≤ 14 at tt), E | 11.09 (11.07) | — | — |
| **standby_current** (≤ 0.2 mA at tt, project), E | **0.159** (0.149) | — | — |
| model_agreement (≤ 20%), F and M | 4.38 | 5.92 | 6.45 |
| loop_start_freq (±0.02%), E | −0.00726 | −0.00868 | −0.00877 |
| loop_start_offset (±20 ps), E | −2.18 | −0.57 | +1.83 |
| jitter, N = 16, 20, 24 (≤ 12 ps at slow), M | — | 4.932–5.543 | — |
| relock, each N's own first edge within a VCO period (≤ 2 µs), M | 0.76–0.98 | 0.78–1.08 | 0.74–0.84 |
| cold_lock (stretch ≤ 15 µs), M | 9.10–10.44 | 9.66–10.96 | 8.36–9.90 |
| wake kick: 23 ns after wake; fit; floor (model bench, run to 1.3 µs, fit to 1.2 µs), E | −0.0395%; −0.0335% × e^(−t/0.350 µs); −0.0003% | +0.0817%; +0.0788% × e^(−t/0.411 µs); +0.0089% | +0.0273%; +0.0285% × e^(−t/0.411 µs); +0.0018% |
| **wake_relock_us** (≤ 2, project, tt), E with the logic acting | **0.7821** | — | — |
| spe, every sample (±150 ps), S | −80.23…+32.85 | −106.59…+65.13 | −65.92…+28.73 |
| ref_spur (≤ −35 dBc), E | −61.68 worst | −64.34 | −59.10 |
| lock_window: threshold both sides, ps; wrong PHERR (0), S | 717.4–733.4; 0 | 625.6–658.7; 0 | 715.9–728.3; 0 |

Bench minutes (six runs at a time; limit a run in brackets): model 67.12 in six runs (9.48 /
12.39 / 10.49 at tt / slow / fast, the longest 13.30, of 45; the filter fault's three 34.8), loop
23.68 (8.61 the longest, of 30), pump 16.86 in 30, wake 14.93 at tt (of 30: within two thirds),
lockwin 10.50 in 6, presc 7.15, spur 6.22, vco 5.21, divstart 4.04, flow 3.67 on two threads,
ring 3.09 in 8, outbuf 1.12 in 30, logic 0.66, standby 0.06. The wall time is over the 30 minutes
CI aims at and the architecture's 40: the wake bench starts after every locked row's bench (17
minutes in), and the faults stage, after the rows, holds the model bench's three corners again.

After it, a clean clone of 7f00ed2 (records, comments and one line break in `benches/blocks.py`
after 34ff87c) ran `bash .ci/run` to exit 0 as well: 3859 s (64.3 minutes), 188.2 core-minutes,
`signoff/pll.toml` SIGNOFF PASS (spec 40 of 40 in 2266 s, faults 3 of 3 in 1441 s),
`signoff/ring.toml` SIGNOFF PASS. Bench minutes: model 72.52 (longest 14.98 of 45), loop 24.16,
pump 20.16, wake 19.32 of 30 (within two thirds by 0.7 minutes, against 14.93 on the same code in
the run above: the wake bench's margin is thin and varies with the machine), lockwin 11.45, presc
8.34, spur 6.71, vco 5.77, divstart 4.88, flow 4.26, ring 3.96, outbuf 1.44, logic 0.86, standby 0.09.

## A CI run with every deck simulated, over the budget (commit 837352b)
`bash .ci/run` on a clean clone of commit 837352b (HOME empty, 8 cores; a lock-window mismatch
job of two ngspice runs beside it for most of the run): the run cache removed, so every bench
simulates every deck and the filter fault's copy runs the model bench again at its three corners;
the model bench's wake kick run to 1.3 µs after wake and fitted to 1.2 µs; the wake bench's run
after STANDBY 1.30 µs at tt. `make test` (206 passed), `make layout`, `signoff/pll.toml`
**SIGNOFF PASS** (3580 s: spec 40 of 40 items passed in 2326 s, all three faults caught in
1253 s), `signoff/ring.toml` **SIGNOFF PASS** (81 s). 3699 s (61.7 minutes) and **206.5
core-minutes**, over the 200 budget: model 75.54 in six runs (12.22 / 16.47 / 13.32 at tt / slow /
fast; the filter fault's three 33.5), pump 29.58 in 30, loop 29.17 (10.66 the longest, of 30), wake
15.02 at tt (of 30), lockwin 11.94 in 6, presc 10.34, spur 9.10, vco 6.57, divstart 5.16, flow
4.53 on two threads, ring 2.68, outbuf 1.60, logic 0.68, standby 0.07. Every row's figure equals the
CI run of fecf60a's to the digits of the table below but the wake kick, which the shorter run and
fit move: −0.0396% 23 ns after wake, −0.0335% × e^(−t/0.350 µs), floor −0.0004% (tt); +0.0817%,
+0.0788% × e^(−t/0.411 µs), +0.0089% (slow); +0.0266%, +0.0279% × e^(−t/0.411 µs), +0.0018%
(fast); the model's relock with it reads the same 0.76–0.98 / 0.80–1.08 / 0.74–0.84 µs. The
wake_relock_us row read 0.7821 µs (wake run 12.41 minutes).
What followed (`doc/failures.md`): the pump and spur benches hold the lock window's bias off (its
decode gates still load UP and DN; its integrators idle), the model bench's lock-window offsets
span 400–1300 ps and its divider runs take the loop deck's 20 ps step. Design runs of the pump
and spur benches with the lock window's bias off, at every corner, four pump samples at a time
beside three spur runs: static phase error −80.44…+33.00 / −106.15…+65.30 / −65.73…+28.95 ps
(tt / slow / fast; −80.52…+33.08, −106.72…+65.02, −66.19…+28.75 with the biased cell in the run
above), reference spur −61.73 / −64.46 / −59.03 dBc worst (−61.74, −64.41, −59.05); pump 19.87
core-minutes for the 30 runs (29.58), spur 8.02 (9.10).

## An earlier CI sign-off run (commit fecf60a)
`bash .ci/run` on a clean clone of commit fecf60a (HOME empty, 8 cores; two design runs of one or
two ngspice processes each beside it throughout): `make test` (209 passed), `make layout`, `signoff
run -j 6 signoff/pll.toml`, `signoff run -j 6 signoff/ring.toml`. Exit 0 after 2825 s (47.1
minutes), 170.7 core-minutes with the fault runs: `signoff/pll.toml` **SIGNOFF PASS** (2706 s:
spec 40 of 40 items passed in 2483 s, all three faults caught in 222 s); `signoff/ring.toml`
**SIGNOFF PASS** (83 s: DRC, LVS, extraction, its four rows, its fault caught). The code against
ac681cd's: the spur bench takes a spread of its periods' ripples under 5 µV as the solver's and
reports the largest period (`doc/failures.md`); records. Its figures equal the CI run of ac681cd's
(below) to the digits shown, except the spur at fast, jitter at slow 4.931–5.541 ps (4.930–5.540)
and the wake kick's floor at tt and fast (+0.0001 and +0.0007%): the extracted ring's elements
came out of Magic in another order.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock, tail_pp_ps (≤ 20), F | 3.288 | 4.450 | 0.308 |
| lock_freq (±0.1%), F | 0.0009 | 0.0012 | 0.0001 |
| power_mw (≤ 14 at tt), E | 11.07 | — | — |
| model_agreement (≤ 20%), F and M | 4.38 | 5.92 | 6.45 |
| loop_start_freq (±0.02%), E | −0.00730 | −0.00869 | −0.00837 |
| loop_start_offset (±20 ps), E | −2.18 | −0.58 | +1.45 |
| loop_settle_start (≤ 20 ps), F | 4.51 | 10.12 | 0.83 |
| loop_settle_start_freq (±0.02%), F | +0.0012 | +0.0034 | −0.0003 |
| bandwidth (1.3–3.0 MHz), M | 1.569–2.610 | 1.412–2.830 | 1.696–2.599 |
| phase_margin (≥ 50°), M | 58.52–63.54 | 55.10–64.90 | 58.99–61.61 |
| jitter, N = 16, 20, 24 (≤ 12 ps at slow), M | — | 4.931–5.541 | — |
| relock, each N's own first edge within a VCO period (≤ 2 µs), M | 0.76–0.98 | 0.80–1.08 | 0.74–0.84 |
| cold_lock (stretch ≤ 15 µs), M | 9.10–10.44 | 9.66–10.96 | 8.36–9.90 |
| wake kick: 23 ns after wake; fit; floor (model bench), E | −0.0405%; −0.0337% × e^(−t/0.375 µs); +0.0001% | +0.0817%; +0.0785% × e^(−t/0.402 µs); +0.0096% | +0.0248%; +0.0273% × e^(−t/0.392 µs); +0.0007% |
| **wake_relock_us** (≤ 2, project, tt), E with the logic acting | **0.782** | — | — |
| **standby_current** (≤ 0.2 mA at tt, project), E | **0.149** | — | — |
| range_low / range_high (≤ 400 / ≥ 600 MHz), E | 241.46 / 868.47 | 188.82 / 663.72 | 302.04 / 1131.2 |
| band_overlap (≥ 25%), E | 180.1 | 72.6 | 325.4 |
| presc_headroom (≥ 10%), E | 136.1 | 149.4 | 121.9 |
| duty, every sample (48–52%), S | 49.78–50.40 | 50.00–50.95 | 49.88–50.29 |
| spe, every sample (±150 ps), S | −80.52…+33.08 | −106.72…+65.02 | −66.19…+28.75 |
| ref_spur (≤ −35 dBc), E | −81.44…−61.74 | −73.10…−64.41 | −89.59…−59.05 |
| lock_window: threshold both sides, ps; wrong PHERR (0), S | 708.4–717.7; 0 | 650.4–658.7; 0 | 728.2–769.8; 0 |
| divider_modulus (0), S (a 1.2 GHz source, no ring) / divider_start (≤ 1), E | 0 / 0.855 | 0 / 0.826 | 0 / 0.849 |
| **supply_drift** (≤ 6%, project), E | 2.72 | **5.78** | 3.44 |
| logic_bench / logic_checks / logic_reset | 0 / 368 / 0 | | |
| flow: setup / hold slack (≥ 0 ns), route / antenna violations (0) | 2.769 / 0.172 (the worse corner of each); 0 / 0 | | |

Bench minutes (six runs at a time, CI's table; limit a run in brackets): model 13.26 / 16.61 /
14.60 (tt / slow / fast; 45), loop 9.72 / 9.69 / 10.62 (30), wake 18.89 at tt (30), pump 26.84 in
30 runs, lockwin 10.75 in 6, presc 8.26 in 3 (longest 3.32), spur 7.89 in 3 (2.89), vco 5.76 in 3,
divstart 4.55 in 3, flow 3.86 on two threads, ring 2.69 in 8, outbuf 1.22 in 30, logic 0.69,
standby 0.06. The wake run, at 18.89 of its 30 minutes, is the one bench near two thirds of its
limit (20 minutes); it read 15.8 minutes with nothing beside the CI run (ac681cd's).

## An earlier CI sign-off run (commit ac681cd)
`bash .ci/run` on a clean clone of commit ac681cd: exit 1 after 2631 s (43.9 minutes, two stopped
runs' processes beside it for its first minutes), 164.8 core-minutes: `signoff/pll.toml` SIGNOFF
FAIL, spec 39 of 40 items passed, the one error ref_spur at fast, whose bench stopped on its own
settling test at 0.5 V (periods 8.52, 5.77, 5.66 µV; `doc/failures.md`); all three faults caught;
`signoff/ring.toml` DRC, LVS and extraction passed. Every other figure is in the table above. The
code against e797dad's: the fixed share rebalanced toward MR3, the lock window's ratio timing and
its rebuilt fault, the model's relock at each N's own first DIV edge (two more divider runs a
corner in the model bench), the wake bench's N. Two runs before it on this line were stopped by
hand (d9ce1c3, without the lock window's change, and 669d95a, whose planted fault left the lockwin
bench without a figure, which the sign-off does not count as a catch); no figure of theirs is used.
The project's CI run of 21581a7 (the same circuits, records after ac681cd) passed its spur at fast
and failed only because the pending list still held the row.

## An earlier CI sign-off run (commit e797dad)
`bash .ci/run` on a clean clone of commit e797dad (HOME empty, 8 cores; a wake run beside it for
its first six minutes): `make test` (204 passed), `make layout`, `signoff run -j 6
signoff/pll.toml`, `signoff run -j 6 signoff/ring.toml`. Exit 0 after **2046 s** (34.1 minutes):
`signoff/pll.toml` SIGNOFF OPEN (1933 s: rows 1773 s, faults 160 s) with one listed item
(supply_drift 8.05% at slow), all three faults caught; `signoff/ring.toml` SIGNOFF PASS (87 s).
The code against 62aa3da's: the pump's VDUM buffer at a twelfth in standby, the wake bench in CI
at tt (wake_relock_us), the flow bench, the model's relock over the divider start's spread, the
spur bench's vntol, the oscillator bench's rounded stops.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock, tail_pp_ps (≤ 20), F | 4.262 | 6.655 | 0.996 |
| lock_freq (±0.1%), F | 0.0011 | 0.0017 | 0.0003 |
| power_mw (≤ 14 at tt), E | 11.04 | — | — |
| model_agreement (≤ 20%), F and M | 4.95 | 6.74 | 5.87 |
| loop_start_freq (±0.02%), E | −0.00226 | −0.00429 | −0.00300 |
| loop_start_offset (±20 ps), E | −2.39 | −1.20 | −12.57 |
| loop_settle_start (≤ 20 ps), F | 4.92 | 10.60 | 2.44 |
| loop_settle_start_freq (±0.02%), F | 0.0015 | 0.0061 | 0.0005 |
| bandwidth (1.3–3.0 MHz), M | 1.579–2.604 | 1.363–2.670 | 1.716–2.660 |
| phase_margin (≥ 50°), M | 58.55–63.51 | 56.43–65.07 | 58.70–61.60 |
| jitter, N = 16, 20, 24 (≤ 12 ps at slow), M | — | 4.862–5.446 | — |
| relock, the wake kick and the first edge within a VCO period (≤ 2 µs), M | 0.88–1.36 | 0.82–1.58 | 0.82–1.10 |
| cold_lock (stretch ≤ 15 µs), M | 9.80–10.48 | 10.34–11.14 | 8.40–9.78 |
| wake kick: 23 ns after wake; fit; floor (model bench), E | −0.0707%; −0.0614% × e^(−t/0.312 µs); −0.0002% | −0.0222%; −0.0322% × e^(−t/0.096 µs); +0.0071% | +0.0061%; +0.0071% × e^(−t/0.383 µs); +0.0007% |
| **wake_relock_us** (≤ 2, project, tt), E with the logic acting | **0.862** (model with the run's own first edge 0.62; over the spread 0.98) | — | — |
| **standby_current** (≤ 0.2 mA at tt, project), E | **0.155** | — | — |
| range_low / range_high (≤ 400 / ≥ 600 MHz), E | 241.88 / 868.75 | 192.43 / 666.55 | 297.87 / 1127.9 |
| band_overlap (≥ 25%), E | 179.1 | 63.9 | 334.0 |
| presc_headroom (≥ 10%), E | 136.1 | 149.4 | 122.0 |
| duty, every sample (48–52%), S | 49.78–50.40 | 50.00–50.95 | 49.88–50.29 |
| spe, every sample (±150 ps), S | −82.52…+31.12 | −109.05…+62.83 | −67.19…+27.56 |
| ref_spur (≤ −35 dBc), E | −81.94…−62.00 | −73.65…−64.74 | −89.41…−59.13 |
| lock_window / divider_modulus / divider_start (0 / 0 / ≤ 1), E | 0 / 0 / 0.861 | 0 / 0 / 0.833 | 0 / 0 / 0.824 |
| supply_drift (≤ 6%, project), E | 4.75 | **8.05** (listed) | 1.19 |
| logic_bench / logic_checks / logic_reset | 0 / 368 / 0 | | |
| flow: setup / hold slack (≥ 0 ns), route / antenna violations (0) | 2.769 / 0.172 (the worse corner of each); 0 / 0 | | |

The 3-sigma rows of duty (worst 51.29% at slow, 600 MHz) and static phase error (worst −127.5 ps
at slow, 0.5 V) are met at every corner. The static phase error's samples moved against 62aa3da's
(−104.6 ps there) with the pump's new devices; without mismatch the pump is unchanged (the pump's
keepers section below). The ten cycles' first offset at fast moved from +3.0 to −12.6 ps: their
start is calibrated with the pump off, where the VDUM buffer now runs at a twelfth.

Bench minutes (six runs at a time): model 38.02 (six runs; 13.72 the longest, of its 45), loop 20.89
(7.52 of 30), pump 16.26, **wake 12.54** (one run at tt, of its 30; the blocks and the calibration
came from the run cache after the loop bench), lockwin 7.58, presc 7.57, spur 5.61, vco 5.37,
divstart 4.01, **flow 3.34 on two threads**, ring 2.89, outbuf 1.21, logic 0.67, standby 0.06:
**129.4 core-minutes** with the fault runs, within the 200 budget, every run within two thirds of
its limit. The wall time is over the 30 minutes CI aims at: the wake bench, started among the
last, ran to the end of the rows' stage. This machine ran the benches about 1.4 times faster than
on the day of 62aa3da's run (the same model bench took 19.46 minutes at slow there).

A clean clone of the later commit 4e8ba8a (records, the layout plots' shared helper, comments, the
model's relock checking its parameters, a model test; CI's folder this time with capitals) ran
`bash .ci/run` to exit 0 as well: 2077 s (34.6 minutes), 132.0 core-minutes (wake 12.74 of 30,
model 13.82 of 45, loop 8.51 of 30, flow 3.61 on two threads), make test 205 passed, the same
verdicts and every row's value the same except bandwidth, phase margin and jitter within 0.01 MHz,
0.03° and 0.002 ps (their extremes unchanged); wake_relock_us 0.862 µs.

## An earlier CI sign-off run (commit 62aa3da)
`bash .ci/run` on a clean clone of commit 62aa3da (HOME empty, 8 cores; one `make wake` run on the
machine for its first minutes): `make test` (204 passed), `make layout`, `signoff run -j 6
signoff/pll.toml`, `signoff run -j 6 signoff/ring.toml`. Exit 0 after **1877 s** (31.3 minutes):
`signoff/pll.toml` SIGNOFF OPEN (1730 s: rows 1546 s, faults 183 s) with the six listed items only
(the four flow rows, supply_drift 8.05% at slow, standby_current 0.213 mA at tt), all three faults
caught; `signoff/ring.toml` SIGNOFF PASS (116 s). The code against 9dc28bc's: the ring bias's
standby change, the standby bench, the model's wake kick, the search's lean, the staircases'
longer bottom steps, 100 edges after the settling run's step, the wake bench outside the rows.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock, tail_pp_ps (≤ 20), F | 4.263 | 6.661 | 1.001 |
| lock_freq (±0.1%), F | 0.0011 | 0.0017 | 0.0003 |
| power_mw (≤ 14 at tt), E | 11.04 | — | — |
| model_agreement (≤ 20%), F and M | 4.955 | 6.754 | 5.868 |
| loop_start_freq (±0.02%), E | −0.0010 | −0.00418 | −0.00225 |
| loop_start_offset (±20 ps), E | −2.39 | −1.20 | +3.00 |
| loop_settle_start (≤ 20 ps), F | 4.92 | 10.60 | 2.48 |
| loop_settle_start_freq (±0.02%), F | 0.0015 | 0.0061 | 0.0006 |
| bandwidth (1.3–3.0 MHz), M | 1.579–2.604 | 1.363–2.670 | 1.716–2.660 |
| phase_margin (≥ 50°), M | 58.55–63.51 | 56.43–65.07 | 58.70–61.60 |
| jitter, N = 16, 20, 24 (≤ 12 ps at slow), M | — | 4.863–5.447 | — |
| relock with the wake kick (≤ 2 µs), M | 0.62–1.22 | 0.40–1.42 | 0.54–1.00 |
| cold_lock (stretch ≤ 15 µs), M | 9.80–10.48 | 10.34–11.14 | 8.40–9.78 |
| wake kick: 23 ns after wake; fit; floor (model bench), E | −0.0707%; −0.0614% × e^(−t/0.312 µs); −0.0002% | −0.0222%; −0.0322% × e^(−t/0.096 µs); +0.0071% | +0.0059%; +0.0068% × e^(−t/0.383 µs); +0.0007% |
| standby_current (≤ 0.2 mA at tt, project), E | 0.2131 (missed, listed) | — | — |
| logic_bench / logic_checks / logic_reset | 0 / 368 / 0 | | |
| range, overlap, presc headroom, duty, spe, spur, lock window, modulus, divider start, supply drift | as in 9dc28bc's run within 0.05 MHz, 0.05% and 0.05 dB | | |

Bench minutes (six runs at a time): model 53.68 (six runs; 19.46 at slow, the longest, of its 45:
the wake kick adds about 5.5 minutes a corner; the fault's three from the cache), loop 32.00
(longest 11.64 of 30), pump 23.37, presc 11.26, lockwin 9.79, spur 7.72, vco 7.26, divstart 5.15,
ring 3.78, outbuf 1.52, logic 0.77, standby 0.07: **156.4 core-minutes** with the fault runs,
within the 200 budget, every run within two thirds of its limit.

## A CI run that failed (commit 4d28de3)
`bash .ci/run` on a clean clone of 4d28de3 (the pump's keepers, the standby and wake rows, the
flow bench), HOME empty, 8 cores, with one wake run beside it for its first 10 minutes: exit 1
after 1966 s, 126.9 core-minutes (model 36.81 in six runs, the longest 13.48; loop 20.66; pump
16.77; wake 11.59; flow 3.57 on two threads). `signoff/pll.toml` SIGNOFF FAIL on two rows that gave
no value: ref_spur at fast (the 0.5 V ripple's periods disagreed at a few µV) and wake_relock_us
(the compiled logic's path lost its capitals); both in `doc/failures.md`. Every other row as the
CI run of 62aa3da within its run-to-run spread, except: standby_current 0.155 mA (met), the four
flow rows met (setup 2.769 ns, hold 0.172 ns, 0 and 0), static phase error with mismatch
−109.05…+62.83 ps at slow (−127.5 ps the worst 3-sigma; the samples now draw for the pump's new
devices) and the ten cycles' first offset at fast −12.6 ps (+3.0 before; ±20). Every fault caught;
`signoff/ring.toml` SIGNOFF PASS.

## A CI run that failed (commit 301a2a1)
`bash .ci/run` on a clean clone of 301a2a1 (the ring bias's standby change, the standby bench,
the model's wake kick, the search's lean, the wake bench outside the rows), with one wake run of
`make wake` beside it: exit 1 after 1822 s, 148.4 core-minutes (model 50.40 in six runs, the
longest 19.16 at slow; loop 26.23; pump 25.44; standby 0.05). `signoff/pll.toml` SIGNOFF FAIL on one
row not listed: the settling run's start at slow, 20.0104 ps against 20 (`doc/failures.md`);
standby_current 0.213 mA at tt, listed; every fault caught; `signoff/ring.toml` SIGNOFF PASS.

## An earlier CI sign-off run (commit 9dc28bc)
`bash .ci/run` on a clean clone of commit 9dc28bc (HOME empty), started at 15:24 with nothing else
running on the machine: `make test` (189 passed), `make layout`, `signoff run -j 6
signoff/pll.toml` and `signoff run -j 6 signoff/ring.toml`. Exit 0 after **1622 s** (27.0
minutes) on 8 cores: `signoff/pll.toml` SIGNOFF OPEN (1501 s: rows 1324 s, faults 177 s) with the
five listed items only (the four flow rows, supply_drift at slow), `signoff/ring.toml` SIGNOFF PASS
(91 s). All three faults of `signoff/pll.toml` were caught: the filter's R paralleled (bandwidth
0.84-1.01 MHz at slow, as low at tt and fast), the lock window's retiming flop on REF, the logic's
activity bit; the ring's layout fault by LVS.

Every row's figure equals the CI run of 6f9782a's below, except the jitter at slow, 4.8817-5.4727
ps (5.4738 there), and relock at tt, 0.58-1.22 us (0.56 there, one reference cycle apart). The
ring's table moves by up to 5e-5 between two runs of the same deck on two extractions of the same
layout (the model bench at tt of this run against a design run of 1caec8b's code that day), within
ngspice's reltol of 1e-4; relock counts whole reference cycles.
The benches' code differs from 6f9782a's in the noise bench's filter check (the resistor's
.noise against 4kT of its own share of R: 0.9995 and 0.9996 at slow), the Kvco staircase (20
periods a side after 12 ns, was 40 after 20 ns: kvco_meas_mhz_v within 1.4% of the old at tt), and
the run cache: `benches/blocks.py` and `benches/noise.py` run each ngspice deck through
`benches/simcache.py`, which keys the deck by its text with the project's includes inlined, the
subcircuits that no instance reaches left out, comments dropped and ngspice's version, and reuses
the outputs of an earlier run with the same key from `build/simcache/`. In a fault's copy only the
decks whose circuit the patch reaches run again: under the filter fault the model bench re-ran the
filter, the pump's DC sweeps and the filter's noise deck, and took the ring's staircases, the PFD,
the divider and the rest of the noise budget from the rows' runs (0.12-0.25 minutes a corner
against 8.1-11.7).

Bench minutes (`benches/run_minutes.py`, each run from its first command line to its last file, six
runs at a time): model 29.25 (six runs: 8.11 / 11.73 / 8.88 at tt / slow / fast, the fault's three
0.12-0.25; limit 45), loop 28.64 (9.17 / 8.74 / 10.72; limit 30), pump 23.71 (30 samples, longest
0.95), lockwin 10.63 (six runs, longest 2.33), presc 9.67, spur 9.04, divstart 6.59, vco 6.44, ring
3.02, outbuf 1.43, logic 0.87: **129.3 core-minutes** in all with the fault runs, within the 200
budget, and every run within two thirds of its limit. The same benches took about half their
minutes of the CI run of 6f9782a (pump 23.7 against 43.3 for the same 30 samples), so the machine
differs between runs: an ngspice run of the pump deck took 38 s alone, 44 s with four at once and
52 s with eight on this machine that day. The CI run of 1caec8b on the project's CI machine (four
runs at a time) took 4296 s for `signoff/pll.toml`'s rows alone and did not finish within its 120
minutes (its fault runs repeated the model bench in full); CI now runs six at a time.

## An earlier CI sign-off run (commit 6f9782a)
`bash .ci/run` on a clean clone of commit 6f9782a (HOME empty), started at 10:52 with nothing else
running on the machine: `make test` (186 passed), `make layout`, `signoff run -j 4
signoff/pll.toml` and `signoff run -j 4 signoff/ring.toml`. The loop rows are the two-run form,
both runs started in lock on their own deck: the settling run (F: ring, prescaler, counter,
divide-by-2 and output buffer as stand-ins fitted at the corner, every other block on transistors)
leads twelve edges, steps REF 1 ns later and runs 80 edges after it; the ten cycles of the whole
transistor PLL (E) start from two open-loop calibration runs. Values from its `spec/values.csv`,
min..max over every value printed at the corner; the marks as in the README.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock, tail_pp_ps (≤ 20), F | 7.865 | 11.001 | 2.440 |
| lock_freq, fout_err_pct (±0.1), F | 0.0021 | 0.0030 | 0.0006 |
| power_mw (≤ 14 at tt), E | 11.04 | — | — |
| model_agreement, model_err_pct against the settling run (≤ 20), F and M | 5.02 | 6.92 | 5.83 |
| loop_start_freq, cal_freq_pct (±0.02, project), E | −0.00117 | −0.0069 | −0.00369 |
| loop_start_offset, start_phase_err_ps (±20, project), E | −2.53 | −1.20 | +2.73 |
| loop_settle_start, pre_step_phase_ps (≤ 20, project), F | 11.39 | 19.995 | 4.70 |
| loop_settle_start_freq, pre_step_freq_pct (±0.02, project), F | 0.0015 | 0.0061 | 0.0008 |
| calibrated lock voltage, against the ring table's (2 runs each), E | 0.96241 V, −7.89 mV | 0.91903 V, −7.55 | 0.95258 V, −7.20 |
| ten cycles: count_err, correction sign, E | 0 in all ten, right | same | same |
| pump code at every band, M | 1 | 3 | 0 |
| bandwidth, bw_mhz, 32 values (1.3–3.0), M | 1.580–2.597 | 1.372–2.661 | 1.720–2.659 |
| phase_margin, pm_deg (≥ 50), M | 58.60–63.51 | 56.49–65.04 | 58.71–61.60 |
| jitter, jitter_ps, N = 16, 20, 24 (≤ 12 at slow), M | — | 4.882–5.473 | — |
| relock, relock_us (≤ 2), M | 0.56–1.22 | 0.40–1.42 | 0.54–1.02 |
| cold_lock (stretch ≤ 15), M | 9.80–10.46 | 10.32–11.14 | 8.38–9.78 |
| range_low / range_high, MHz (≤ 400 / ≥ 600), E | 241.9 / 868.8 | 192.5 / 666.6 | 297.9 / 1127.9 |
| band_overlap, % (≥ 25), E | 179.1–918.5 | 63.85–542.8 | 334.0–1448 |
| presc_headroom, % (≥ 10), E | 136.1 | 149.4 | 122.0 |
| duty, %, every frequency and sample (48–52), S | 49.78–50.40 | 50.00–50.95 | 49.88–50.29 |
| spe, ps, every voltage and sample (±150), S | −76.65–26.99 | −104.6–61.54 | −60.21–24.25 |
| ref_spur, dBc (≤ −35), E | −81.84 to −61.97 | −73.67 to −64.78 | −95.79 to −59.19 |
| logic_bench / logic_checks / logic_reset | 0 / 352 / 0 | | |
| lock_window, divider_modulus (project rows, 0), S and E | 0, 0 | 0, 0 | 0, 0 |
| divider_start, VCO periods (project row, ≤ 1), E | 0.861 | 0.833 | 0.824 |
| supply_drift, % (project row, ≤ 6), E | 4.752 | 8.052 (missed, listed) | 1.192 |

The rows took 3549 s and ended OPEN with five items, all in `signoff/pending`: the four flow rows
and supply_drift at slow. At slow the settling run's start reads 19.995 ps against its row's 20:
its tail has not settled by its last 20 edges (still about 0.5 ps an edge towards the −29 ps its
lead reached), so the final value it is held to lies 20 ps from the lead's end.

Bench minutes of the rows (`benches/run_minutes.py`, each run from its first command line to its
last file, four runs at a time): loop 62.3 (three runs, longest 22.0: over two thirds of its 30
minutes), model 59.4 (23.4), pump 43.3 (30 samples), presc 17.8, spur 13.9, vco 10.9, divstart
9.5, lockwin 8.3, outbuf 2.3, logic 0.8: **228.6 core-minutes** for the rows alone, over the 200
budget on this machine. The same benches took 1.6 to 2.4 times their minutes of the CI run of
bc8143a with eight runs at a time there (pump 43.3 against 26.0, vco 10.9 against 6.8, spur 13.9
against 6.9), and the rows' own additions are the loop's start calibration (3.5–4.3 minutes a
corner) and the model's Kvco staircase (about 4 minutes a corner).

The run ended with exit 1 after 6705 s (111.8 minutes; `signoff/pll.toml` 6488 s): SIGNOFF FAIL
for `signoff/pll.toml` because the filter fault was not caught (the model bench errored at slow in
its noise check, `doc/failures.md`); the lock window fault and the logic fault were caught;
`signoff/ring.toml` SIGNOFF PASS (170 s). 329.1 core-minutes in all with the fault runs.

## An earlier CI sign-off run (commit bc8143a)
`bash .ci/run` on a clean clone of commit bc8143a (HOME empty), which runs `make test` (174
tests passed), `make layout` (the ring drawn and extracted), `signoff run signoff/pll.toml` and
`signoff run signoff/ring.toml`: every bench at tt, slow and fast, ten fixed-seed mismatch samples
where a row has samples, the ring core extracted from its layout in every bench that holds it.
The loop rows are the two-run form (a settling run with the ring and dividers fitted at the corner
and every other block on transistors, from lock with a 1 ns reference step; then ten reference
cycles of the whole transistor PLL, the ring extracted, started in lock). Values from its
`spec/values.csv`, min..max over every value printed at the corner. E: transistors with the ring
extracted, every other block a schematic; S: no ring in the bench; M: model on blocks measured
with the ring extracted. Nothing else ran on the machine during it.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock, tail_pp_ps (≤ 20), E | 2.543 | 4.452 | 0.090 |
| lock_freq, fout_err_pct (±0.1), E | 0.0007 | 0.0012 | 0.0001 |
| power_mw (≤ 14 at tt), E | 11.06 | — | — |
| model_agreement, model_err_pct (≤ 20), E and M | 5.53 | 5.11 | 5.03 |
| pump code at every band, M | 1 | 3 | 0 |
| bandwidth, bw_mhz, 32 values (1.3–3.0), M | 1.695–2.586 | 1.496–2.615 | 1.959–2.708 |
| phase_margin, pm_deg (≥ 50), M | 58.67–63.21 | 56.87–64.55 | 58.47–61.27 |
| jitter, jitter_ps, N = 16, 20, 24 (≤ 12 at slow), M | — | 4.96–5.44 | — |
| relock, relock_us (≤ 2), M | 0.36–1.22 | 0.40–1.42 | 0.54–1.00 |
| cold_lock (stretch ≤ 15), M | 14.04–14.76 | 14.62–15.04 | 12.60–14.08 |
| range_low / range_high, MHz (≤ 400 / ≥ 600), E | 241.9 / 868.8 | 192.5 / 666.6 | 297.9 / 1127.9 |
| band_overlap, % (≥ 25), E | 179.1–918.5 | 63.85–542.8 | 334.0–1448 |
| presc_headroom, % (≥ 10), E | 136.1 | 149.4 | 122.0 |
| duty, %, every frequency and sample (48–52), S | 49.78–50.40 | 50.00–50.95 | 49.88–50.29 |
| spe, ps, every voltage and sample, at the corner's pump code (±150), S | −76.65–26.99 | −104.6–61.54 | −60.21–24.25 |
| ref_spur, dBc (≤ −35), E | −81.84 to −61.97 | −73.67 to −64.78 | −95.79 to −59.19 |
| logic_bench / logic_checks / logic_reset | 0 / 295 / 0 | | |
| lock_window, divider_modulus (project rows, 0), S and E | 0, 0 | 0, 0 | 0, 0 |
| divider_start, VCO periods (project row, ≤ 1), E | 0.861 | 0.833 | 0.824 |
| supply_drift, % (project row, ≤ 6), E | 4.752 | 8.052 (missed, listed) | 1.192 |
| ring configuration: ring_range_low / ring_range_high, MHz, E | 241.65 / 868.69 | 192.32 / 666.43 | 297.46 / 1128.3 |
| ring configuration: ring_overlap, %, E | 178.9 | 63.72 | 333.75 |

The 3-sigma rows (duty at 600, 500, 400 MHz; static phase error at 0.5, 0.9, 1.3 V) were met at
every corner in this run (worst: duty 51.29% at 600 MHz, static phase error −121.4 ps at 0.5 V,
both slow). Run 2 of the loop at every corner: count_err 0 in all ten periods,
correction_sign_ok 1. `signoff/pll.toml` ended SIGNOFF OPEN: the five items open are the four
flow rows and supply_drift, all in `signoff/pending`; both faults were caught (2 of 2).
`signoff/ring.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the ring bench at every corner, the
layout fault caught by LVS).

Bench minutes of this run (`benches/run_minutes.py`, from each run folder's first command line
to its last file, one thread a run, 8 cores): model 49.4 (6 runs: three for the rows, three for the
circuit fault; longest 11.5), loop 45.2 (15.9), pump 26.0 (30 samples), presc 11.3, spur 6.9, vco
6.8, divstart 5.3, lockwin 5.1, ring 3.3 (the ring configuration), outbuf 2.0, logic 0.7:
**161.8 core-minutes**, within the 200 budget. `signoff/pll.toml` took 1705 s, of which the
circuit fault's three model runs took about 590 s after the rows' runs; the whole CI run took
1836 s (30.6 minutes). The ring's own extraction for simulation (parallel devices merged) is what
brought the drawn ring's benches into the budget: the model bench took 22.5–33.5 minutes a corner
on the unmerged netlist and 5.9–9.4 on the merged one.

A clean clone of commit 9764a75 (documents and the pending list's own rows after bc8143a) ran
green as well: SIGNOFF OPEN with the same five items, both faults caught, the ring SIGNOFF PASS,
164.8 core-minutes, 1941 s (32.4 minutes).

The CI run of commit 403d910 before it (the same design; bc8143a adds documents and recasts two
layout passes as procedures and the posts' environment reading, with the same extraction) was also
green: the same figures but for jitter in the fourth digit (4.9623–5.4432 ps) and one spur value
(−69.40 against −69.38 dBc at tt), 176.9 core-minutes and 2049 s (34.2 minutes).

The CI run before that (commit 66186fd, 1300 s) ended SIGNOFF FAIL on two items that were the
benches' own: the spur bench's ripple at fast had not settled, and the filter fault's patch no
longer applied (`doc/failures.md`, both fixed in 403d910). Its other figures equal the ones above.

The CI run of commit fe14e83, on the schematic ring (170.0 core-minutes, 26.6 minutes, SIGNOFF
OPEN with the same five items), read: lock 1.98 / 4.88 / 0.53 ps, power 5.51 mW, bandwidth
1.372–2.814 MHz, phase margin 59.17–64.60°, jitter 8.84–9.64 ps, range 182.2–354.8 / 641.1–1069
MHz, least overlap 33.87%, supply drift 6.018% at slow. Its prescaler minutes (31.7) were counted
from the decks' copy times; the count starts at each run's first command line since.

The CI run before it (commit 357c373, 1862 s) missed the lock row at fast (22.9 ps): the settling
run's phase error carried a beat of about 20 ps every seven or eight cycles between its 50 ps
largest time step and the stand-in divider's edges, where the whole transistor loop at fast
settles to 0.16 ps. The settling run's largest step has been 25 ps since; its settling runs take
4.3–4.9 minutes against 2.7. That run counted 213.2 core-minutes, of which 10.3 were the logic
fault's wrapper folder, whose span held its inner run and its wait for a core (see the cuts below).

## The main job on a clean clone
`make lock` on a fresh clone of commit be45115 with an empty HOME, alongside `make corners` (three
runs): it installed the Python packages, drew and extracted the ring, ran the loop bench at tt
through `signoff sim` (every loop row met) and drew `doc/plots/lock_tt.png`: exit 0 in 922 s
(15.4 minutes).

Earlier, on the schematic ring:
`make lock` on a fresh clone of commit 357c373 with an empty HOME, as a new user would run it
(alongside the CI run's last 17 minutes): it installed the Python packages, ran the loop bench at
tt through `signoff sim` (every loop row met) and drew `doc/plots/lock_tt.png`: exit 0 in 749 s
(12.5 minutes).

## Design runs on the drawn ring with the local Kvco and the new search (commit 0207905's code)
The model takes f and Kvco from one smooth curve of ln f, Kvco its local derivative (design
review R30), reads the ring's table at the loop's 20 ps step and loads, and checks the filter's
noise on one circuit (R32); the band search counts its first three steps over 16, 32 and 32
cycles, then W = 64, with a repair step; the lock detector sees DIV stop (R28); the loop bench
calibrates each transistor loop's start on its own deck (R27). All on this machine (8 cores) with
three to ten other runs at once. E, M and S as in the CI run above.

### Model bench (`make params`)
`signoff sim signoff/pll.toml model --corner C` at tt, slow and fast, three runs side by side, on
the working tree of commit 981c953 (the code of 0207905, which commits the parameter files these
runs wrote): the blocks measured at the corner with the ring extracted, then the model.

| figure (row, limit) | tt | slow | fast |
|---|---|---|---|
| bandwidth, bw_mhz, 32 values (1.3–3.0 MHz), M | 1.580–2.597 | 1.372–2.661 | 1.720–2.659 |
| phase_margin, pm_deg (≥ 50°), M | 58.60–63.51 | 56.49–65.04 | 58.71–61.60 |
| jitter, jitter_ps, N = 16, 20, 24 (≤ 12 at slow), M | not run (judged at slow) | 4.883–5.475 | not run |
| relock, relock_us (≤ 2), M | 0.56–1.22 | 0.40–1.42 | 0.54–1.02 |
| cold_lock, coldlock_us (stretch ≤ 15), M | 9.80–10.46 | 10.32–11.14 | 8.38–9.78 |
| pump code, band and lock VCTRL for N = 20 (the ring's table), M | 1, 6, 0.9703 V | 3, 3, 0.9263 V | 0, 10, 0.892 V |
| minutes (three runs side by side) | about 17 | about 17 | about 17 |

**50.8 core-minutes** for the three runs. Every model row is met. Against the CI run of bc8143a
(Kvco from the end segments, every search count over W): bandwidth 1.695–2.586 / 1.496–2.615 /
1.959–2.708 MHz, phase margin at least 56.87°, jitter 4.96–5.44 ps, cold lock 14.04–14.76 /
14.62–**15.04** / 12.60–14.08 µs (the stretch row missed at slow). The least bandwidth now sits
6.8 / 8.3 / 12.2% lower; over every band end and corner it spans 1.372–2.661 MHz (1.94:1), within
the design review's 2.0:1. The cold lock meets its stretch row at every corner, and the
architecture's target of 11 µs (Budgets) at tt and fast, not at slow (11.14 µs).

The ring's Kvco measured from ±10 mV of VCTRL on the extracted ring (E) beside the model's (M), at
both window ends of bands 0, 7 and 15, MHz/V:

| band, VCTRL | tt, measured / model | slow | fast |
|---|---|---|---|
| 0, 0.5 V | 596.5 / 637.4 | 346.5 / 354.4 | 903.0 / 1006.6 |
| 0, 1.3 V | 327.4 / 326.2 | 154.3 / 155.4 | 564.0 / 552.5 |
| 7, 0.5 V | 407.1 / 436.0 | 242.3 / 251.4 | 612.8 / 686.5 |
| 7, 1.3 V | 238.8 / 237.2 | 115.6 / 116.8 | 428.4 / 429.9 |
| 15, 0.5 V | 273.6 / 294.4 | 156.9 / 163.1 | 420.8 / 472.2 |
| 15, 1.3 V | 167.0 / 164.1 | 76.7 / 75.7 | 323.6 / 313.8 |

At 1.3 V the model is within −3.0 to +1.0% of the ring; the old end-segment slope read 170.4 MHz/V
at slow band 0 against 154.3 measured. At 0.5 V the model reads 2–12% high: ln f bends inside the
first 0.1 V, between the table's points. This is not fixed; the bandwidth and margin rows hold.

The filter's noise check at slow, on one deck at the lock voltage (0.926 V): the series branch's
`.noise` 22.549 nV/√Hz against 4kTR 22.622 nV/√Hz, a ratio in V²/Hz of 0.9936 at 10 and 100 kHz
(within 2%; 1.009 before, on unlike circuits). The isolation gate, now counted once, was 2.4% of
the resistor's term.

### Loop bench at tt
`signoff sim signoff/pll.toml loop --corner tt`, the two-run form, on commit 754c3d3 with the
start rows of 981c953: the blocks at the corner; the start calibrated on the whole transistor
PLL's deck (open-loop runs with the pump off); the settling run (ring and dividers fitted at the
corner, every other block on transistors), which starts at the table's lock voltage on its fitted
ring; ten cycles of the whole transistor PLL (E) from the calibrated start. Slow and fast were
not run on this code.

| figure (row, limit) | tt | run |
|---|---|---|
| start calibration: open-loop runs; lock voltage | 2; 0.96243 V, 7.86 mV under the table's 0.9703 V | E |
| loop_start_freq, cal_freq_pct (±0.02%) | −0.0012 | E |
| loop_start_offset, start_phase_err_ps (±20) | −3.34 (first DIV − REF 246.66 ps against 250) | E, ten cycles |
| count_err in all ten periods; correction sign | 0; right | E, ten cycles |
| power, power_mw (≤ 14 at tt) | 11.04 | E, ten cycles |
| loop_settle_start, pre_step_phase_ps (≤ 20) | 4.94 | settling run |
| loop_settle_start_freq, pre_step_freq_pct (±0.02%) | +0.0059 | settling run |
| lock, tail_pp_ps (≤ 20) | 2.53 | settling run |
| lock_freq, fout_err_pct (±0.1) | 0.0007 | settling run |
| model_agreement, model_err_pct (≤ 20) | 4.83 | settling run against M |

Every row met; 17.8 minutes (blocks 4.2, calibration 3.9, settling run 4.9, ten cycles 4.8),
within two thirds of the bench's 30. Before (CI run of bc8143a, the start from the ring's
staircase and the divider bench's first edge), the ten cycles started 119 / 445 / 939 ps late
(tt / slow / fast) where 250 was meant. The whole loop with this start is `make loop-whole`
(Whole transistor loop, below).

### Second circuit fault
`tests/faults/lockwin_retime_ref_rising.patch`, a deliberate test bug: the lock window's retiming
flop clocked from REF instead of its inverted REF, so PHERR is retimed on REF's rising edge (on the
lock window before its ratio timing; the patch now closes the reference node's integration on
REF's rising edge, which halves the threshold: 387 and 414 ps at tt, 18 offsets read wrong). The
lockwin bench at each corner on a copy of the tree with the patch applied, and on the unpatched
tree. S.

| corner | wrong PHERR, patched (row lock_window: 0) | wrong PHERR, unpatched | minutes a corner |
|---|---|---|---|
| tt | **2** | 0 | 4.5 |
| slow | **2** | 0 | 4.5 |
| fast | **2** | 0 | 5.5 |

The row fails at every corner with the patch and holds without it: the fault is caught. The
sign-off's own fault run of it comes with the next CI run.

### Logic bench
`python3 tests/logic/run.py` on the parameter files these model runs wrote: 352 checks, 0
failures. DIV stopped with PHERR low after lock: lock lost 16 cycles later, then the search fails
as a dead ring (R28). The random-phase case at slow, N = 24, prints six different first DIV edges:
42.6, 19.0, 16.8, 26.7, 37.5, 20.6 ns after release (R29). The search counts 16, 32 and 32 cycles
for its first three steps, then W = 64; its repair step is taken at slow N = 21 and fast N = 23
with these parameter files, at no N at tt. The planted fault (the activity flag moved to bit 3)
is caught: 1 failure (bands far too slow: band 8 held where 0 is the nearest end). Yosys
(`read_slang`, `synth`): 1090 cells, 164 flip-flops, each with an asynchronous reset or set.

## Bench minutes before and after (design review R23)
Minutes a run, one thread, wall clock. "Before" is the first loop's code (its CI record, or a tt
run of the old deck on this machine where the record had none); "after" is from the runs that
cut each bench, on a machine loaded with four to six other runs, so read them as ±30%. The CI
sign-off run's own minutes are in the table above.

| bench | before | after (tt / slow / fast) | how |
|---|---|---|---|
| vco | 15.7 (CI record; 7.7 at tt here) | 5.2 / 6.7 / 5.2 | one short run a point from its operating point (3 ns, then four whole periods), settling checked |
| presc | 14.5 (CI record; 13.6 at tt here) | 6.1 / 5.8 / 7.9, then 3.75 / 3.0 / 4.2 | a Tcl driver runs three decks, so no run carries idle sections; then a modulus clock without corners (tanh of a sine, same 48 ps edges), a 30 ps largest step and runs ending 3N + 14 input cycles after release |
| pump, a mismatch sample | 3.6–5.3 (CI record) | 0.93 / 0.92 / 1.05 | step control (`trtol=0.5`, 250 ps largest step), settling checked |
| outbuf | 0.07 | 0.07 | unchanged; settling check and the three 3-sigma figures added |
| spur | 4.5 (tt here) | 3.5 / 4.7 / 5.0, then 1.6 / 1.9 / 2.0 | step control in the pump runs; zero-charge offset and drift fixed; then one chain run at each control voltage in turn instead of three side by side |
| lockwin | 1.4 (tt here) | 1.4 / 1.6 / 1.75, then 1.6 / 1.3 / 1.7 | only the vectors read are saved |
| loop | 16–28 (whole transistor loop, 1.6 µs) | see the CI table | two-run form: blocks at the corner, a settling run with the ring and dividers fitted, ten cycles of the whole transistor PLL |
| model | (new) | see the CI table | blocks at the corner (ring on a 0.1 V grid, all codes), the model; the noise budget only where jitter is judged (slow) |
| divstart | (new) | 1.4 / 1.0 / 2.0 | one transient, eight releases |

The second cuts of the prescaler and spur benches were compared on the same blocks before and
after: prescaler top, headroom and every modulus identical at tt, slow and fast (145.0 / 157.9 /
131.4%); spur within 0.47 dB (tt −79.39 / −71.87 / −64.30 dBc at 0.5 / 0.9 / 1.3 V), zero-charge
offsets within 0.7 ps; lock window identical. The pump bench was tried shorter (one period fewer,
a coarser step, tanh edges, one staircase, KLU) and kept as it was: none ran faster
(`doc/failures.md`). `benches/run_minutes.py` now counts a fault's patched copy by its own set-up
only: the CI run of commit 357c373 also counted each fault's wrapper folder, whose span covered its
inner runs and its wait for a core (the logic fault's 10.3 minutes were 0.4 of simulation).

Figures before and after the cuts agree: range and overlap within 0.04% and 0.1 point, headroom
equal, duty identical, static phase error within 2.3 ps (a 10 ps fixed step as the reference: the
new step control is within 0.8 ps at tt and 1.4 ps at fast, the old 20 ps step was 2.9 ps off).
The spur fell 4 dB at 0.9 and 1.3 V because the old deck's zero-charge offset was 8–10 ps off and
its drift fit read the filter's charge redistribution as ripple (`doc/failures.md`).


## A clean-clone CI run that failed (commit 0207905)
`bash .ci/run` on a clean clone of 0207905 (HOME empty) from 09:40, with the three runs of `make
loop-whole` on the machine for its first 50 minutes (eleven runs on the eight cores): `make test`
186 passed; `signoff run signoff/pll.toml`'s rows ended at 2868 s with 23 of 38 items passed: the
loop bench did not finish within its 30 minutes at any corner, so the lock, power, model agreement
and start rows gave no value; every other row was met or listed. Bench minutes to the point it
was stopped (in the fault runs, at 10:52): model 114.6 (5 runs, longest 40.9 of its 45), loop 65.5
(three time-outs), pump 56.5, presc 35.7, vco 22.0, lockwin 15.6 (with the new fault's three),
spur 14.6, divstart 11.2, outbuf 3.5, logic 1.5: 340.8 core-minutes. The same benches took 2.1 to
3.2 times their minutes of the CI run of bc8143a (pump 56.5 against 26.0, vco 22.0 against 6.8).
Fixed as `doc/failures.md` says (CI: the loop bench passed its 30 minutes).

## Whole transistor loop (`make loop-whole`, outside CI)
### After the standby changes (commit 3266588's circuits)
`signoff sim signoff/pll.toml loop_whole --corner C --out build/lw_C`, tt first, then slow and fast
side by side, with three to five other runs on the machine; the same deck and start as below
(commit 981c953's code), on the ring bias with its standby devices and the pump with its keepers.
Transistors, the ring core extracted (E), N = 20, 2.27 µs.

| corner | band, pump code | calibrated V (runs) | before the step: phase from final, frequency | tail_pp_ps (≤ 20) | fout_err_pct (±0.1) | settle_us | model_err_pct (≤ 20) | final_ps | power_mw | minutes (loop run) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 1 | 0.96241 V (2) | 7.9 ps, +0.0015% | 1.70 | 0.0007 | 1.06 | **6.80** | −19.3 | 10.99 | 22.8 (20.7) |
| slow | 3, 3 | 0.91928 V (2) | 13.6 ps, +0.0064% | 4.57 | 0.0011 | 1.10 | **7.41** | −33.4 | 9.11 | 18.9 (17.5) |
| fast | 11, 0 | 0.95265 V (2) | **29.2 ps**, −0.0042% | 1.86 | 0.0004 | 0.88 | **8.48** | −12.8 | 12.69 | 23.8 (20.0) |

Within 0.14 of the earlier run's figures at tt and slow. At fast the loop stood 29.2 ps from its
final value before the step (3.5 ps before), over the 20 ps the start aims at (the bench reports it
and goes on): its start is calibrated with the pump off, where the VDUM buffer now runs at a twelfth
(the ten cycles' first offset at fast moved the same way in CI), and the model's error rose from
6.43 to 8.48%. `doc/plots/lock_tt.png` is this tt run beside the model. With a light machine the
whole loop took 19–24 minutes a corner, under the specification's 30; CI keeps the two-run form,
whose rows were set on it.

### Started in lock on its own deck (commit 981c953's code)
`make loop-whole`: `signoff sim signoff/pll.toml loop_whole --corner C` at the three corners side
by side, every block on transistors with the ring core extracted (E), N = 20, from 09:10 to
10:30 with the loop bench, `make params` and then the CI run of 0207905 on the machine (load 7
to 11). Each run first calibrates its start on its own deck (two open-loop runs with the pump off
at the 20 ps step: the lock voltage and the first DIV edge), leads twelve edges so that the loop
reaches its own static error, steps REF 1 ns later and runs 100 edges after the step (2.28 µs).
The model's step response starts from its own lock on the same corner's blocks; `model_err_pct`
holds the two over the first 60 edges after the step, each less its final value (the last 20
edges). The step settles within 20 ps in 0.9–1.1 µs, 44–55 edges, the loop's zero (R·C1, about
0.5 µs) setting the tail: the comparison needs the 60 edges and the lock rows' tail the last 20
of 100, which is the shortest run that serves both.

| corner | band, pump code | table's lock V, calibrated V (runs) | start's frequency error | before the step: phase from final, frequency | tail_pp_ps (≤ 20) | fout_err_pct (±0.1) | settle_us | model_err_pct (≤ 20) | power_mw | minutes (loop run) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 1 | 0.9703, 0.96243 V (2) | −0.0012% | 8.6 ps, +0.0006% | 1.69 | 0.0007 | 1.04 | **6.68** | 11.00 | 71.3 (62.9) |
| slow | 3, 3 | 0.9266, 0.91908 V (2) | −0.0041% | 13.5 ps, +0.0066% | 4.57 | 0.0011 | 1.10 | **7.46** | 9.11 | 64.5 (56.3) |
| fast | 11, 0 | 0.9598, 0.95256 V (2) | −0.0058% | 3.5 ps, +0.0005% | 0.76 | 0.0001 | 0.88 | **6.43** | 12.70 | 79.8 (70.2) |

The model agrees with the whole transistor loop within 6.4–7.5% at every corner, where the same
target from the old start read 33.6 / 20.4 / 39.0%: the cause was the start, not the model
(design review R27). The loop's own static error is −19 / −33 / −14 ps at the run's end (DIV
early), against about 0 from the blocks' DC currents. Each corner takes 64–80 minutes with ten
other runs on the machine (25–31 minutes a microsecond of loop), over the specification's 30
minutes a corner, so CI keeps the two-run form. 215.6 core-minutes in all (`benches/run_minutes.py build/whole`).

### On the drawn ring (commit d0d7cf8), started from the table
The same target with the ring core extracted and the pump code set by the logic's rule, the three
corners side by side with two to four other runs on the machine; N = 20, 2.14 µs.

| corner | band, pump code, lock VCTRL | tail_pp_ps (≤ 20) | fout_err_pct (±0.1) | settle_us | model_err_pct | power_mw | minutes |
|---|---|---|---|---|---|---|---|
| tt | 6, 1, 0.972 V | 0.06 | 0.0000 | 0.38 | **33.6** | 11.00 | 37.7 (loop run 30.0) |
| slow | 3, 3, 0.927 V | 0.64 | — | 0.34 | **20.4** | 9.11 | 35.7 (27.9) |
| fast | 10, 0, 0.893 V | 2.67 | −0.0005 | 0.48 | **39.0** | 11.85 | 42.8 (33.8) |

The whole loop locks from the 1 ns step at every corner, and each corner takes over the
specification's 30 minutes, so CI runs the two-run form. The model differs from it by 20–39% of
the step: the transistor loop settles without the model's overshoot (tt: −1284, −628, −253 ps at
compared edges 0, 4 and 8 after the step, the model −1000, −271, +35 ps), where the two-run
form's settling run, with the ring fitted, agrees within 5.5%. A 30 mV step of VCTRL on the
extracted ring with its bias (tt, code 6) moves it from 1002.2 to 1012.8 MHz within 20 ns and
then by 0.006% over 3 µs, so the ring's response has no slow part; the cause is not found
(listed, model_whole_loop).

### On the schematic ring
`signoff sim signoff/pll.toml loop_whole --corner C` at the three corners side by side, on the
code of commit 866abfd less its last two commits' documents and offsets (the lock-window offsets
changed after it; nothing it measures): every block on transistors (ip/pll.sp), N = 20, started in
lock at the measured lock voltage with DIV aligned to REF, a 1 ns reference step after five
cycles, 2.14 µs, trap with a 20 ps largest step, one thread. Schematic; model_err_pct compares
the model's step response from the same start.

| corner | band, lock VCTRL | tail_pp_ps (≤ 20) | fout_err_pct (±0.1) | settle_us | model_err_pct | power_mw | minutes |
|---|---|---|---|---|---|---|---|
| tt | 5, 0.953 V | 1.93 | 0.0001 | 0.92 | 12.3 | 5.49 | 36.5 (loop run 31.9) |
| slow | 2, 1.088 V | 3.89 | 0.0012 | 1.06 | 16.3 | 4.89 | 33.7 (29.0) |
| fast | 11, 0.975 V | 0.16 | 0.0001 | 0.24 | **23.6** | 6.61 | 39.9 (35.1) |

The whole loop locks from the 1 ns step at every corner with wide margin on the lock rows. At fast
the model differs from the whole transistor loop by 23.6% of the step, over the specification's
20% (the CI comparison, against the two-run form's settling run, is within it): the whole loop
settles in 0.24 µs at fast against about 1 µs at tt and slow, faster than the model predicts;
listed in `signoff/pending` (model_whole_loop). Each corner took 34–40 minutes on one thread
with three to seven other runs on the machine: over the specification's 30 minutes a corner, so
CI runs the two-run form.

## Ring supply bench (design runs, commit 9803352's circuits)
`signoff sim signoff/pll.toml ringreg --corner C` (`build/reg_C`), schematic vref and ringreg with the
drawn ring (extracted) as load, biased on VDD: every figure the bench prints, each row met. Minutes
on one thread, the three corners side by side: 0.7 / 0.8 / 2.0.

| figure (row) | tt | slow | fast |
|---|---|---|---|
| vring_v: standby, least, largest, running mean (1.45–1.55 V) | 1.4975–1.499 | 1.4964–1.497 | 1.4882–1.490 |
| psrr_1mhz_db, least and largest load (≤ −36) | −42.82, −42.32 | −40.98, −40.37 | −43.67, −43.41 |
| psrr at 2 / 3 / 5 / 10 / 30 MHz, worst load (dB) | −37.6 / −35.6 / −33.6 / −32.7 / −32.9 | −36.0 / −34.3 / −32.8 / −31.5 / −31.9 | −38.4 / −35.8 / −33.5 / −32.6 / −33.1 |
| pm_deg: standby, least, largest (≥ 45) | 51.3, 53.9, 56.4 | 49.4, 52.5, 54.4 | 48.8, 54.9, 57.6 |
| noise_nv_max, 0.1–25 MHz, least and largest load (≤ 12 nV/√Hz) | 9.06, 9.85 | 10.34, 11.12 | 7.87, 8.61 |
| iq_standby_ua (≤ 40) | 30.5 | 33.6 | 28.7 |
| iq_run_ua | 304 | 298 | 318 |
| line_pct, 1.71–1.89 V | 0.12 | 0.19 | 0.10 |
| vring_tdrift_mv, −40..125 °C | 3.9 | 3.8 | 3.4 |
| dropout_7ma_mv | 78 | 111 | 87 |
| droop_mv, recovery_ns at wake | 49.9, 92 | 51.1, 83 | 47.2, 77 |
| vref_settle_us, vring_settle_us at power-up | 169, 468 | 185, 560 | 150, 355 |

The planted fault (`tests/faults/ringreg_divider_unit_typo.patch`, applied to a copy) read VRING
1.053 V at tt: vring_window missed as planted. The crossings (a copy of the configuration with
the seven crossings, one run each, outside CI) read VRING 1.487–1.501 V and at least 47.2° of
phase margin; standby current about 43 µA at ff 1.89 V 125 °C and 45 µA at fs 1.89 V 125 °C, noise
12.5 nV/√Hz at ss 1.89 V 125 °C, line regulation 0.38% and 391 mV of dropout at 7 mA at fs 1.89 V
125 °C, 183 mV of dropout at ff 1.89 V 125 °C.

## Model (design runs before the CI run)
`signoff sim signoff/pll.toml model --corner C` (`build/lead/model2_*`, the code of commit 432a2b8,
the centred loop): model figures on the blocks measured at each corner.

| figure (row) | tt | slow | fast |
|---|---|---|---|
| bw_mhz, 32 values (1.3–3.0) | 1.88–2.21 | 1.37–1.61 | 2.40–2.81 |
| pm_deg, 32 values (≥ 50) | 61.2–62.7 | 63.5–64.6 | 59.2–60.9 |
| jitter_ps, N = 16 / 20 / 24 (≤ 12 at slow) | not run (judged at slow) | 8.84–9.64 | not run |
| relock_us, N = 16 / 20 / 24 (≤ 2) | 0.64–1.26 | 0.44–1.62 | 0.52–1.04 |
| coldlock_us, N = 16 / 20 / 24 (stretch ≤ 15) | 13.4–14.7 | 14.8–15.3 | 12.7–14.2 |

Before the centring (corrector output mirror 13 µm, commit 7bd4c2c's parents) the bandwidth was
1.78–2.10 / 1.299–1.53 / 2.27–2.67 MHz: the slow corner's code 0 at 0.5 V sat under 1.3 MHz.

## Loop bench (design runs)
`signoff sim build/looper/pll.toml loop --corner C`, the two-run form on the earlier ring (before its
noise fix) and the earlier corrector: lock rows met at every corner (tail_pp_ps 0.32 / 4.81 / 1.53,
model_err_pct 6.0 / 5.6 / 9.3, count_err 0 in all ten periods, correction_sign_ok 1).

## Noise budget (model: device noise and simulated sensitivities)
The estimate, not a periodic-noise analysis: ngspice has none and its devices are silent in
transient. The ring's impulse sensitivity from 24 charge kicks of 1 fC in one transient (linear
within 3%: half kicks moved the edge 0.495 and 0.515 as far), device noise from `.noise` at 24 points
of the cycle, the ring's bias lines by their frequency gradient and `.noise`, the pump's `.noise`
with UP and DN on over the reset pulse, the filter resistor's 4kTR checked against the filter's
own `.noise` (ratio 0.9995 at slow), and the edges of the reference buffer, PFD and divider.
Integrated 10 kHz–25 MHz at CLKOUT.

| source, ps rms (slow, N = 24) | first ring | ring after its noise fix |
|---|---|---|
| ring stages | 8.04 | 7.67 |
| ring bias | 44.58 | 7.01 |
| pump and its bias | 1.23 | 1.24 |
| filter R | 0.80 | 0.80 |
| reference buffer, PFD, divider | 0.09, 0.38, 0.20 | about the same |
| total | 45.33 | 10.51 |

The first ring's column is the noise driver's run on parameters measured at slow (band 0,
0.847 V); the second is the same driver on the fixed ring. The model bench's own figure, after
the loop's centring, is 8.84–9.64 ps for N = 16, 20, 24 (above). The phase noise by source at
slow is `doc/plots/phase_noise_slow.png`.

## Standby and wake (design review R15, R31)
### The ring's fixed share stopped in standby (design runs of df64190's ring bias)
The standby bench of the design (`benches/standby.tcl` with, at the time, the ring's wake deck:
band 7 at 0.9 V, 3 µs of standby, 4 µs after wake; `signoff sim signoff/pll.toml standby --corner
C`), the ring bias before the change run on the same bench from a copy of the earlier tree. The
ring extracted, every other block a schematic. Wake figures: the ring's frequency after VCO_EN
rises against its frequency before standby.

| | tt | slow | fast |
|---|---|---|---|
| whole IP in standby (mA), before → after | 1.128 → **0.213** | 1.033 → 0.219 | 1.234 → 0.231 |
| ring bias in standby (µA), before → after | 946 → 31.2 | 840 → 25.6 | 1041 → 36.9 |
| error 20 ns after wake (%), before → after | −0.289 → −0.126 | −0.230 → −0.024 | −0.359 → −0.020 |
| error at 160 ns (%), before → after | −0.268 → −0.054 | −0.202 → +0.021 | −0.325 → +0.017 |
| error at 1 µs (%), before → after | −0.242 → −0.005 | −0.182 → +0.010 | −0.288 → +0.002 |
| fitted time constant (µs), before → after | 7.0 → 0.33 | 5.3 → 1.06 (mostly a +0.009% offset) | 5.6 → 0.45 |

What stays on in standby at tt: the bias generator 62 µA, the pump 69 µA (its VDUM buffer's two
tails), the ring's Vgs/R loop 31 µA (it holds the filtered gates through the bypasses), the lock
window 29 µA, the corrector 22 µA: 0.213 mA against the 0.2 mA target (listed). The current is read
from the top's operating point with the ring stopped there; the ring's N3 is not held in standby,
and where the ring stops with N3 near mid-rail its dummy inverter draws a further 27.5 µA (tt) or
35 µA (fast), which the reading does not show (`doc/failures.md`). The oscillator bench after the
change: range, overlap and supply drift within 0.05 MHz and 0.05% of before at every corner
(slow 192.43 / 666.55 MHz, 63.9%, 8.05%); the ring configuration's ring bench: tt 241.63 / 868.69
MHz, 178.9%; slow 192.3 / 666.41, 63.77%; fast 297.46 / 1128.26, 333.75%. The bypasses close the
filters 2.14–2.37 µs after wake with a blip of −0.016% (tt) / −0.038% (fast) for about 0.1 µs. CI
reads the standby current (the top alone, seconds a run) and the model bench reads the wake kick at
the loop's lock (the ring's table loads, 0.2 µs of standby, 2.5 µs after wake): the model's relock
takes the fitted kick and its floor. Model bench at tt with df64190's code (`signoff sim`, one run):
−0.0707% 23 ns after wake, fit −0.0614% × exp(−t / 0.311 µs), relock 0.62–1.22 µs (0.58–1.22
without the kick), 14.5 minutes.

### The pump's VDUM buffer at a twelfth in standby (commit 3035fd2)
The same standby bench (`signoff sim signoff/pll.toml standby --corner C`, design runs; the ring
extracted, every other block a schematic), the pump changed: while CP_EN is low its VDUM buffer
runs on keeper devices beside its switched tails, 13 of its 70 µA.

| | tt | slow | fast |
|---|---|---|---|
| whole IP in standby (mA, ≤ 0.2 at tt) | **0.155** | 0.161 | 0.172 |
| the same with the buffer stopped outright (commit fc532de, not kept) | 0.145 | 0.149 | 0.162 |

What stays on at tt: the bias generator 62 µA, the ring's Vgs/R loop 31 µA, the lock window 29
µA, the corrector 22 µA, the pump 13 µA. The ring's N3 is still not held in standby: where the
ring stops with N3 near mid-rail its dummy inverter would add 27.5 µA at tt (0.183 mA). The
stopped buffer was not kept: it let VCTRL jump 46 mV at an edge with the pump off
(`doc/failures.md`); with the keepers the start calibration's deck at tt gives its DIV edge within
0.03 ps and VCTRL within 0.03 mV of the unswitched pump's. Pump bench with mismatch at tt and slow
on 3035fd2: static phase error −82.5…+31.1 ps (tt) and −109.1…+62.8 ps (slow), 3-sigma rows met
(worst −127.5 ps at slow, 0.5 V), against −76.7…+27.0 and −104.6…+61.5 before. Without mismatch
at tt (`--samples 0`): −47.99…+16.18 ps and Icp 25.14–52.04 µA, against −48.05…+16.36 ps and
25.14–52.02 µA on 77477ff's pump: the running pump is unchanged, and the spread with mismatch moves
with the samples, which now draw for the new devices too.

### Wake on transistors with the logic acting (`make wake`; its row at tt in CI)
The whole transistor PLL started in lock on its own deck, the logic (`rtl/` compiled by Icarus,
with `benches/wake_ctl.sv` holding each pin's start level and reaching TRACKING through the band
override before the first REF edge) in the run through ngspice's d_cosim: six REF edges in lock,
then STANDBY rises and the sequencer puts the PLL to sleep for four REF cycles (the rest of 100 µs
of standby's leakage applied to C1 and VCTRL as charge: C1's isolated leakage and VCTRL's pump-off
leakage), wakes it, and it relocks. N = 20, the circuits of commit 3035fd2 (the ring bias with its
standby change, the pump with its keepers), one run a corner (`signoff sim … wake --corner C`
with two to seven other runs on the machine; tt and slow with the blocks and the calibration from
the run cache, fast without). Transistors, the ring extracted. `doc/plots/wake_tt.png` is the tt
run.

| | tt | slow | fast |
|---|---|---|---|
| band, pump code, start VCTRL | 6, 1, 0.96241 V | 3, 3, 0.91928 V | 11, 0, 0.95265 V |
| **wake_relock_us** (to 100 ps, ≤ 2; the model's relock) | **0.862** (0.680) | **1.402** (0.840) | **0.802** (0.580) |
| first / peak phase error after wake | +874 / 932 ps | +1750 / 1750 ps | +1028 / 1102 ps |
| first DIV edge after release, wake / start (VCO cycles) | 10.89 / 11.00 | 11.87 / 11.26 | 11.01 / 10.83 |
| DIV_RSTN's rise after REF's falling edge | 69.8 ps | 69.6 ps | 70.2 ps |
| the logic's lock flag after STANDBY fell | 1.042 µs | 1.082 µs | 1.042 µs |
| before standby: error, peak-to-peak over 5 edges, frequency | −16.0 ps, 17.5 ps, +0.022% | −21.6 ps, 28.4 ps, +0.036% | −11.4 ps, 13.5 ps, +0.017% |
| the rest of 100 µs as charge: C1 / VCTRL | +0.002 / +0.010 mV | +0.705 / +40.2 mV | +0.001 / −0.006 mV |
| VDUM − VCTRL: in lock / at the end of standby / at the first UP after wake | −1.8 / −2.2 / −1.7 mV | −0.2 / −2.5 / +1.6 mV | −1.3 / −1.4 / −1.3 mV |
| run after STANDBY fell; wake run minutes; bench minutes | 1.45 µs; 11.9; 11.9 | 1.9 µs; 14.2; 14.2 | 1.35 µs; 12.3; 16.3 |

At every corner the logic went TRACKING → ASLEEP (the third REF edge after STANDBY) → WAKING
(three edges after STANDBY fell; eight cycles, CP_EN and C1_ISO on one REF edge 160 ns after
VCO_EN) → TRACKING; DIV_RSTN rose on the next REF falling edge with the PFD's reset, which gave no
pulse while held and its first UP pulse on the first REF edge after release; VDUM stayed within
2.5 mV of VCTRL through standby and wake. The first DIV edge comes N/2 + 1 VCO cycles after release
give or take the release's phase against the ring (the divider start's spread, under one VCO
period): 0.87–1.75 ns after the REF edge it meets, most of the pull-in. At slow the release fell
0.6 VCO cycles later than the start's, so the first error was twice tt's and the relock 1.40 µs,
where the model, which took the start's first-edge count, gave 0.84 µs. The model's relock row
now takes the slowest of the measured count and one VCO period either side (0.98 µs at tt, 1.16 at
slow, N = 20), and the wake bench prints the model with the run's own first edge: 0.62 µs at tt
against the transistors' 0.862 (CI run of e797dad). So the model still relocks faster than the
transistors by about a quarter of a microsecond. The likeliest part of the gap, not resolved: at
release VCTRL sits 6 mV below its value before standby at tt and 22 mV above it at slow, and the
model has no term for the V→I's parking while the ring is off. At slow the transistors'
1.40 µs at N = 20 is above the model's 1.16 over the spread; N = 16 at slow is below. The bench begins
six edges before standby, so the loop is still closing on its static error there (the peak-to-peak
above); after 100 µs of standby the error is about 0.9–1.8 ns whatever those picoseconds. CI runs
this bench at tt for the project row wake_relock_us: about 15 minutes with its blocks and
calibration, within two thirds of its 30. Not simulated: the path to TRACKING through a real
search, N other than 20 (but for N = 16 at slow, below), and the V→I's state after a real 100 µs (while asleep the parked V→I pulls
VCTRL, on C2 alone, about 0.3 V up in four cycles; it returns when VCO_EN rises).

At N = 16 at slow (`python3 benches/loop.py loop --form wake --n 16 --run-us 2.4` through a copy
of the configuration under `build/wake16/`, `signoff sim … wake --corner slow --samples 0`, the
circuits of 3266588, four other runs on the machine): band 5 at 0.819 V, pump code 3; the logic went
TRACKING → ASLEEP → WAKING → TRACKING as at N = 20, the first DIV edge after release 7.84 VCO
cycles (the start's 8.05), the first error −322 ps, the peak 540 ps; **relock 0.522 µs**, the
lock flag 0.822 µs after STANDBY fell; 19.7 minutes. Before standby the loop stood at −26.7 ps with
32.9 ps peak to peak over five edges and +0.041% (over the 20 ps and 0.02% the start aims at: at
N = 16 six edges in lock leave more of the pull-in than at N = 20). The model's relock there was
1.58 µs, the slowest of its rows, because it took N = 20's first-edge count (11.2 VCO cycles) at
every N; with the count measured at each N (8.22 / 11.22 / 11.22 at N = 16 / 20 / 24, the model
bench at slow, `build/model_slow`) it gives 0.88 / 1.16 / 0.82 µs (`doc/failures.md`). Transistors,
the ring extracted.

The same bench before the ring bias's standby change (code ffb2aba; twelve edges in lock, 1.6 µs
after STANDBY fell): relock 0.742 / 0.982 / 0.782 µs, first error +858 / +893 / +1106 ps, 21.6 /
21.2 / 27.9 minutes a wake run.

### VCTRL and C1 through a whole 100 µs standby (design runs, commit 6043aa3's circuits)
The top (`ip/pll.sp`) on the standby bench's pins (band 7, N = 20, pump code 1, REF low), VCTRL
and C1 started at 0.9 V with the ring running and the pump off, then VCO_EN low and C1_ISO high at
20 ns, run to 100 µs (a scratch deck beside `benches/standby_top.sp` on its corner's header and
cells, `signoff sim … standby --corner C` for them; gear, 20 ns largest step). The ring extracted,
every other block a schematic.

| | tt | slow | ff, 1.89 V, 125 °C |
|---|---|---|---|
| VCTRL 80 ns after entry (V) | 1.185 | 1.192 | 1.243 |
| VCTRL at 1 / 10 / 100 µs (V) | 1.219 / 1.240 / 1.255 | 1.234 / 1.253 / 1.264 | 1.294 / 1.390 / 1.575 |
| C1's move over 100 µs (mV) | +0.11 | +1.25 | +73.7 |

The wake runs and the model's relock apply the standby's leakage at the lock voltage and leave
this kick and drift out (datasheet, Characteristics).

## Divider start (design review R15)
`signoff sim … divstart --corner C`: the ring at the band nearest 1 GHz at 0.9 V with its bias,
the prescaler and counters with their loads, DIV_RSTN released through 1 kΩ with a 100 ps edge at
six phases across one VCO period at N = 20, then once at N = 16 and 24. Schematic.

| corner | VCO period | first_edge_ns at N = 20 | spread (≤ 1 VCO period) | offset from N/2 |
|---|---|---|---|---|
| tt | 990.5 ps | 10.75–11.58 | 0.85 | +1.25 |
| slow | 906.8 ps | 10.08–10.83 | 0.84 | +1.51 |
| fast | 995.8 ps | 10.50–11.34 | 0.82 | +0.95 |

Held-state check (every prescaler node started at mid-supply, clock stopped, 20 ns at fast): on the
new divider every node ends at a rail; on the old one X3 and Y3 stayed at 0.28 and 1.35 V. The
divstart bench also meets its row on the old divider, so it shows the fixed first edge but does not
reproduce the old fault by itself. `divider_modulus` is 0 for N = 16..24 at every corner after the
prescaler bench's count was mended (`doc/failures.md`).

## Logic bench
### With the last step's lean (commit 9dc28bc's code, SLOWER_BY = 1)
`python3 tests/logic/run.py` on the parameter files in `tests/cases/`: 368 checks, 0 failures, in
half a minute; reset test 0 unknown bits. The new case (last step's lean, 16 checks) keeps code 3
of the pair counted 68 and 61 and code 4 of 69 and 61; with the lean left out of the RTL alone it
reports 2 failures. The planted fault (activity flag on bit 3): 1 failure of 368 (bands far too
slow). Yosys (`read_slang`, `synth -top pll_ctrl`): 1099 cells, 164 flip-flops (1090 before).
`python3 -m pytest -q tests`: 192 passed.

### Earlier
`python3 tests/logic/run.py` (cocotb 2.1 on Icarus 13, the logic closed around the model's plant
with each corner's generated parameter file, the drawn ring's): 295 checks, 0 failures, about
20 s; the Icarus reset test with DIV stopped and running: 0 unknown output bits. Yosys
(`read_slang`, `synth -top pll_ctrl`): 971 generic cells, 155 flip-flops, each with an
asynchronous reset or set. The planted fault `tests/faults/logic_activity_divider.patch`: 13
failures (CI run of bc8143a). Before the pump code: 235 checks, 841 cells, 153 flip-flops.

## Flow (`make flow`, design review R17)
`signoff sim signoff/pll.toml flow --corner tt --out build/flowrun` (the flow bench, `tclsh
flow/flow.tcl`) on commit 5634e26's tree, HOME empty, two cores, alone on the machine: 3.5
minutes, 2.7 of them detailed routing; the same figures from a second run with an empty HOME and
from `make flow`. ORFS as installed at `$FLOW_HOME` (the copy records no release), OpenROAD 26Q2,
Yosys 0.69 with `read_slang`, KLayout 0.30.8. Slack is OpenSTA's on the routed ODB and its
OpenRCX SPEF, one corner a session, with a 5% derate; REF 20 ns and DIV 7 ns in asynchronous
groups, the synchronisers' first stages excepted.

| figure | slow (ss, 100 °C, 1.60 V) | fast (ff, −40 °C, 1.95 V) |
|---|---|---|
| setup slack, ns (≥ 0) | **2.769** (DIV domain: `div_count[0]` to itself) | 5.588 |
| hold slack, ns (≥ 0) | 0.376 | **0.172** (removal: the reset synchroniser's output to `u_divcount.window[2]`) |

| figure | value |
|---|---|
| die | 135 × 135 µm = 18,225 µm² |
| cells (fill, decap and taps left out) | 1104, 164 of them flip-flops |
| cell area | 10,884 µm² |
| detailed-route DRC violations (0) | 0 |
| antenna violations after routing (0) | 0 |

The flow's own final report, both corners in one session, gave 2.769 / 0.163 ns (9 ps from the
one-corner hold figure). What the figures do not cover: the library has no 125 °C view, so the
slow corner is the kit's ss at 100 °C and 1.60 V (against the analog slow corner's 125 °C at 1.71
V); the platform has one extraction rule set, so both corners use typical wiring RC and only the
5% derate covers its spread; the clock-domain crossings are false paths and asynchronous groups,
with no bound on their delay. `doc/plots/logic_layout.png` is this run's routed logic (`make
flow-plot`).

## Drift after band search (`make drift`, design review R6, R24)
### After the fixed share's rebalance (MR3 106 units, XMNF 23)
`bash benches/drift.sh` on the circuits of commit 0797872, which rebalanced the fixed share (the lock
window's change not yet in; it does not enter these runs), four model benches and then two side by
side with one to three other runs on the machine, 10–15 minutes each; the slow corner made cold
ran through (the bottom steps' longer hold). Model, the ring extracted. Each cell is the code the
search keeps at the first condition and the lock voltage at the second.

| N | slow 1.71 → 1.89 V | slow 1.89 → 1.71 V | slow 125 → −40 °C | slow −40 → 125 °C | fast 1.89 → 1.71 V | fast 1.71 → 1.89 V | fast −40 → 125 °C | fast 125 → −40 °C |
|---|---|---|---|---|---|---|---|---|
| 16 | 5, 0.966 | 5, 0.857 | 5, 0.970 | 4, 0.671 | 15, 0.927 | 14, 0.817 | 15, 0.969 | 14, 0.817 |
| 17 | 4, 0.956 | 4, 0.848 | 4, 0.936 | 4, 0.848 | 14, 1.025 | 12, 0.784 | 14, 1.032 | 13, 0.842 |
| 18 | 3, 0.832 | 3, 0.630 | 3, 0.749 | 3, 0.630 | 13, 1.082 | 11, 0.779 | 13, 1.062 | 12, 0.870 |
| 19 | 3, 0.907 | 3, 0.781 | 3, 0.901 | 2, 0.597 | 11, 0.936 | 10, 0.801 | 11, 0.955 | 10, 0.801 |
| 20 | 2, 0.879 | 2, 0.740 | 2, 0.827 | 2, 0.740 | 10, 0.982 | 9, 0.797 | 10, 0.984 | 9, 0.797 |
| 21 | 2, 0.957 | 2, 0.905 | 2, 0.982 | 1, 0.572 | 9, 0.975 | 8, 0.797 | 9, 0.970 | 8, 0.797 |
| 22 | 1, 0.845 | 1, 0.706 | 1, 0.778 | 1, 0.706 | 8, 0.975 | 7, 0.749 | 8, 0.974 | 8, 0.870 |
| 23 | 1, 0.915 | 1, 0.855 | 1, 0.912 | 1, 0.855 | 8, 1.145 | 6, 0.747 | 8, 1.082 | 7, 0.813 |
| 24 | 0, 0.879 | 0, 0.792 | 0, 0.767 | 0, 0.792 | 7, 1.015 | 6, 0.809 | 7, 0.974 | 6, 0.809 |

**0 of the 72 cases are out** of 0.55–1.25 V; the least margins are 22 mV (slow calibrated at −40 °C
and run at 125 °C, N = 21, 0.572 V) and 105 mV (fast, N = 23, the supply falling, 1.145 V). The
same pairs before the rebalance left 2 of 72 out (below). The model benches of this run read, at
slow: bandwidth 1.41–2.83 MHz, phase margin 55.1–64.9°, jitter 4.93–5.54 ps, relock 0.80–1.08 µs;
at slow, −40 °C: 1.40–2.49 MHz, 58.2–64.8°, 4.85–5.17 ps; at fast: 1.70–2.60 MHz, 59.0–61.6°.
At slow, 1.89 V (125 °C) the model reads bandwidth 3.15–7.84 MHz and phase margin 15.6–52.7°
(26 of 32 points under 50°); the earlier drift run's benches (commit 9dc28bc's circuits) read
2.75–6.52 MHz and 25.2–56.0° there. The ring's Kvco/f at code 0 rises from about 0.24 /V at 1.71 V
to 0.61 /V at 1.89 V: the fixed share's Vgs/R loop starves as RX's current meets RF's (the same
loop is off at fast, 125 °C; `doc/failures.md`). Not a sign-off corner, but inside the
specification's ranges: listed (fixed_share_high_supply).

### With the last step's lean (commit 9dc28bc's circuits, SLOWER_BY = 1)
`benches/drift.sh`'s six model benches (`signoff sim … model --corner C --samples 0 --at …`, two at
a time on a shared machine, 10–16 minutes each), then its pairs with `model/drift.py`. Model, the
ring extracted. Each cell is the code the search keeps at the first condition and the lock voltage
at the second, in volts; a lock voltage inside 0.55–1.25 V counts as in.

| N | slow 1.71 → 1.89 V | slow 1.89 → 1.71 V | fast 1.89 → 1.71 V | fast 1.71 → 1.89 V | fast −40 → 125 °C | fast 125 → −40 °C |
|---|---|---|---|---|---|---|
| 16 | 5, 0.868 | 5, 0.823 | 15, 0.976 | 13, 0.767 | 15, 0.857 | 15, 0.876 |
| 17 | 4, 0.857 | 4, 0.814 | 14, 1.074 | 12, 0.796 | 14, 0.922 | 14, 0.924 |
| 18 | 4, 0.959 | 4, 1.033 | 12, 0.996 | 10, 0.738 | 12, 0.865 | 12, 0.881 |
| 19 | 3, 0.807 | 3, 0.747 | 11, 0.985 | 9, 0.738 | 11, 0.844 | 11, 0.871 |
| 20 | 2, 0.779 | 3, 0.925 | 10, 1.031 | 8, 0.741 | 10, 0.873 | 10, 0.891 |
| 21 | 2, 0.858 | 2, 0.871 | 9, 1.023 | 8, 0.809 | 9, 0.859 | 9, 0.884 |
| 22 | 1, 0.744 | 2, 1.076 | 8, 1.023 | 7, 0.761 | 8, 0.863 | 8, 0.881 |
| 23 | 1, 0.816 | 1, 0.821 | 8, 1.193 | 6, 0.759 | 8, 0.971 | 8, 0.958 |
| 24 | 0, 0.779 | 1, 1.001 | 7, 1.063 | 5, 0.726 | 7, 0.863 | 7, 0.892 |

0 of the 54 cases run are out; the least margin is 57 mV (fast, N = 23, the supply falling after
the search). The same measurements with the nearer of two leave 2 out, both slow 1.89 → 1.71 V:
N = 19 (code 4, 1.341 V) and N = 23 (code 2, 1.360 V); at 1.89 V each pair's counts differed by
one, and the window holds 8.8–10.0 counts more of those bands below VC_SET than above it. The
lean keeps the faster code in 13 of the 54 cases (calibrated at slow 1.89 V: N = 19, 21, 23; at
fast: N = 18, in both its pairs; at fast 1.71 V: N = 18–20; at fast 125 °C: N = 18–22).

slow 125 °C ↔ slow −40 °C did not run: the model bench at slow, −40 °C stopped on its ring
staircase (code 1 at 0.5 V moved 0.216% within a step, against 0.2%), so the script exits 1. Each
step that comes down from 0.6 to 0.5 V there settles with a time constant of about 3.5 ns (the
period 2–3.5% short 1.3 ns after the step, the excess halving about every 2.5 ns), against the
bench's 6 ns wait: at ss −40 °C the V→I is nearly off at 0.5 V, and its fold's nodes charge on
little current. The same staircases with 12 ns a step (a diagnostic run outside the model bench)
move at most 0.077% within a step (code 1, 0.5 V).

### The slow corner made cold (the staircases' bottom steps held 6 ns longer)
With the ring and Kvco staircases' bottom steps (0.5 V and the 0.49 / 0.51 V Kvco points) held
6 ns (12 ns for Kvco) longer (`LOW_HOLD`, `benches/blocks.py`), the model bench at slow, −40 °C
measured its table (`signoff sim signoff/pll.toml model --corner slow --samples 0 --at temp=-40
--out build/drift2/slow_cold`, beside the same at slow, one run each). Its Kvco staircase then
stopped at code 0, 0.51 V (0.029% within the step against 0.02%, with the 12 ns settle of the
change before it; the longer bottom hold came after this run), so the run exited 1 after writing
its parameter file; the drift pairs read only the table, pump and filter. Slow at 125 °C with the
longer hold: bandwidth 1.363–2.665 MHz, phase margin 56.46–65.07°, jitter 4.88–5.47 ps, relock
0.40–1.42 µs (against 1.372, 56.49, 5.47 and 1.42 in CI). Model.

| N | slow 125 → −40 °C | slow −40 → 125 °C |
|---|---|---|
| 16 | 5, 1.034 | 4, 0.635 |
| 17 | 4, 1.001 | 3, **0.440** |
| 18 | 4, 1.209 | 3, 0.592 |
| 19 | 3, 0.966 | 2, 0.557 |
| 20 | 2, 0.894 | 2, 0.705 |
| 21 | 2, 1.046 | 1, **0.531** |
| 22 | 1, 0.847 | 1, 0.670 |
| 23 | 1, 0.977 | 0, 0.614 |
| 24 | 0, 0.836 | 0, 0.758 |

2 of these 18 are out: calibrated cold and run hot, N = 17 locks at 0.440 V and N = 21 at 0.531 V.
The ring at slow runs about 11% faster hot than cold at 0.5 V, far over the ±3% drift budget the
band spacing assumes (design review R6), and a cold search wants the opposite lean to a 1.89 V
one, so no last-step rule holds both. Listed (drift_after_search).

### On the drawn ring (commit d0d7cf8)
The same run with the ring extracted and the pump code set by the logic. Model.

| calibrate → run | N out of the window |
|---|---|
| slow 1.71 V → slow 1.89 V | none |
| slow 1.89 V → slow 1.71 V | **N = 23 (1.355 V)** |
| fast 1.89 V → fast 1.71 V, and back | none |
| fast −40 °C → fast 125 °C, and back | none |
| slow 125 °C ↔ slow −40 °C | not run: the model bench at slow, −40 °C stopped on its ring staircase (code 3 at 0.5 V moved 0.23% within a step, against 0.2%) |

1 of the 54 cases run is out (listed, drift_after_search); the drawn ring's bands share at least
63.7% of a step at slow, against 33.9% on the schematic ring. The script now goes on past a
condition whose run failed and exits 1.

### On the schematic ring
`bash benches/drift.sh`: the model bench's parameters at slow and fast and with the supply or
temperature at its other end, then `model/drift.py`: search and lock with one, hold the code,
solve the lock voltage with the other, every N, both ways. Model. A lock voltage inside 0.55–1.25 V
(the window less 50 mV) counts as in.

| calibrate → run | N out of the window |
|---|---|
| slow 1.71 V → slow 1.89 V | none |
| slow 1.89 V → slow 1.71 V | **N = 17 (1.318 V), N = 23 (1.253 V)** |
| fast 1.89 V → fast 1.71 V | **N = 23 (1.269 V)** |
| fast 1.71 V → fast 1.89 V | none |
| fast −40 °C → fast 125 °C | none |
| fast 125 °C → fast −40 °C | none |
| slow 125 °C → slow −40 °C | none |
| slow −40 °C → slow 125 °C | **N = 16 (0.453 V), N = 20 (0.525 V)** |

Where the supply falls after the search the ring slows and the lock voltage rises: at slow N = 17
and 23 (and at fast N = 23) sit near the top of their band's span. Where the slow corner heats
after a search made cold the ring speeds up and N = 16 and 20 fall under the window. 5 of the 72
cases are out. Listed in `signoff/pending`
(drift_after_search); the bands' common span is the ring re-size's, with its layout.

## Crossings (`make corners`, outside CI)
### After the fixed share's rebalance (commit 0797872's ring bias) and the lock window's ratio timing
The oscillator and divider-start benches of `benches/crossings.sh` at its four crossings, and the
lock window with its ratio timing (the same runs, `--out build/lw_X`; at tt / slow / fast 708–718 / 650–659 /
728–770 ps, and 137.6 / 129.3 / 151.0 µW for the bench's two refbufs, PFD and window together)
(`signoff sim build/crossings/pll.toml B --corner X --samples 0`, three at a time), the ring core
extracted; the pump and output-buffer benches do not carry the ring bias and were not run again.

| bench: figure (row) | sscold | ffhot | sf | fs |
|---|---|---|---|---|
| vco: fout_min / fout_max, MHz (≤ 400 / ≥ 600), extracted | 185.1 / 689.6 | 337.6 / 932.0 | 144.6 / 788.5 | 346.2 / 919.5 |
| vco: least overlap, % (≥ 25), extracted | 104.0 | 100.0 | 336.0 | 75.1 |
| vco: supply drift, % (project row, ≤ 6), extracted | **14.17** (14.16) | 4.79 (7.37) | **22.71** (14.96) | **10.96** (11.80) |
| divstart: first-edge spread, VCO periods (project row, ≤ 1), extracted | 0.83 | 0.82 | 0.85 | 0.86 |
| lockwin (ratio timing): threshold, both sides, ps; wrong PHERR (project row, 0) | 633–648; 0 | 734–740; 0 | 664–667; 0 | 715–732; 0 |

In brackets the figures before the rebalance (commit fc532de's run below). The rebalance that meets
the supply drift at the three sign-off corners moves it at the crossings both ways: met at ffhot,
a little lower at fs, the same at sscold and half as much again at sf. The fixed share's supply
compensation (RX's current against RF's) is set by the sign-off corners' devices and does not hold
at the skewed ones (listed, crossings).

### After the ring bias's standby change and the pump's VDUM switch (commit fc532de)
`make corners` (`bash benches/crossings.sh`) on fc532de (its pump stopped the VDUM buffer in
standby; the pump of 3035fd2 on, which keeps a twelfth of it, was not run at the crossings: with
CP_EN high both carry the same devices' current), the ring core extracted, no mismatch; the
oscillator bench at sscold stopped with "timestep too small" on one run's last step (1e-23 s before
its stop) and ran again with ba46a7b's stop rounded up to the 10 ps step. Pump code by the supply,
as below.

| bench: figure (row) | sscold | ffhot | sf | fs |
|---|---|---|---|---|
| vco: fout_min / fout_max, MHz (≤ 400 / ≥ 600), extracted | 176.8 / 681.7 | 348.0 / 938.8 | 150.5 / 794.7 | 343.8 / 917.8 |
| vco: least overlap, % (≥ 25), extracted | 127.7 | 83.3 | 315.6 | 79.0 |
| vco: supply drift, % (project row, ≤ 6), extracted | **14.16** | **7.37** | **14.96** | **11.80** |
| outbuf: duty, 600 / 500 / 400 MHz, % (48–52) | 49.30 / 49.40 / 49.51 | 50.66 / 50.54 / 50.43 | 49.79 / 49.81 / 49.85 | 49.98 / 49.98 / 49.98 |
| pump: static phase error, 0.5..1.3 V, ps (±150) | −41.4..+21.2 | −82.0..+46.2 | −45.4..+24.1 | −62.2..+14.5 |
| pump: Icp·R, V | 0.66–1.53 | 0.83–1.40 | 0.51–1.11 | 0.52–0.96 |
| lockwin: threshold, ps; wrong PHERR (project row, 0) | 1291–1347; **41** | 383–391; **18** | 834–840; **2** | 536–540; **4** |
| divstart: first-edge spread, VCO periods (project row, ≤ 1), extracted | 0.83 | 0.82 | 0.82 | 0.83 |

Every figure is within 0.3 ps, 0.1 MHz and 0.02% of bc8143a's below: the ring bias's standby
devices and the pump's switches leave the running circuits as they were. The same rows miss
(listed, crossings).

### On the drawn ring (commit bc8143a)
The same script with the ring core extracted. The pump bench takes its pump code from the supply
(code 3 at 1.71 V, so at sscold and at ffhot, where the logic would set a lower code for the fast
ring; code 1 at 1.80 V): read its figures as the largest current's at ffhot. No mismatch.

| bench: figure (row) | sscold | ffhot | sf | fs |
|---|---|---|---|---|
| vco: fout_min / fout_max, MHz (≤ 400 / ≥ 600), extracted | 176.8 / 681.7 | 348.1 / 938.9 | 150.5 / 794.7 | 343.8 / 917.8 |
| vco: least overlap, % (≥ 25), extracted | 127.7 | 83.2 | 315.6 | 79.0 |
| vco: Kvco/f, /V, extracted | 0.188–0.536 | 0.089–0.405 | 0.233–1.163 | 0.123–0.344 |
| vco: supply drift, % (project row, ≤ 6), extracted | **14.16** | **7.37** | **14.96** | **11.80** |
| outbuf: duty, 600 / 500 / 400 MHz, % (48–52) | 49.30 / 49.40 / 49.51 | 50.66 / 50.54 / 50.43 | 49.79 / 49.81 / 49.85 | 49.98 / 49.98 / 49.98 |
| pump: static phase error, 0.5..1.3 V, ps (±150) | −41.3..+21.2 | −82.2..+46.3 | −45.3..+24.1 | −62.5..+14.5 |
| pump: Icp·R, V | 0.66–1.53 | 0.84–1.40 | 0.51–1.10 | 0.51–0.96 |
| lockwin: threshold, ps; wrong PHERR (project row, 0) | 1291–1347; **41** | 383–391; **18** | 834–840; **2** | 536–540; **4** |
| divstart: first-edge spread, VCO periods (project row, ≤ 1), extracted | 0.83 | 0.82 | 0.82 | 0.83 |

Range and band overlap hold at every crossing on the drawn ring. What misses (listed, crossings):
the supply drift at fixed code, 7.4–15.0% against the project's 6% (8.05% at the slow corner
itself); the lock window's threshold follows its bias current (0.38 to 1.35 ns), so the bench's
fixed offsets, set for the three sign-off corners, read wrong PHERR; at sf Kvco/f reaches 1.16 /V
at its steepest segment, and the model's bandwidth, with the pump code the logic would set there,
was not run at the crossings.

### On the schematic ring
`bash benches/crossings.sh` on this version: each block's shortest bench through `signoff sim`
with the crossings added to a copy of the configuration, no mismatch. Schematic.
sscold: ss, 1.71 V, −40 °C, res and cap high; ffhot: ff, 1.71 V, 125 °C, res and cap low; sf:
1.80 V, 27 °C, res and cap high; fs: 1.80 V, 27 °C, res and cap low.

| bench: figure (row) | sscold | ffhot | sf | fs |
|---|---|---|---|---|
| vco: fout_min / fout_max, MHz (≤ 400 / ≥ 600) | 170.2 / 646.4 | 372.7 / 936.4 | 166.5 / 733.3 | 361.0 / 893.8 |
| vco: least overlap, % (≥ 25) | 57.2 | 62.9 | 127.4 | 68.4 |
| vco: Kvco/f, /V | 0.155–0.265 | 0.112–0.224 | 0.254–0.465 | 0.122–0.186 |
| vco: supply drift, % (project row, ≤ 6) | **11.63** | **6.52** | −2.52 | **9.46** |
| outbuf: duty, 600 / 500 / 400 MHz, % (48–52) | 49.30 / 49.40 / 49.51 | 50.66 / 50.54 / 50.43 | 49.79 / 49.81 / 49.85 | 49.98 / 49.98 / 49.98 |
| pump: static phase error, 0.5..1.3 V, ps (±150) | −40.6..+27.0 | −84.3..+48.3 | −45.7..+14.7 | −57.9..+3.3 |
| pump: Icp·R, V | 0.74–1.25 | 0.79–1.22 | 0.79–1.32 | 0.82–1.30 |
| lockwin: threshold, ps; wrong PHERR (project row, 0) | 1291–1347; **42** | 383–391; **18** | 840–859; **3** | 536–540; **4** |
| divstart: first-edge spread, VCO periods (project row, ≤ 1) | 0.83 | 0.82 | 0.85 | 0.83 |

What misses at the crossings, listed in `signoff/pending` under `crossings`:
- the supply drift at fixed code and VCTRL, 11.6% at sscold, 9.5% at fs and 6.5% at ffhot (the
  ring's fixed share and its starve devices, re-sized with the ring's layout next);
- the lock window's threshold follows its bias current (0.38 to 1.35 ns), so the lockwin bench's
  fixed offsets, set for the three sign-off corners, read wrong PHERR at every crossing. The
  window still separates lock (static phase error under 150 ps) from loss of lock, but its
  threshold is not held to ±15%.
- At sf, Kvco/f reaches 0.47 /V, against at most 0.36 at the sign-off corners: the model's
  bandwidth was not run at the crossings; at the fast corner it already reaches 2.81 MHz of 3.0.

## Lock window under mismatch (`make lockwin-mc`, outside CI)
### The cell of commit 409759e (units 0.75/8, no MIM on A and B, comparator 2/0.5 with lvt loads 2/0.7, second stage 1.4/0.5)
`make lockwin-mc` (seeds 1–10 at each corner, two corners at a time, one thread a run; the cell's
commits on b7ba21d's tree, schematic). Nominal (the lockwin bench, no mismatch): 717.4–733.4 /
625.6–658.7 / 715.9–728.3 ps, 0 wrong PHERR, supply power 156.3 / 147.6 / 170.6 µW (tt / slow /
fast). At the four crossings (the lockwin bench with `benches/crossings.sh`'s corners, commit
34ff87c): 608.8–648.2 (sscold), 764.7–776.5 (ffhot), 664.1–667.2 (sf), 694.1–731.5 ps (fs), 0
wrong PHERR.

| corner | threshold, ps (least–most over both sides) | mean | σ | wrong PHERR | samples with any |
|---|---|---|---|---|---|
| tt | 669.4–755.7 | 710.3 | 24.8 | 0 | 0 of 10 |
| slow | 606.0–707.0 | 655.9 | 23.5 | 0 | 0 of 10 |
| fast | 699.6–822.6 | 770.7 | 29.2 | 0–1 | 1 of 10 (sample 9: −810 ps read low) |

Mean ± 3σ: 636–785 / 585–726 / 683–858 ps, outside 700 ps ± 15% (595–805) by 10 ps at slow and
53 ps at fast. 48.2 core-minutes for the 30 runs (1.95 the longest).

### The cell of commit 65ed1aa (ratio timing, comparator input pair 1/0.5 µm)
`bash benches/lockwin_mc.sh`: the lockwin bench with the kit's mismatch, 10 samples (seeds 1–10)
at each of tt, slow and fast, the three corners side by side, one thread a run, about 25 minutes;
schematic. The lock_window row's copy judges every sample (0 wrong PHERR outside 700 ps ± 15%).

| corner | threshold, ps (least–most over both sides) | σ | wrong PHERR | samples with any |
|---|---|---|---|---|
| tt | 551.9–817.6 | 64.7 | 0–2 | 2 of 10 |
| slow | 550.0–820.3 | 75.9 | 0–3 | 4 of 10 |
| fast | 625.3–869.7 | 63.5 | 0–3 | 1 of 10 |

Without mismatch the same bench reads 708–718 / 650–659 / 728–770 ps with 0 wrong (CI run of
fecf60a). The cell's own estimate of one unit's mismatch (about 2%) is far from the 9–11% of 700 ps
seen here. Supply current under mismatch 133–147 / 125–137 / 146–162 µW of power from the cell's
own supply (tt / slow / fast). PHERR changed at most once a cycle, 8.41–9.01 ns from any REF edge.

## Earlier runs: the first loop's whole transistor loop (R12)
`benches/loop.py`, N = 20 (1000 MHz VCO, 500 MHz CLKOUT), trap, 20 ps largest step (50 a VCO
cycle), one thread. Each run first sweeps the ring at the corner for the preset band and VCTRL
(about 1.5 minutes), then (since the second version of the bench) runs the PLL with the pump off
for 30 ns to find the divider's first edge and the reference buffer's delay at the corner, so that
the loop starts with DIV about 300 ps behind REF.

| run | corner | length | tail_pp_ps (≤ 20) | fout_err_pct | power_mw | initial error | VCTRL preset → end | wall |
|---|---|---|---|---|---|---|---|---|
| first cut (ring before its second pass), standalone | tt | 2.0 µs | 13.7 | −0.004 | 2.10 | +927 ps | 0.806 → 0.791 V | 1220 s |
| first bench version: `signoff sim … loop --corner tt,slow,fast` and the first CI run (equal) | tt | 1.6 µs | 5.04 | −0.0015 | 2.36 | +458 ps | 0.855 → 0.856 V | 1453 s |
| same | slow | 1.6 µs | 16.3 | −0.0044 | 2.13 | +967 ps | 1.042 → 1.045 V | 1376 s |
| same | fast | 1.6 µs | 26.1 (missed) | +0.0061 | 2.75 | −4815 ps | 0.855 → 0.855 V | 1671 s |
| second bench version: the CI run of the final code (commit fd8930a) | tt | 1.6 µs | 3.06 | -0.0014 | 2.36 | +297 ps | 0.855 → 0.856 V | 1399 s |
| second bench version: the CI run of the final code (commit fd8930a) | slow | 1.6 µs | 1.38 | -0.0005 | 2.13 | +295 ps | 1.042 → 1.045 V | 1308 s |
| second bench version: the CI run of the final code (commit fd8930a) | fast | 1.6 µs | 19.45 | -0.0053 | 2.75 | +3547 ps | 0.855 → 0.854 V | 1659 s |
| second bench version, standalone ngspice (without signoff's start-up file, below) | tt / slow / fast | 1.6 µs | 3.02 / 6.93 / 6.41 | −0.0013 / −0.0016 / −0.0021 | 2.36 / 2.13 / 2.75 | +297 / +295 / +1635 ps | — | 987 / 957 / 1133 s |

The first cut's VCTRL settled 15 mV below its preset and kept moving: the ring's band bank drifted
for microseconds (doc/failures.md); after the ring's second pass the end VCTRL sits within 5 mV
of the preset. The first bench version placed the first reference edge from the divider latency
seen at tt; at fast the divider's first edge after reset comes about 5 VCO cycles early (15.3 ns
after release against 21.9 ns at tt: listed with standby and wake in signoff/pending), so that run
started 4.8 ns off and had not settled in 1.6 µs. The second version measures that edge at the
corner. It does not always succeed at fast: there the divider's first edge after reset is not the
same from run to run (13.3 ns in the pump-off run of the final CI run, then 3.5 ns later in its loop
run), so that loop started 3.5 ns off and reached 19.45 ps, inside the 20 ps row by little. Under
signoff, ngspice reads signoff's own start-up file (ngbehavior=hsa among its settings); the same
decks run standalone without it give slightly different figures (the standalone row above).

Run time (R12): 16–28 minutes a corner on one thread, depending on how many simulations share the
8 cores (81,765 time points for 1.6 µs at tt). That is under the specification's 30 minutes a
corner, with little to spare: on a machine with fewer cores, or with a longer run, a corner would
pass 30 minutes, and CI would then take the specification's two-run form (settling with
behavioural oscillator and dividers fitted to their benches at the corner, plus ten reference
cycles on transistors started in lock), keeping the whole loop as a make target. The bench allows
40 minutes before signoff stops it. The whole CI run took about 50 minutes on 8 cores (the sign-off
step 2994 s), the loop corners starting after the block benches.

## Earlier runs: behavioural stand-ins swapped for transistors
The loop closed first on the stand-ins of `benches/standins.sp` (an ideal VCO from a phase
integrator, XSPICE divider and PFD, ideal pump currents, ideal R and C), then with blocks swapped
for their transistors. A first pass at tt, 3 µs a step, with the loop script of the signoff run
above (its stand-in divider is not reset, so each step started about 3.3 ns off):

| step | blocks on transistors | tail_pp_ps | settle_us | fout_err_pct | VCTRL end |
|---|---|---|---|---|---|
| 0 | none | 5.99 | 1.52 | +0.0003 | 0.9001 |
| 1 | lf | 6.20 | 1.54 | +0.0019 | 0.9000 |
| 2 | lf, bias | 6.08 | 1.54 | +0.0001 | 0.9000 |
| 3 | lf, bias, refbuf | 10.0 | 1.50 | +0.0007 | 0.9000 |
| 4 | lf, bias, refbuf, pfd | 9.90 | 1.82 | +0.0009 | 0.9001 |
| 6 | … and cp with the stand-in corrector | 177 (no lock) | — | −0.0465 | 0.8984 |
| all | every block (the signoff tt run above) | 5.04 | — | −0.0015 | 0.856 |

Step 6 does not lock because the pump takes its current from the corrector, which that step left
as a stand-in with no current: the pump and corrector now swap together. The steps from the
lock window on were stopped unfinished to free the machine for CI; `make swaps` now runs the settling run step by step; it was not run on this version.

## The drawn ring in the loop (design runs)
The ring core is drawn (`layout/ring.tcl`), and every bench of both configurations simulates its
extraction. `layout/ring_ext.tcl` extracts the built GDS as the sign-off's match does (flat, C
only, no threshold) with parallel devices merged, and both configurations sign off on that netlist
(`extracted`): 98 devices for 490, the same nets and the same 1196.5 fF of wiring capacitance.
The model bench's first staircase deck, cut to 150 ns at tt, ran in 26.7 s on it against 97.4 s
on the unmerged netlist, with identical frequencies (1425.5, 1615.2, 1650.9 MHz over three
windows). `signoff run signoff/ring.toml` on commit d0d7cf8: SIGNOFF PASS (DRC, LVS, extraction,
the ring bench at three corners, the layout fault caught by LVS); ring bench, extracted:
fout_min 241.65 / 192.32 MHz, fout_max 868.69 / 666.43 MHz, least overlap 178.9 / 63.7% (tt /
slow; 0.9 minutes at tt).

The ring bench on the same core's schematic (`signoff sim signoff/ring.toml ring --corner C
--schematic`, commit be45115, one run a corner side by side): fout_min 293.6 / 235.0 / 364.7 MHz,
fout_max 1560.9 / 1187.4 / 2055.9 MHz, least overlap 182.7 / 96.7 / 320.2% (tt / slow / fast),
against the extraction's 241.7 / 192.3 / 297.5, 868.7 / 666.4 / 1128.3 and 178.9 / 63.7 / 333.8
in the CI run of bc8143a.

### The pump-current code (commit d0d7cf8)
With one pump current the bandwidth spread 3.4:1 on the drawn ring (below). The logic now sets a
2-bit pump code from N and the band it found (`doc/logic.md`), and the corrector's output has four
binary-weighted legs; the filter's own C2 is 0.35 pF, since the ring's V->I gate sits on VCTRL
beside it. Model bench, one run a corner side by side (extracted ring, every other block a
schematic; `build/lead/m2_*`):

| corner | code at every band | code gains 0..3 | C2 seen (pF) | bandwidth, 32 values (1.3–3.0 MHz) | phase margin (≥ 50°) | relock (µs) | cold lock (µs) | jitter (ps) | minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.756, 1, 1.287, 1.527 | 0.834 | 1.695–2.586 | 58.7–63.2 | 0.36–1.22 | 14.04–14.76 | — | 5.9 |
| slow | 3 | 0.755, 1, 1.284, 1.523 | 0.874 | 1.496–2.615 | 56.9–64.5 | 0.40–1.42 | 14.62–**15.04** | 4.96–5.44 | 9.4 |
| fast | 0 | 0.757, 1, 1.288, 1.527 | 0.799 | 1.959–2.708 | 58.5–61.3 | 0.54–1.00 | 12.60–14.08 | — | 6.6 |

Over every band end and corner the bandwidth spans 1.50–2.71 MHz (1.81:1), within the design
review's 2.0:1. Loop bench (two-run form, `build/lead/l_*`), every row met:

| corner | lock tail (ps) | frequency error | model against the loop | count errors, sign | power (mW) | core-minutes |
|---|---|---|---|---|---|---|
| tt | 2.54 | 0.0007% | 5.5% | 0, right | 11.06 | 16.3 |
| slow | 4.45 | 0.0012% | 5.1% | 0, right | 9.21 | 15.5 |
| fast | 0.09 | 0.0001% | 5.0% | 0, right | 12.00 | 17.8 |

At slow, with code 3: static phase error −121.4…+100.3 ps over 0.5..1.3 V (3-sigma of ten
samples, ±150), reference spur −64.8 dBc worst (≤ −35). Logic bench on the parameter files of
`make params`: 295 checks, 0 failures; reset test 0 unknown bits.

### First runs on the drawn ring, before the pump code
`make layout` builds `build/layout/ring.gds` (77.9 x 71.6 um, 5577 um²) from `layout/ring.tcl`;
`signoff run signoff/ring.toml --only drc,lvs,pex,faults` passed DRC (Magic's full rules and the
kit's KLayout deck), LVS against `ip/ring.sp`, extraction (1197 fF of wiring), and caught the layout
fault (bits 0 and 1 of the bank swapped, caught by LVS). The ring bench, one corner at a time
(`signoff sim signoff/ring.toml ring --corner C`, and `--schematic` for the same core unextracted):

| corner | fout_min (≤ 400 MHz) extracted / schematic | fout_max (≥ 600) | least overlap (≥ 25%) | minutes extracted / schematic |
|---|---|---|---|---|
| tt | 242.7 / 294.9 | 875.9 / 1573.9 | 184.1 / 188.5 | 2.7 / 0.7 |
| slow | 193.1 / 236.0 | 672.9 / 1198.6 | 70.1 / 105.0 | 3.0 / 0.7 |
| fast | 298.8 / 366.5 | 1138.8 / 2076.4 | 339.8 / 327.0 | 4.9 / 1.3 |

The extracted ring runs at 0.56 of its schematic at fout_max. The oscillator bench on the same
extraction (nine levels, 17–24 minutes a corner): supply drift 5.34 / 8.45 / 0.36%, ring power
9.10 / 7.66 / 10.77 mW (tt / slow / fast), Kvco/f 0.195–0.598, 0.121–0.461, 0.222–0.970 /V; the
smallest common span of adjacent bands 9.3% at slow (codes 3 and 4). The model bench did not run
through on it: its ring staircase does not settle on the re-sized V->I (`doc/failures.md`). A
bandwidth estimate from the model's open loop on the pump's DC currents and these Kvco/f, without
the V->I's 0.46 pF on VCTRL, spreads 1.11–3.27 MHz (2.95:1), outside the 1.3–3.0 MHz row at slow's
and fast's band ends: the pump current must follow the oscillator's corner.

### With the V->I's fold at 40 and 26 units (commit dfed21b)
One run a bench and corner, side by side (six runs on 8 cores), the drawn ring extracted, every
other block a schematic. Oscillator bench (three levels a band, 6.6 / 8.6 / 9.8 minutes):

| corner | fout_min / fout_max (MHz) | least overlap | supply drift | ring power | Kvco/f (/V) |
|---|---|---|---|---|---|
| tt | 241.9 / 868.8 | 179.1% | 4.75% | 8.94 mW | 0.166–0.677 |
| slow | 192.5 / 666.6 | 63.9% | **8.05%** | 7.53 mW | 0.109–0.454 |
| fast | 297.9 / 1127.9 | 334.0% | 1.19% | 10.57 mW | 0.233–0.941 |

Model bench (the ring's staircases now settle: largest period change in a step 0.15 / 0.09 /
0.18%, against 0.2%; the V->I adds 0.47 pF to C2; 22.5 / 33.5 / 25.0 minutes, the noise budget at slow
included):

| corner | bandwidth, 32 values (1.3–3.0 MHz) | phase margin (≥ 50°) | relock (≤ 2 µs) | cold lock (stretch ≤ 15 µs) |
|---|---|---|---|---|
| tt | 1.568–2.367 | 53.4–59.0 | 0.66–1.22 | 14.06–14.76 |
| slow | **0.936**–1.627 (17 below) | 57.8–61.5 | 0.50–1.70 | 14.86–**15.16** |
| fast | 2.344–**3.202** (12 above) | **49.2**–55.0 (8 below) | 0.46–0.92 | 12.54–14.02 |

Jitter at slow (model, N = 16, 20, 24): 6.92–7.69 ps rms (≤ 12; stretch ≤ 9 met). The bandwidth
spreads 0.94–3.20 MHz (3.4:1) over corners and band ends: the pump current must follow the
oscillator's corner (design review R14) before the loop is refitted; the model and loop benches'
22–30 minutes a corner do not fit the 200 core-minute budget as they are.
