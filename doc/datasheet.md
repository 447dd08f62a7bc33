# muslin-clock datasheet

Integer-N charge-pump PLL with a banded ring oscillator, SKY130 (sky130_fd_pr, 1.8 V core).
You get a 400–600 MHz clock in 25 MHz steps from a 50 MHz reference: the PLL finds its oscillator
band by itself, locks, and reports lock. Every figure below names its run in `doc/runs.md` and
says whether it is a **schematic** simulation (kit models, junction areas, estimated wire loads;
nothing is laid out yet) or a **model** figure (the Python loop and noise model on parameters
measured from the schematic at that corner). Rows of the specification that no run answers yet,
or that miss, are in `signoff/pending`.

## Operating conditions
| | |
|---|---|
| supply | 1.8 V ± 5% |
| temperature | −40 to 125 °C |
| reference | 50 MHz, from a 50 Ω source |
| output | N × 25 MHz, N = 16..24 (400–600 MHz), into 100 fF |
| corners simulated | tt (tt, 1.80 V, 27 °C); slow (ss, 1.71 V, 125 °C, R and C high); fast (ff, 1.89 V, −40 °C, R and C low) |

## Pins
| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| REF_IN | in | 50 MHz reference |
| CLKOUT | out | f_VCO/2, 50% duty, into the fabric's 100 fF |
| DIV | out | divider output (f_REF when locked), for the logic's band-search counter |
| PHERR | out | high when \|REF − DIV\| exceeded about 0.7 ns in the last reference cycle; asynchronous to REF: synchronise with two flops |
| BAND3..BAND0 | in | oscillator band code, code 0 fastest |
| N4..N0 | in | modulus N = 4·N[4:2] + N[1:0], 16..24 |
| VCO_EN, CP_EN | in | ring and pump enables (high runs) |
| DIV_RSTN | in | divider and PFD reset (low resets) |
| VC_SET | in | high holds VCTRL at VDD/2 for band search |
| C1_ISO | in | high isolates the integrating capacitor (standby) |
| PUMP1, PUMP0 | in | pump-current code from the logic: 0 ×0.72, 1 ×1.00, 2 ×1.28, 3 ×1.55 (a slower ring gets more current) |

## Registers (control logic, `rtl/pll_ctrl.sv`)
You write N (16..24) and the logic searches the band and relocks; any other value is refused and
sets the error bit. Writes count from the third REF edge after `rst_n` rises.

| addr | name | bits | access | reset |
|---|---|---|---|---|
| 0 | N | [4:0] modulus, 16..24 | read, write | 20 |
| 1 | OVERRIDE | [4] enable, [3:0] band code (skips the search) | read, write | 0 |
| 2 | STATUS | [7:4] band, [3] standby, [2] N refused, [1] search failed, [0] locked | read | 0 |
| 3 | STATE | [5:4] pump code, [3:0] sequencer state | read | 0x10 |

## Operating modes
| mode | what happens | time |
|---|---|---|
| cold start | bias settle (160 REF cycles, for the ring's filtered bias), band search with VCTRL held at VC_SET (six counts of 64 REF cycles, nearer of the two bracketing codes), loop closed, lock after 32 cycles with PHERR low | 12.7–15.3 µs to 100 ps phase error (model, N = 16, 20, 24 over the corners; the stretch row is 15 µs) |
| run | lock watched on PHERR (through two flops); loss after 4 cycles with PHERR high or a count outside 64 ± 1; a full search follows | — |
| N change | every accepted N starts a full search, lock cleared until it ends | about 10 µs of search |
| standby | STANDBY high: ring stages and pump off, C1 isolated, divider and PFD in reset, band and N held; bias and the ring's fixed share stay on (about 0.35 mA at tt) so the ring restarts at once | — |
| wake | STANDBY low: ring on (at frequency within about 20 ns), C1 reconnected and the pump on after 8 REF cycles, divider and PFD released together on REF's falling edge; the first DIV edge comes about N/2 VCO cycles later | relock 0.44–1.62 µs to 100 ps after 100 µs of standby (model, the corners) |

## Loop
| parameter | value |
|---|---|
| control window | 0.5–1.3 V |
| oscillator | 3 current-starved stages with 1:1 starve masters and a low-passed fixed share, 4-bit binary MIM bank; Kvco/f 0.18–0.31 /V at tt |
| pump | current steering with a unity-gain dummy driver; Icp = VREF/R_REP shaped by the folding corrector, 40–66 µA over the window at tt (Icp·R 0.80–1.31 V) |
| filter | R = 20 kΩ (res_high_po), C1 = 24 pF, C2 = 0.8 pF (cap_mim_m3_1, about 12,300 µm²) |
| bandwidth, phase margin | 1.37–2.81 MHz and 59.2–64.6° at both ends of every band over tt, slow and fast (model) |
| PFD reset pulse | 284–482 ps over the corners |
| divider | TSPC 4/5 prescaler with its release retimed onto the VCO, pulse-swallow counters, exactly N for N = 16..24; first DIV edge 10.1–11.6 ns after release at N = 20 |

## Results (over the corners)
Every row of the specification at every corner it names, from the CI sign-off run of commit
fe14e83 (`bash .ci/run` on a clean clone, HOME empty: `signoff run signoff/pll.toml`; `doc/runs.md`). **S** marks a schematic simulation (kit models, junction
areas, estimated wire loads; nothing is laid out yet), **M** a model figure (the Python loop and
noise model on blocks measured at that corner). Every unmet or unbuilt item is in `signoff/pending`.

| row (limit) | tt | slow | fast | bench |
|---|---|---|---|---|
| lock: REF–DIV peak-to-peak over the last 20 cycles after a 1 ns step (≤ 20 ps), S | 1.98 ps | 4.88 | 0.53 | loop, settling run |
| lock: output frequency error (±0.1%), S | 0.0005% | 0.0014 | 0.0000 | loop, settling run |
| right count and correction sign, ten cycles of the whole transistor PLL, S | 0 errors, right sign | same | same | loop, run 2 |
| power, whole analog IP (≤ 14 mW at tt), S | **5.51 mW** | — | — | loop, run 2 |
| model against the loop on the 1 ns step (≤ 20%), S and M | 5.9% | 5.8 | 6.6 | loop |
| bandwidth, both ends of every band (1.3–3.0 MHz), M | 1.89–2.21 | 1.37–1.61 | 2.40–2.81 | model |
| phase margin, same (≥ 50°), M | 61.2–62.7° | 63.5–64.6 | 59.2–60.9 | model |
| integrated jitter 10 kHz–25 MHz, N = 16, 20, 24 (≤ 12 ps at slow; stretch 9), M | — | **8.84–9.64 ps** | — | model |
| relock after 100 µs of standby, N = 16, 20, 24 (≤ 2 µs), M | 0.58–1.24 µs | 0.44–1.62 | 0.34–1.02 | model |
| cold lock through band search (stretch ≤ 15 µs), M | 13.3–14.7 µs | 14.8–15.3 (missed) | 12.7–14.2 | model |
| output range: lowest / highest CLKOUT (≤ 400 / ≥ 600 MHz), S | 251.5 / 823.3 MHz | 182.2 / 641.1 | 354.8 / 1069 | vco |
| band overlap, least adjacent pair (≥ 25% of step), S | 111.3% | 33.9 | 210.6 | vco |
| prescaler headroom (≥ 10%), S | 145% | 157.9 | 131.4 | presc |
| duty at 600/500/400 MHz, 10 mismatch samples (48–52%), S | 49.78–50.40% | 50.00–50.95 | 49.88–50.29 | outbuf |
| static phase error at 0.5..1.3 V, 10 samples (±150 ps), S | −76.0…+17.7 ps | −104.5…+63.0 | −60.9…+8.6 | pump |
| reference spur at 0.5 / 0.9 / 1.3 V (≤ −35 dBc), S | −64.3 dBc worst | −68.1 | −60.2 | spur |
| logic bench: failures / checks; reset test: unknown outputs | 0 / 235; 0 | | | logic (RTL) |
| project rows: lock window wrong PHERR (0); divider modulus error (0); first-edge spread (≤ 1 VCO period), S | 0; 0; 0.83 | 0; 0; 0.84 | 0; 0; 0.82 | lockwin, presc, divstart |
| project row: fixed-code drift over the supply's ±5% (≤ 6%), S | 3.36% | **6.02 (missed)** | 0.61 | vco |
| flow: slack, routing, antennas | not built | | | |

The 3-sigma rows of duty (600, 500, 400 MHz) and static phase error (0.5, 0.9, 1.3 V) are met at
every corner in the same run (`doc/runs.md`). The whole transistor loop, run outside CI
(`make loop-whole`), locks from the same 1 ns step at every corner: 1.93 / 3.89 / 0.16 ps, with
the model 12.3 / 16.3 / 23.6% away (the fast corner is over 20% and listed).

The technique: the pump's current comes from the folding corrector, which flattens Icp·Kvco/f over
the control window (`doc/plots/correction.png`, first loop's ring); with it the loop's bandwidth
stays within 1.37–2.81 MHz over every band end at every corner (model). The ring's bias is
low-passed where it carries no tuning signal, which brought the jitter estimate at slow from 45 to
under 10 ps (`doc/plots/phase_noise_slow.png`). Lock transient at tt: `doc/plots/lock_tt.png`
(`make lock` on a clean clone, settling run against the model).

## Integration notes
- Supplies: one 1.8 V ±5% supply; the analog IP draws 5.51 mW at tt while locked (schematic).
- Reference: 50 MHz through a 50 Ω source with 200 ps edges (as every bench drives it).
- Load: CLKOUT drives 100 fF; DIV and PHERR go to the control logic only.
- Start-up: hold `rst_n` low until the supply is up; the logic waits 3.2 µs for the bias.
- Jitter is an estimate from device noise and simulated sensitivities (ngspice has no periodic
  noise analysis): treat it as a design figure, not a measurement.

## Not met or not built
Everything here stands in `signoff/pending`: the logic's flow (slack, routing, antennas), the
ring's layout and its extracted figures, standby and wake simulated on transistors with the logic
acting, the second circuit fault and the layout fault, the supply drift at fixed code at slow, a
pump current that follows the oscillator's corner (the bandwidth spreads 2.05:1), the drift after
search in 5 of 72 cases, the model against the whole transistor loop at fast, what misses at the
crossings.
