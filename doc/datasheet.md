# muslin-clock datasheet

Integer-N charge-pump PLL with a banded ring oscillator, SKY130 (sky130_fd_pr, 1.8 V core).
You get a 400–600 MHz clock in 25 MHz steps from a 50 MHz reference: the PLL finds its oscillator
band by itself, sets its pump current to the ring's corner, locks, and reports lock. Every figure
below names its run in `doc/runs.md` and says whether it is a transistor simulation with the ring
core **extracted** from its drawn layout (every other block a schematic: kit models, junction
areas, estimated wire loads), a **schematic** one, or a **model** figure (the Python loop and
noise model on parameters measured at that corner). Rows of the specification that no run answers
yet, or that miss, are in `signoff/pending`.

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
| cold start | bias settle (160 REF cycles, for the ring's filtered bias), band search with VCTRL held at VC_SET (counts of 16, 32 and 32 REF cycles for the first three steps, then 64 for bit 0 and the two bracketing codes, the slower kept only when nearer to the target by more than one count, one more when a short count let a slower code pass), pump code set from N and the band, loop closed, lock after 32 cycles with PHERR low | 8.38–11.14 µs to 100 ps phase error (model, N = 16, 20, 24 over the corners, CI run of 6f9782a; the stretch row is 15 µs) |
| run | lock watched on PHERR (through two flops); loss after 4 cycles with PHERR high, a count outside 64 ± 1 or not finished within 96 cycles, or 16 cycles without DIV; a full search follows | — |
| N change | every accepted N starts a full search, lock cleared until it ends | about 5.6 µs of search (278–283 REF cycles), then lock |
| standby | STANDBY high: ring stages, the ring's fixed share and the pump off, C1 isolated, divider and PFD in reset, band and N held; the bias stays on, and the ring's Vgs/R loop holds its filtered gates at their running voltage so the ring restarts at frequency | whole IP's supply current: `standby_current` row (standby bench) |
| wake | STANDBY low: ring on (within 0.13% of its frequency 20 ns after wake and 0.06% at 160 ns at tt; the ring bias's filters close about 2.2 µs after wake), C1 reconnected and the pump on after 8 REF cycles, divider and PFD released together on REF's falling edge; the first DIV edge comes about N/2 VCO cycles later | relock 0.36–1.42 µs to 100 ps after 100 µs of standby (model, the corners; band and pump code held) |

## Loop
| parameter | value |
|---|---|
| control window | 0.5–1.3 V |
| oscillator | 3 current-starved stages with 1:1 starve masters and a low-passed fixed share, 4-bit binary MIM bank of 2 × 2.6 µm plates; drawn, 77.9 × 71.6 µm; Kvco/f 0.20–0.61 /V at tt (extracted) |
| pump | current steering with a unity-gain dummy driver; Icp = VREF/R_REP shaped by the folding corrector and scaled by the pump code (×0.76, 1, 1.29, 1.53 measured); 25–53 µA over the window at tt, code 1 (Icp·R 0.51–1.08 V) |
| pump code | set by the logic from N and the band found: 3 when the ring is slow against its typical self (s = N/Nref < 0.87), 2 to 0.93, 1 to 1.12, 0 above; codes 1 / 3 / 0 at tt / slow / fast |
| filter | R = 20 kΩ (res_high_po), C1 = 24 pF, C2 = 0.35 pF (cap_mim_m3_1, about 12,100 µm²); the ring's V→I gate adds 0.4–0.5 pF on VCTRL, so the loop sees 0.80–0.87 pF |
| PFD reset pulse | 284–482 ps over the corners |
| divider | TSPC 4/5 prescaler with its release retimed onto the VCO, pulse-swallow counters, exactly N for N = 16..24; first DIV edge 10.1–11.6 ns after release at N = 20 |
| bandwidth, phase margin | 1.37–2.66 MHz and 56.5–65.0° at both ends of every band over tt, slow and fast (model, extracted ring, Kvco the local derivative; CI run of 6f9782a) |

Figures of this table: the model bench's measurements at tt (oscillator extracted, pump and
filter schematic) in the CI run of bc8143a; the bandwidth and margin over the three corners from
the CI run of 6f9782a.

## Results (over the corners)
Every row of the specification at every corner it names, from the CI sign-off run of commit
62aa3da (`bash .ci/run` on a clean clone, HOME empty: `signoff run -j 6 signoff/pll.toml`;
`doc/runs.md`). The marks say what each figure simulated: **E** transistors with the ring core
extracted from its drawn layout (C only) and every other block a schematic (kit models, junction
areas, estimated wire loads); **F** the settling run: the ring, prescaler, counter, divide-by-2
and output buffer as behavioural stand-ins fitted at the corner to the extracted ring's table and
the divider's first edge, every other block on transistors; **S** transistors without the ring;
**M** a model figure (the Python loop and noise model on blocks measured at that corner, the ring
extracted). Every unmet or unbuilt item is in `signoff/pending`.

| row (limit) | tt | slow | fast | bench |
|---|---|---|---|---|
| lock: REF–DIV peak-to-peak over the last 20 cycles after a 1 ns step (≤ 20 ps), F | 4.26 ps | 6.66 | 1.00 | loop, settling run |
| lock: output frequency error (±0.1%), F | 0.0011% | 0.0017 | 0.0003 | loop, settling run |
| right count and correction sign, ten cycles of the whole transistor PLL started in lock with DIV 250 ps late, E | 0 errors, right sign | same | same | loop, ten cycles |
| power, whole analog IP (≤ 14 mW at tt), E | **11.04 mW** | — | — | loop, ten cycles |
| model against the settling run on the 1 ns step (≤ 20%), F and M | 5.0% | 6.8 | 5.9 | loop |
| model against the whole transistor loop on the same step (≤ 20%), E and M | 6.7% | 7.5 | 6.4 | loop_whole (`make loop-whole`, outside CI) |
| pump code the logic sets (every band) | 1 | 3 | 0 | model |
| bandwidth, both ends of every band (1.3–3.0 MHz), M | 1.58–2.60 | 1.36–2.67 | 1.72–2.66 | model |
| phase margin, same (≥ 50°), M | 58.6–63.5° | 56.4–65.1 | 58.7–61.6 | model |
| integrated jitter 10 kHz–25 MHz, N = 16, 20, 24 (≤ 12 ps at slow; stretch 9), M | — | **4.86–5.45 ps** | — | model |
| relock after 100 µs of standby with the measured wake kick, N = 16, 20, 24 (≤ 2 µs), M | 0.62–1.22 µs | 0.40–1.42 | 0.54–1.00 | model |
| cold lock through band search, N = 16, 20, 24 (stretch ≤ 15 µs), M | 9.80–10.48 µs | 10.34–11.14 | 8.40–9.78 | model |
| output range: lowest / highest CLKOUT (≤ 400 / ≥ 600 MHz), E | 241.9 / 868.8 MHz | 192.4 / 666.6 | 297.9 / 1128 | vco |
| band overlap, least adjacent pair (≥ 25% of step), E | 179.1% | 63.9 | 334.0 | vco |
| prescaler headroom (≥ 10%), E | 136.1% | 149.4 | 122.0 | presc |
| duty at 600/500/400 MHz, 10 mismatch samples (48–52%), S | 49.78–50.40% | 50.00–50.95 | 49.88–50.29 | outbuf |
| static phase error at 0.5..1.3 V, 10 samples, at the corner's pump code (±150 ps), S | −76.7…+27.0 ps | −104.6…+61.5 | −60.2…+24.3 | pump |
| reference spur at 0.5 / 0.9 / 1.3 V (≤ −35 dBc), E | −62.0 dBc worst | −64.8 | −59.2 | spur |
| logic bench: failures / checks; reset test: unknown outputs | 0 / 368; 0 | | | logic (RTL) |
| project rows: lock window wrong PHERR (0); divider modulus error (0); first-edge spread (≤ 1 VCO period), E | 0; 0; 0.86 | 0; 0; 0.83 | 0; 0; 0.82 | lockwin, presc, divstart |
| project rows: the loop's start: the deck's frequency error at the calibrated lock voltage (±0.02%), E; the ten cycles' first offset against 250 ps (±20 ps), E | −0.0010%; −2.4 ps | −0.0042; −1.2 | −0.0023; +3.0 | loop |
| project rows: the settling run before its step: phase from its final value (≤ 20 ps), frequency (±0.02%), F | 4.9 ps; +0.0015% | 10.6; +0.0061 | 2.5; +0.0006 | loop |
| project row: fixed-code drift over the supply's ±5% (≤ 6%), E | 4.75% | **8.05 (missed)** | 1.19 | vco |
| project row: whole IP's supply current in standby (≤ 0.2 mA at tt), E | **0.213 mA (missed)** | — | — | standby |
| the ring's wake kick at the loop's lock: error 23 ns after wake; fitted decay, M input, E | −0.071%; −0.061% × e^(−t/0.31 µs) | −0.022%; −0.032% × e^(−t/0.10 µs), floor +0.007% | +0.006%; +0.007% × e^(−t/0.38 µs) | model |
| flow: slack, routing, antennas | not built | | | |

The 3-sigma rows of duty (600, 500, 400 MHz) and static phase error (0.5, 0.9, 1.3 V) are met at
every corner in the same run (`doc/runs.md`). The settling run runs 100 edges after its step (at slow its
tail decays with about 34 edges), and its start reads 10.6 ps from the run's final value there. Both loop runs start in lock on their own deck: the
ten cycles from two open-loop runs with the pump off (the lock voltage 7.2–7.9 mV under the ring
table's, the first DIV edge measured), and each run leads twelve edges before the step so that the
loop reaches its own static error. The whole transistor loop, started the same way (`make
loop-whole`, outside CI: 64–80 minutes a corner), locks from the 1 ns step at every corner (1.69 /
4.57 / 0.76 ps) with the model 6.4–7.5% away (`doc/plots/lock_tt.png`).

Plots: tuning curves at the three corners (`doc/plots/tuning.png`, the CI run of 403d910,
extracted ring); the phase noise by source at slow, N = 20 (`doc/plots/phase_noise_slow.png`, the
model bench of the CI run of 6f9782a, 4.88 ps); the
lock transient at tt of the whole transistor loop beside the model (`doc/plots/lock_tt.png`, `make
loop-whole`, code of 981c953, extracted ring); the ring core's layout (`doc/plots/ring_layout.png`,
from the built GDS); the corrector's flattening of Icp·Kvco/f (`doc/plots/correction.png`, at tt,
band 7, 3.2:1 with a constant current to 1.8:1: the pump bench's first mismatch sample and the
oscillator bench, CI run of 6f9782a, extracted ring; one fold idles in the window, design review
R34).

## Integration notes
- Supplies: one 1.8 V ±5% supply; the analog IP draws 11.06 mW at tt while locked (extracted ring).
- Reference: 50 MHz through a 50 Ω source with 200 ps edges (as every bench drives it).
- Load: CLKOUT drives 100 fF; DIV and PHERR go to the control logic only.
- Start-up: hold `rst_n` low until the supply is up; the logic waits 3.2 µs for the bias.
- Jitter is an estimate from device noise and simulated sensitivities (ngspice has no periodic
  noise analysis): treat it as a design figure, not a measurement.

## Not met or not built
Everything here stands in `signoff/pending`: the logic's flow (slack, routing, antennas), standby
and wake simulated on transistors with the logic acting, the supply drift at fixed code at slow
(8.05% on the drawn ring), the drift after search in 1 of 54 cases, and at the crossings the
supply drift (7.4–15.0%) and the lock window's fixed-offset check (its threshold follows its
bias). The whole IP's standby current at tt is above its 0.2 mA target (`standby_current`).
