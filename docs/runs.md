# Run records

Every figure in the README, the datasheet and the review table names one of these runs. All are
**schematic** simulations: the kit's models (`libs.tech/combined`), junction areas and estimated
wire loads; nothing is laid out or extracted yet. Machine: 8 cores, ngspice 45, one thread a run.

## Block benches (during design, `signoff sim`)
`signoff sim signoff/pll.toml BENCH --corner C` (with `--samples 10` where the row has samples).

| bench | figure | tt | slow | fast |
|---|---|---|---|---|
| vco | fout_min_mhz (≤ 400) | 260.8 | 185.0 | 373.3 |
| vco | fout_max_mhz (≥ 600) | 835.2 | 643.6 | 1093.3 |
| vco | overlap_pct, least pair (≥ 25) | 95.7 | 27.2 | 186.2 |
| vco | kvco_per_v over bands and window | 0.17–0.29 | 0.12–0.24 | 0.21–0.34 |
| vco | vdd_drift_pct (project row, ≤ 6) | 4.16 | 6.59 | 1.63 |
| vco | ring_power_mw, code 7, 0.9 V | 1.02 | 0.77 | 1.37 |
| presc | headroom_pct (≥ 10) | 151.2 | 147.8 | 146.7 |
| presc | modulus_err, N = 16..24 (project row, 0) | 0 (all nine) | 0 | 0 |
| outbuf | duty_pct at 600 MHz, 10 samples, min..max | 49.78..50.40 | 50.03..50.95 | 49.88..50.29 |
| outbuf | 600 MHz mean ± 3σ | 49.39..50.63 | 49.47..51.29 | 49.62..50.43 |
| pump | spe_ps at 0.9 / 0.5 / 0.7 / 1.1 / 1.3 V, no mismatch | −17.9 / −50.0 / −32.9 / −6.5 / +9.6 | — | −14.3 / −37.0 / −26.3 / −6.9 / +1.0 |
| pump | spe_ps, all values of 10 samples | (earlier pump: −105.9..+4.2) | −103.4..+64.7 | −66.0..+7.2 |
| pump | icp_r_v at 0.9 V | 0.876 | about 0.90 (sample mean) | 0.853 |
| spur | spur_dbc at 0.5 / 0.9 / 1.3 V (≤ −35) | −78.7 / −66.9 / −60.6 | −83.0 / −74.6 / −68.1 (deck run in ngspice directly) | −77.3 / −68.7 / −61.2 (same) |
| lockwin | threshold_ps, DIV lagging / leading | 712 / 680 | 762 / 739 | 663 / 616 |
| lockwin | errors (project row, 0) | 0 (and 0 in 10 samples) | 0 | 0 |

The corrector: Icp·Kvco/f over 0.5–1.3 V at code 7, tt, is 1.56:1 with a constant pump current and
1.17:1 with the corrector (1.63:1 and 1.19:1 at the worst code), from the pump bench's currents
and the oscillator bench's Kvco/f (`benches/plot_correction.py`, `docs/plots/correction.png`).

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
cycle), one thread. Each run first sweeps the ring at the corner for the preset (about 1.5 minutes).

| run | corner | length | tail_pp_ps (≤ 20) | fout_err_pct | power_mw | initial error | VCTRL preset → end | wall |
|---|---|---|---|---|---|---|---|---|
| first cut (ring before its second pass) | tt | 2.0 µs | 13.7 | −0.004 | 2.10 | +927 ps | 0.806 → 0.791 V | 1220 s |
| `signoff sim signoff/pll.toml loop --corner tt,slow,fast -j 3` | tt | 1.6 µs | 5.04 | −0.0015 | 2.36 | +458 ps | 0.855 → 0.856 V | 1453 s |
| same | slow | 1.6 µs | 16.3 | −0.0044 | 2.13 | +967 ps | 1.042 → 1.045 V | 1376 s |
| same | fast | 1.6 µs | 26.1 (missed) | +0.0061 | 2.75 | −4815 ps | 0.855 → 0.855 V | 1671 s |

The first cut's VCTRL settled 15 mV below its preset and kept moving: the ring's band bank drifted
for microseconds (docs/failures.md); after the ring's second pass the end VCTRL sits within 3 mV
of the preset. The fast run started 4.8 ns off because the bench then placed the first reference
edge from the divider latency seen at tt.

Run time (R12): 23–28 minutes a corner with 4 to 9 simulations sharing the 8 cores, 81,765 time
points for 1.6 µs at tt. That is under the specification's 30 minutes a corner, with little to
spare: on a machine with fewer cores, or a longer run, a corner would pass 30 minutes, and CI would
then take the specification's two-run form (settling with behavioural oscillator and dividers
fitted to their benches at the corner, plus ten reference cycles on transistors started in lock),
keeping the whole loop as a make target. The bench allows 40 minutes before signoff stops it.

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
