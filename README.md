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
```
f_VCO = N·50 MHz = 800–1200 MHz, N = 16..24 = 4·M + S; CLKOUT = f_VCO/2.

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

## Set-up and use
Two commands do all set-up on a fresh machine of this project's kind (the EDA tools, the
SKY130 kit under `$PDK_ROOT` and `signoff` come with it; each command installs the Python
packages it needs):

    make lock     # the main job: the whole transistor PLL locking at tt, drawn to doc/plots/lock_tt.png
    make test     # the tests of the measurement code

`make signoff` runs the whole sign-off as CI does (`.ci/run`); `make corners` and `make swaps`
are the longer sweeps outside CI (their recorded results are in `doc/runs.md`).

## Sign-off
The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It runs the benches of `signoff/pll.toml` at the typical, slow and fast corners (with fixed-seed
mismatch where matching matters) and holds each figure to the specification's limits in
`signoff/pll.limits.toml`, a locked copy that the project never edits. Its last line is its
verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of unmet figures and of the parts not built
yet; CI prints it.

## Layout of the repository
| folder | what |
|---|---|
| `ip/` | one leaf block a file (hand-written SPICE); `ip/pll.sp` is the top that wires them |
| `benches/` | ngspice decks, their post scripts, the closed-loop script, the behavioural stand-ins |
| `model/` | measurement code (the loop and noise model is not built yet) |
| `signoff/` | `pll.toml` (the configuration), `pll.limits.toml` (locked), `pending` |
| `tests/` | pytest known-answer tests; `tests/cases/` inputs the project writes |
| `doc/` | datasheet, review table, failure notes, run records, plots |
