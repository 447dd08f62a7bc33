# muslin-clock

A 400–600 MHz fabric clock generator for the network-on-chip of a SKY130 switch chip: an
integer-N charge-pump PLL with a banded ring oscillator, from a 50 MHz reference, in 25 MHz
steps, on 1.8 V ±5% over −40..125 °C. Every analog block is hand-written SPICE at transistor
level on the SKY130 kit (`sky130_fd_pr`).

Its technique is a charge pump whose current is corrected against the oscillator's gain: a
folding circuit of two imbalanced differential pairs, summed with opposite polarity, sets the
pump current as a function of the control voltage, so that the loop's bandwidth and margin hold
from band end to band end (Lam and Razavi, "A 2.6-GHz/5.2-GHz Frequency Synthesizer in 0.4-µm
CMOS Technology", section IV.C, "Correction Circuit"). The PLL calibrates itself at start-up: the
band search picks the ring's band for N, and that band's count at VC_SET tells the logic how fast
the ring runs at this corner, so the logic sets a 2-bit pump-current code that holds the loop's
bandwidth over process, supply and temperature; under the band override the logic counts the
override's band the same way. The ring core and its band switches are drawn (Magic Tcl
from the kit's device generators), and every bench simulates their extraction.

## Block diagram
```
 REF_IN ─▶ refbuf ─▶ pfd ─UP/DN─▶ cp ─────────▶ VCTRL ─┬─▶ ring: V→I + 3 starved stages ─┬─▶ div2 ─▶ outbuf ─▶ CLKOUT
 (50 Ω, 200 ps)  │    ▲ (reset    ▲ IPUMP  ▲ IB          │    + 4-bit cap bank + ring buffer │   TSPC    chain    (100 fF)
                 │    │  delay)   │        │            lf: R + C1 ∥ C2, C1_ISO, VC_SET    │
                 │    │         icorr ◀────┼──── VCTRL (res_high_po, cap_mim_m3_1)        │
                 │    │   (two imbalanced pairs, opposite-sign sum)                        │
                 │    └── DIV ◀── ctr: program M (4..6), swallow S (0..3) ◀── presc45 ◀────┘
                 └──▶ lockwin ◀── UP, DN ─▶ PHERR
 bias: beta multiplier + start-up ─▶ one mirror branch per consumer (cp, icorr, ring, lockwin)
 ring supply (built, not yet feeding the ring): vref (PNP bandgap, filtered) ─▶ ringreg (PMOS pass, 1 nF) ─▶ VRING
 logic (SystemVerilog, REF domain + a DIV-domain counter): seq · bandsearch · lockdet · pumpsel · regs
   ─▶ BAND[3:0] N[4:0] PUMP[1:0] VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO   ◀─ REF DIV PHERR
```
f_VCO = N·50 MHz = 800–1200 MHz, N = 16..24 = 4·M + S; CLKOUT = f_VCO/2.

## Results
Every row of the specification at every corner it names, from the CI sign-off run of commit
88504f8 (`bash .ci/run` on a clean clone, HOME empty: `signoff run -j 6 signoff/pll.toml`;
`doc/runs.md`). The marks say what each figure simulated: **E** transistors with the ring core
extracted from its drawn layout (C only) and every other block a schematic (kit models, junction
areas, estimated wire loads); **F** the settling run: the ring, prescaler, counter, divide-by-2
and output buffer as behavioural stand-ins fitted at the corner to the extracted ring's table and
the divider's first edge, every other block on transistors; **S** transistors without the ring;
**M** a model figure (the Python loop and noise model on blocks measured at that corner, the ring
extracted). Every unmet or unbuilt item of the specification is in `signoff/pending`; the
datasheet's last section lists the work beyond it that is not finished (the ring on its regulated supply).

| row (limit) | tt | slow | fast | bench |
|---|---|---|---|---|
| lock: REF–DIV peak-to-peak over the last 20 cycles after a 1 ns step (≤ 20 ps), F | 2.12 ps | 5.08 | 0.27 | loop, settling run |
| lock: output frequency error (±0.1%), F | 0.0006% | 0.0014 | 0.0001 | loop, settling run |
| right count and correction sign, ten cycles of the whole transistor PLL started in lock with DIV 250 ps late, E | 0 errors, right sign | same | same | loop, ten cycles |
| power, whole analog IP (≤ 14 mW at tt), E | **9.49 mW** | 7.83 | 12.86 | loop, ten cycles |
| model against the settling run on the 1 ns step (≤ 20%), F and M | 3.8% | 6.1 | 5.4 | loop |
| model against the whole transistor loop on the same step (≤ 20%), E and M | 6.8% | 7.4 | 8.5 | loop_whole (`make loop-whole`'s runs, outside CI, the circuits of 3266588) |
| pump code the logic sets from each band's count at VC_SET, searched or overridden (every band) | 1 | 3 | 0 | model |
| bandwidth, both ends of every band, Kvco at the ends the ring's measured local slope (1.3–3.0 MHz), M | 1.60–2.65 | 1.42–2.95 | 1.74–2.57 | model |
| phase margin, same (≥ 50°), M | 58.1–63.4° | 55.0–65.3 | 58.3–61.0 | model |
| project rows: bandwidth and margin at both ends of each band's part that N = 16..24 locks, at the code the logic sets there (1.3–3.0 MHz, ≥ 50°), M | 1.92–2.55 MHz; 58.7° | 1.79–2.67; 57.2 | 2.18–2.66; 57.8 | model |
| project rows: bandwidth and margin at both ends of every band at the crossings ss 1.71 V −40 °C (slow column) and ff 1.89 V 125 °C (fast column) (1.3–3.0 MHz, ≥ 50°), M | — | 1.47–2.49 MHz; 58.5° | **1.19–3.47 MHz, 14 of 32 outside (pending)**; 52.7° | model |
| integrated jitter 10 kHz–25 MHz, N = 16, 20, 24 (≤ 12 ps at slow; stretch 9), M | — | **4.86–5.45 ps** | — | model |
| relock after 100 µs of standby, N = 16, 20, 24, the first DIV edge within one VCO period of the count measured at each N, the standby's leakage taken at the lock voltage and the ring's wake kick measured after 0.2 µs of standby (VCTRL's kick at entry and drift while isolated left out) (≤ 2 µs), M | 0.76–0.96 µs | 0.78–1.06 | 0.72–0.84 | model |
| project row: relock after standby on the whole transistor PLL with the logic acting, N = 20, four REF cycles of standby and the rest of 100 µs applied as leakage charge at the lock voltage, without VCTRL's drift while isolated (≤ 2 µs), E | **1.002 µs** | 1.402 (`make wake`, 3035fd2's circuits; N = 16: 0.522, 3266588's) | 0.802 (`make wake`, 3035fd2's circuits) | wake |
| cold lock through band search, N = 16, 20, 24 (stretch ≤ 15 µs), M | 9.64–10.40 µs | 9.98–10.88 | 8.26–9.78 | model |
| output range: lowest / highest CLKOUT (≤ 400 / ≥ 600 MHz), E | 238.5 / 866.5 MHz | 187.1 / 662.4 | 296.6 / 1127 | vco |
| band overlap, least adjacent pair (≥ 25% of step), E | 187.2% | 77.1 | 337.3 | vco |
| prescaler headroom (≥ 10%), E | 140.8% | 153.6 | 121.9 | presc |
| duty at 600/500/400 MHz, 10 mismatch samples (48–52%), S | 49.78–50.40% | 50.00–50.95 | 49.88–50.29 | outbuf |
| static phase error at 0.5..1.3 V, 10 samples, at the corner's pump code (±150 ps), S | −80.0…+32.9 ps | −106.5…+65.2 | −66.2…+28.8 | pump |
| reference spur at 0.5 / 0.9 / 1.3 V (≤ −35 dBc), E | −60.6 dBc worst | −63.2 | −58.3 | spur |
| logic bench: failures / checks; reset test: unknown outputs | 0 / 350; 0 | | | logic (RTL) |
| project rows: lock window wrong PHERR (0); divider modulus error (0); first-edge spread (≤ 1 VCO period), E | 0; 0; 0.83 | 0; 0; 0.83 | 0; 0; 0.83 | lockwin, presc, divstart |
| project rows: the loop's start: the deck's frequency error at the calibrated lock voltage (±0.02%), E; the ten cycles' first offset against 250 ps (±20 ps), E | −0.0014%; −1.5 ps | −0.0029; −0.5 | −0.0052; +1.1 | loop |
| project rows: the settling run before its step: phase from its final value (≤ 20 ps), frequency (±0.02%), F | 3.9 ps; +0.0013% | 9.8; +0.0044 | 0.6; −0.0001 | loop |
| project row: fixed-code drift over the supply's ±5% (≤ 6%), E | 1.92% | 4.85 | 4.52 | vco |
| project row: whole IP's supply current in standby (≤ 0.2 mA at tt), E | **0.158 mA** | 0.161 (design run, before the fixed share's rebalance and the lock window's larger units) | 0.172 (same) | standby |
| project rows, the ring supply (vref and ringreg with the drawn ring as load; the ring itself still on VDD): VRING (1.45–1.55 V); rejection at 1 MHz (≤ −36 dB); loop phase margin (≥ 45°); noise 0.1–25 MHz (≤ 12 nV/√Hz); standby current (≤ 40 µA), S | 1.4975 V; −42.3 dB; 51.3°; 9.87; 30.5 µA | 1.4964; −40.4; 49.4; 11.14; 33.6 | 1.4882; −43.4; 48.8; 8.64; 28.7 | ringreg |
| the ring's wake kick at the loop's lock: error 23 ns after wake; decay fitted to 1.2 µs, M input, E | +0.018%; +0.021% × e^(−t/0.52 µs) | +0.084%; +0.081% × e^(−t/0.38 µs), floor +0.008% | +0.058%; +0.063% × e^(−t/0.38 µs) | model |
| logic through the kit's stock OpenROAD flow: setup / hold slack at the library's slow and fast corners, 5% derate (≥ 0 ns); route / antenna violations (0) | 2.346 / 0.184 ns at the worse corner of each; 0 / 0 | | | flow |

The 3-sigma rows of duty (600, 500, 400 MHz) and static phase error (0.5, 0.9, 1.3 V) are met at
every corner in the same run (`doc/runs.md`). The settling run runs 100 edges after its step (at slow its
tail decays with about 34 edges), and its start reads 9.8 ps from the run's final value there. Both loop runs start in lock on their own deck: the
ten cycles from two open-loop runs with the pump off (the lock voltage 4.6–7.6 mV under the ring
table's, the first DIV edge measured), and each run leads twelve edges before the step so that the
loop reaches its own static error. The whole transistor loop, started the same way (`make
loop-whole`, outside CI: 19–24 minutes a corner on a light machine), locks from the 1 ns step at
every corner (tail 1.70 / 4.57 / 1.86 ps) with the model 6.8–8.5% away (transistors, the ring
extracted, commit 3266588's circuits; `doc/plots/lock_tt.png`).

### The drawn ring
`make layout` builds the ring core from `layout/ring.tcl` (Magic Tcl, the kit's generators):
77.9 × 71.6 µm, 5577 µm², `doc/plots/ring_layout.png`. The ring bench (the core biased and loaded
as in the oscillator bench, every band code at the window's ends), extracted in the CI run of
bc8143a against the same core's schematic (`signoff sim signoff/ring.toml ring --schematic`, design runs in `doc/runs.md`):

| corner | lowest CLKOUT (≤ 400 MHz), extracted / schematic | highest CLKOUT (≥ 600 MHz) | least band overlap (≥ 25%) |
|---|---|---|---|
| tt | 241.7 / 293.6 MHz | 868.7 / 1560.9 | 178.9 / 182.7% |
| slow | 192.3 / 235.0 | 666.4 / 1187.4 | 63.7 / 96.7 |
| fast | 297.5 / 364.7 | 1128.3 / 2055.9 | 333.8 / 320.2 |

The extracted ring runs at 0.56 of its schematic at the top, so the ring was re-sized on its
extraction (1.5 times the starve units, 1.8 times the current) and the loop refitted to it; the
slow corner's top keeps 11% above the 600 MHz row.

The technique: the pump's current comes from the folding corrector, which flattens Icp·Kvco/f over
the control window (`doc/plots/correction.png`: at tt, band 7, from 3.2:1 with a constant current
to 1.8:1, the pump bench's first mismatch sample and the oscillator bench on the drawn ring, CI
run of fecf60a; one of its folds idles in the window, design review R34), and from the pump code,
which takes out the corner: with both, the loop's bandwidth stays within 1.42–2.95 MHz over every
band end at every sign-off corner and at ss 1.71 V −40 °C (model with Kvco as the local derivative,
measured at the window's ends, CI run of 88504f8; 0.94–3.20 MHz with one pump current in the
design run of dfed21b, `doc/runs.md`). At ff 1.89 V 125 °C it misses (1.19–3.47 MHz, pending):
the ring's fixed share is off there. The ring's bias is
low-passed where it carries no tuning signal, which keeps the jitter estimate at slow near 5 ps.
Plots: the tuning curves of all 16 bands at the three corners from the model bench's staircase
(`doc/plots/tuning.png`, CI run of fecf60a, extracted ring); the phase noise by source at slow, N =
20, from the same run's model bench (`doc/plots/phase_noise_slow.png`, 5.25 ps); the lock
transient at tt of the whole transistor loop beside the model (`doc/plots/lock_tt.png`, `make
loop-whole`); standby and wake on transistors with the logic acting (`doc/plots/wake_tt.png`,
`make wake`); the routed logic (`doc/plots/logic_layout.png`, `make flow-plot`).

## Set-up and use
Two commands do all set-up on a fresh machine of this project's kind (the EDA tools, Icarus, the
SKY130 kit under `$PDK_ROOT` and `signoff` come with it; each command installs the Python packages
it needs, cocotb among them):

    make lock     # the main job: draws the ring, runs the loop bench at tt (two-run form), draws build/lock/lock_tt.png
    make test     # the known-answer tests of the measurement code and the model

`make signoff` runs the whole sign-off as CI does (`.ci/run`, six runs at a time). The longer runs are make targets
outside CI, with their recorded results in `doc/runs.md`:

| target | what it runs | time |
|---|---|---|
| `make loop-whole` | the whole transistor loop at tt, slow and fast, side by side, started in lock; draws `doc/plots/lock_tt.png` | 19–24 minutes a corner with three to five other runs on the machine, 64–80 with ten |
| `make wake` | the whole transistor PLL from lock into standby and out with the logic's sequencer acting (d_cosim on Icarus), at tt, slow and fast; draws `doc/plots/wake_tt.png` (CI runs it at tt) | 17 minutes at tt in CI (run 1.45 µs after STANDBY; slow and fast run 1.9 and 1.35 µs) |
| `make flow` | the logic through ORFS on sky130hd, timed at slow and fast, as the flow bench in CI; `make flow-plot` draws `doc/plots/logic_layout.png` | 3.5 minutes on two cores |
| `make drift` | the model's drift run: supply and temperature both ways at slow and fast | 30–40 minutes, four runs at a time |
| `make corners` | each block's shortest bench at the crossings | about 15 minutes |
| `make params` | regenerates the logic bench's parameter files from the model bench | about 21 minutes |
| `make layout` | draws the ring into `build/layout/ring.gds` and extracts it for the benches | under a minute |
| `make swaps` | the loop on behavioural stand-ins, blocks swapped for transistors one by one | not run on this version |

## Sign-off
The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It runs the benches of `signoff/pll.toml` at the typical, slow and fast corners (with fixed-seed
mismatch where matching matters) and holds each figure to the specification's limits in
`signoff/pll.limits.toml`, a locked copy that the project never edits; `signoff/ring.toml` signs off
the drawn ring (DRC, LVS, its extraction's range and band overlap) against `signoff/ring.limits.toml`. Its last line is its
verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of unmet figures and of the parts not built
yet; CI prints it. The CI run of commit 88504f8, whose figures the results table gives (a clean
clone, HOME empty, 8 cores, six runs at a time, nothing beside it), exited 0 in 56.5 minutes:
`signoff/pll.toml` ended **SIGNOFF OPEN**, every row met but the pending bandwidth at ff 1.89 V
125 °C, with its four planted faults caught; `signoff/ring.toml` ended SIGNOFF PASS. It counted
224.5 core-minutes, over the project's 200: the model bench's six runs took 84.9 (three at the
sign-off corners, 15.3–18.6 minutes each; two at the crossings and the filter fault's copy, 10.2–12.0
each), written down in `doc/failures.md`; every run stayed within two thirds of its limit (model
18.6 of 45, wake 17.1 of 30). Benches share no results and nothing is cached between runs: every
bench simulates every deck it reads, and a planted fault's copy simulates its row's benches again.
The wall time is over the 30 minutes CI aims at: the wake bench starts after every locked row's
bench.

## Layout of the repository
| folder | what |
|---|---|
| `ip/` | one leaf block a file (hand-written SPICE); `ip/pll.sp` is the top that wires them |
| `rtl/` | the control logic (SystemVerilog): sequencer, band search, lock detection, pump code, registers |
| `flow/` | the logic's flow through ORFS on sky130hd (`flow.tcl`, `config.mk`, the SDC, two hooks) and the routed logic's plot |
| `layout/` | the ring core's layout (`ring.tcl`, Magic Tcl), its extraction for the benches (`ring_ext.tcl`), the layout plot |
| `benches/` | ngspice decks and their post scripts, the loop and model benches (`loop.py`, `blocks.py`), the noise measurement, the behavioural stand-ins, plots, make-target scripts |
| `model/` | the Python loop model (`loop.py`, `bandsearch.py`, `drift.py`), the noise budget (`noise.py`), the parameter file (`params.py`), the measurement code (`measure.py`) |
| `signoff/` | `pll.toml` and `ring.toml` (the configurations), `pll.limits.toml` and `ring.limits.toml` (locked), `pending` |
| `tests/` | pytest known-answer tests; `tests/logic/` the logic's cocotb bench and reset test; `tests/cases/` inputs the project writes (generated parameter files with their generator); `tests/faults/` planted faults |
| `doc/` | datasheet, `design_review.rst`, the model's and the logic's guides, failure notes, run records, plots |
