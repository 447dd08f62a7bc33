# Run records

Every figure in the README, the datasheet and the review table names one of these runs. All are
**schematic** simulations: the kit's models (`libs.tech/combined`), junction areas and estimated
wire loads; nothing is laid out or extracted yet. Machine: 8 cores, ngspice 45, one thread a run.

## Block benches (the CI sign-off run)
`bash .ci/run` on a clean clone (HOME empty), which runs `signoff run signoff/pll.toml` whole:
every bench at tt, slow and fast, with 10 fixed-seed mismatch samples where the row has samples.
Values from its `spec/values.csv` (min..max over the values printed at each corner). The runs of
commits 7368edf and fd8930a (the final code) gave the same block figures; the loop's are below.

| row (limit) | tt | slow | fast |
|---|---|---|---|
| range_low: fout_min_mhz (≤ 400) | 260.83 | 185.01 | 373.27 |
| range_high: fout_max_mhz (≥ 600) | 835.18 | 643.59 | 1093.29 |
| band_overlap: every adjacent pair (≥ 25%) | 95.68..442.59 | 27.17..287.76 | 186.19..643.84 |
| presc_headroom (≥ 10%) | 151.2 | 164.5 | 133.3 |
| divider_modulus, N = 16..24 (project row, 0) | 0 | 0 | 0 |
| duty: every frequency, every sample (48..52%) | 49.78..50.40 | 50.00..50.95 | 49.88..50.29 |
| duty_600_3sigma (project row, 48..52%) | 49.39..50.63 | 49.47..51.29 | 49.62..50.43 |
| spe: every control voltage, every sample (±150 ps) | −76.1..+20.1 | −103.4..+64.7 | −66.0..+7.2 |
| spe_centre_3sigma (project row, ±150 ps) | −63.5..+15.2 | −80.6..+18.6 | −49.1..+8.7 |
| ref_spur: 0.5, 0.9, 1.3 V (≤ −35 dBc) | −78.7..−60.6 | −82.5..−67.0 | −74.4..−60.8 |
| lock_window: wrong PHERR (project row, 0) | 0 | 0 | 0 |
| supply_drift (project row, ≤ 6%) | 4.16 | 6.59 (missed) | 1.63 |

Figures the benches print beside the rows (during design, `signoff sim signoff/pll.toml BENCH
--corner C`): Kvco/f over bands and window 0.17–0.29 /V (tt), 0.12–0.24 (slow), 0.21–0.34 (fast),
at most 1.79:1 over the window in any band; ring power at code 7 and 0.9 V 1.02 / 0.77 / 1.37 mW;
Icp·R at 0.9 V 0.876 V (tt), about 0.90 (slow, sample mean), 0.853 (fast); lock-window threshold
712 / 762 / 663 ps with DIV lagging and 680 / 739 / 616 ps leading, 0 errors in 10 mismatch
samples at tt; PFD reset pulse 345 / 463 / 272 ps.

The corrector: Icp·Kvco/f over 0.5–1.3 V at code 7, tt, is 1.56:1 with a constant pump current and
1.17:1 with the corrector (1.63:1 and 1.19:1 at the worst code), from the pump bench's currents
and the oscillator bench's Kvco/f (`benches/plot_correction.py`, `doc/plots/correction.png`).

## Crossings (outside CI, by hand)
Own headers with the slow corner made cold (ss, 1.71 V, −40 °C) and the fast corner at low supply
and hot (ff, 1.71 V, 125 °C); sf and fs at 27 °C only where said.
- bias: 6.74 µA (ss cold) and 16.29 µA (ff hot) an output, against 10.2 µA at tt; starts at both.
- pfd: reset pulse 449 and 326 ps; UP/DN skews within 16 ps.
- lockwin: threshold 1347/1291 ps (ss cold, 41 errors) and 383/391 ps (ff hot, 18 errors): the
  ramp current follows the bias current. Still a usable lock detector (above the 150 ps static
  phase error limit, below 1.4 ns), but the ±15% band holds only at the three signoff corners.
- cp: DC check with ideal 10 µA bias: Iup/Idn 0.96–1.05 over 0.5–1.3 V at both crossings.
- div2 and outbuf: duty at 600 MHz, no mismatch: 49.31% (ss cold), 50.68% (ff hot), 49.79% (sf),
  49.98% (fs).
- ring, temperature at fixed code (ring and bias alone, tt process): +0.4% / −2.8% at code 0 between
  27 °C and −40 / 125 °C; −0.9% / −1.3% at code 7.
`make corners` (`benches/crossings.sh`) runs every bench at both crossings through signoff; it has
not been run yet.

## Closed loop on transistors (R12)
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

## Behavioural stand-ins swapped for transistors (`make swaps`)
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
lock window on were stopped unfinished to free the machine for CI; `make swaps` runs them all.
