# muslin-clock datasheet (first transistor cut)

Integer-N charge-pump PLL with a banded ring oscillator, SKY130 (sky130_fd_pr, 1.8 V core).
Every figure below is a **schematic** simulation (kit models, junction areas, estimated wire
loads; nothing is laid out yet) and names its run in `doc/runs.md`. Rows of the specification
that no run answers yet are in `signoff/pending`.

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

## Loop
| parameter | value |
|---|---|
| control window | 0.5–1.3 V |
| oscillator | 3 current-starved stages, 4-bit binary MIM bank; Kvco/f 0.17–0.29 /V at tt |
| pump | current steering with a unity-gain dummy driver; Icp = VREF/R_REP, 38–63 µA over the window at tt, shaped by the folding corrector |
| filter | R = 20 kΩ (res_high_po), C1 = 24 pF, C2 = 0.8 pF (cap_mim_m3_1, about 12,300 µm²) |
| corrector | Icp·Kvco/f flat within 1.17:1 at code 7, tt (1.56:1 with a constant pump current) |
| PFD reset pulse | 272–463 ps over the corners |
| divider | TSPC 4/5 prescaler, pulse-swallow counters, exactly N for N = 16..24 |

## Results
Schematic simulations (SKY130 models, junction areas, estimated wire loads; no layout yet) from
the CI sign-off run (`bash .ci/run`, `signoff run signoff/pll.toml`) at tt / slow / fast; each run
is described in `doc/runs.md`, and every unmet or unbuilt row is in `signoff/pending`.

| row (limit) | tt | slow | fast | bench |
|---|---|---|---|---|
| closed loop locks: REF–DIV tail, peak-to-peak (≤ 20 ps) | **3.1 ps** | 1.4 ps | 19.4 ps (little margin: the divider's first edge after reset at fast, doc/runs.md) | loop: whole transistor PLL, N = 20, 1.6 µs |
| closed loop: output frequency error (±0.1%) | -0.0014% | -0.0005% | -0.0053% | loop |
| power (≤ 14 mW at tt) | **2.36 mW** | 2.13 mW | 2.75 mW | loop |
| output range: lowest / highest CLKOUT (≤ 400 / ≥ 600 MHz) | 260.8 / 835.2 MHz | 185.0 / 643.6 | 373.3 / 1093.3 | vco |
| band overlap, least adjacent pair (≥ 25% of step) | 95.7% | 27.2% | 186.2% | vco |
| prescaler headroom over the ring's top (≥ 10%) | 151% | 165% | 133% | presc |
| divide ratio exact for N = 16..24 (project row) | all nine | all nine | all nine | presc |
| duty, 600/500/400 MHz, 10 mismatch samples (48–52%) | 49.78–50.40% | 50.00–50.95% | 49.88–50.29% | outbuf |
| static phase error, 5 control voltages, 10 samples (±150 ps) | −76.1…+20.1 ps | −103.4…+64.7 ps | −66.0…+7.2 ps | pump |
| reference spur, 0.5 / 0.9 / 1.3 V (≤ −35 dBc) | −60.6 dBc worst | −67.0 | −60.8 | spur |
| lock window: wrong PHERR over offsets of both signs (project row, 0) | 0 | 0 | 0 | lockwin |
| fixed-code drift over the supply's ±5% (project row, ≤ 6%) | 4.16% | 6.59% (missed) | 1.63% | vco |
| bandwidth, phase margin, jitter, relock, model agreement | not built: the loop model comes next | | | |
| logic bench, reset test, flow slack and violations | not built: the logic comes next | | | |

The technique is in this first loop: the pump's current comes from the folding corrector, which
flattens Icp·Kvco/f over the control window from 1.56:1 to 1.17:1 (tt, code 7, pump and
oscillator benches; `doc/plots/correction.png`). Lock transient at tt: `doc/plots/lock_tt.png`;
tuning curves: `doc/plots/tuning.png`.
