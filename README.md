# muslin-clock

A 400–600 MHz fabric clock generator for the network-on-chip of a SKY130 switch chip: an
integer-N charge-pump PLL with a banded ring oscillator, from a 50 MHz reference, in 25 MHz
steps, on 1.8 V ±5% over −40..125 °C. Every analog block is hand-written SPICE at transistor
level on the SKY130 kit (`sky130_fd_pr`).

Its technique is a charge pump whose current is corrected against the oscillator's gain: a
folding circuit of two imbalanced differential pairs, summed with opposite polarity, sets the
pump current as a function of the control voltage, so that the loop's bandwidth and margin hold
from band end to band end (Lam and Razavi, "A 2.6-GHz/5.2-GHz Frequency Synthesizer in 0.4-µm
CMOS Technology", section IV.C, "Correction Circuit").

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
 logic (SystemVerilog, REF domain + a DIV-domain counter): seq · bandsearch · lockdet · regs
   ─▶ BAND[3:0] N[4:0] VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO   ◀─ REF DIV PHERR
```
f_VCO = N·50 MHz = 800–1200 MHz, N = 16..24 = 4·M + S; CLKOUT = f_VCO/2.

## Results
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
(`make lock` on a clean clone, settling run against the model); tuning curves at the three corners
from the CI run's oscillator bench: `doc/plots/tuning.png`.

## Set-up and use
Two commands do all set-up on a fresh machine of this project's kind (the EDA tools, Icarus, the
SKY130 kit under `$PDK_ROOT` and `signoff` come with it; each command installs the Python packages
it needs, cocotb among them):

    make lock     # the main job: the loop bench at tt (two-run form), drawn to doc/plots/lock_tt.png (12.5 min)
    make test     # the known-answer tests of the measurement code and the model

`make signoff` runs the whole sign-off as CI does (`.ci/run`). The longer runs are make targets
outside CI, with their recorded results in `doc/runs.md`:

| target | what it runs | time |
|---|---|---|
| `make loop-whole` | the whole transistor loop at tt, slow and fast, side by side | about 35–40 minutes |
| `make drift` | the model's drift run: supply and temperature both ways at slow and fast | about 15 minutes |
| `make corners` | each block's shortest bench at the crossings | about 25 minutes |
| `make params` | regenerates the logic bench's parameter files from the model bench | about 10 minutes |
| `make swaps` | the loop on behavioural stand-ins, blocks swapped for transistors one by one | not run on this version |

## Sign-off
The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It runs the benches of `signoff/pll.toml` at the typical, slow and fast corners (with fixed-seed
mismatch where matching matters) and holds each figure to the specification's limits in
`signoff/pll.limits.toml`, a locked copy that the project never edits. Its last line is its
verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of unmet figures and of the parts not built
yet; CI prints it. The last CI run (a clean clone of commit fe14e83, 8 cores) ended SIGNOFF OPEN
in 26.6 minutes and 170 core-minutes (`doc/runs.md`).

## Layout of the repository
| folder | what |
|---|---|
| `ip/` | one leaf block a file (hand-written SPICE); `ip/pll.sp` is the top that wires them |
| `rtl/` | the control logic (SystemVerilog): sequencer, band search, lock detection, registers |
| `benches/` | ngspice decks and their post scripts, the loop and model benches (`loop.py`, `blocks.py`), the noise measurement, the behavioural stand-ins, plots, make-target scripts |
| `model/` | the Python loop model (`loop.py`, `bandsearch.py`, `drift.py`), the noise budget (`noise.py`), the parameter file (`params.py`), the measurement code (`measure.py`) |
| `signoff/` | `pll.toml` (the configuration), `pll.limits.toml` and `ring.limits.toml` (locked), `pending` |
| `tests/` | pytest known-answer tests; `tests/logic/` the logic's cocotb bench and reset test; `tests/cases/` inputs the project writes (generated parameter files with their generator); `tests/faults/` planted faults |
| `doc/` | datasheet, `design_review.rst`, the model's and the logic's guides, failure notes, run records, plots |
