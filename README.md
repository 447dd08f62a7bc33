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
band search picks the ring's band for N, and the band it finds tells the logic how fast the ring
runs at this corner, so the logic sets a 2-bit pump-current code that holds the loop's bandwidth
over process, supply and temperature. The ring core and its band switches are drawn (Magic Tcl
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
 logic (SystemVerilog, REF domain + a DIV-domain counter): seq · bandsearch · lockdet · pumpsel · regs
   ─▶ BAND[3:0] N[4:0] PUMP[1:0] VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO   ◀─ REF DIV PHERR
```
f_VCO = N·50 MHz = 800–1200 MHz, N = 16..24 = 4·M + S; CLKOUT = f_VCO/2.

## Results
Every row of the specification at every corner it names, from the CI sign-off run of commit
bc8143a (`bash .ci/run` on a clean clone, HOME empty: `signoff run signoff/pll.toml`; `doc/runs.md`).
**E** marks a transistor simulation with the ring core extracted from its drawn layout (C only)
and every other block a schematic (kit models, junction areas, estimated wire loads); **S** one
without the ring; **M** a model figure (the Python loop and noise model on blocks measured at that
corner, the ring extracted). Every unmet or unbuilt item is in `signoff/pending`.

| row (limit) | tt | slow | fast | bench |
|---|---|---|---|---|
| lock: REF–DIV peak-to-peak over the last 20 cycles after a 1 ns step (≤ 20 ps), E | 2.54 ps | 4.45 | 0.09 | loop, settling run |
| lock: output frequency error (±0.1%), E | 0.0007% | 0.0012 | 0.0001 | loop, settling run |
| right count and correction sign, ten cycles of the whole transistor PLL, E | 0 errors, right sign | same | same | loop, run 2 |
| power, whole analog IP (≤ 14 mW at tt), E | **11.06 mW** | — | — | loop, run 2 |
| model against the loop on the 1 ns step (≤ 20%), E and M | 5.5% | 5.1 | 5.0 | loop |
| pump code the logic sets (every band) | 1 | 3 | 0 | model |
| bandwidth, both ends of every band (1.3–3.0 MHz), M | 1.70–2.59 | 1.50–2.62 | 1.96–2.71 | model |
| phase margin, same (≥ 50°), M | 58.7–63.2° | 56.9–64.5 | 58.5–61.3 | model |
| integrated jitter 10 kHz–25 MHz, N = 16, 20, 24 (≤ 12 ps at slow; stretch 9), M | — | **4.96–5.44 ps** | — | model |
| relock after 100 µs of standby, N = 16, 20, 24 (≤ 2 µs), M | 0.36–1.22 µs | 0.40–1.42 | 0.54–1.00 | model |
| cold lock through band search (stretch ≤ 15 µs), M | 14.0–14.8 µs | 14.6–15.04 (missed) | 12.6–14.1 | model |
| output range: lowest / highest CLKOUT (≤ 400 / ≥ 600 MHz), E | 241.9 / 868.8 MHz | 192.4 / 666.6 | 297.9 / 1128 | vco |
| band overlap, least adjacent pair (≥ 25% of step), E | 179.1% | 63.9 | 334.0 | vco |
| prescaler headroom (≥ 10%), E | 136.1% | 149.4 | 122.0 | presc |
| duty at 600/500/400 MHz, 10 mismatch samples (48–52%), S | 49.78–50.40% | 50.00–50.95 | 49.88–50.29 | outbuf |
| static phase error at 0.5..1.3 V, 10 samples, at the corner's pump code (±150 ps), S | −76.7…+27.0 ps | −104.6…+61.5 | −60.2…+24.3 | pump |
| reference spur at 0.5 / 0.9 / 1.3 V (≤ −35 dBc), E | −62.0 dBc worst | −64.8 | −59.2 | spur |
| logic bench: failures / checks; reset test: unknown outputs | 0 / 295; 0 | | | logic (RTL) |
| project rows: lock window wrong PHERR (0); divider modulus error (0); first-edge spread (≤ 1 VCO period), E | 0; 0; 0.86 | 0; 0; 0.83 | 0; 0; 0.82 | lockwin, presc, divstart |
| project row: fixed-code drift over the supply's ±5% (≤ 6%), E | 4.75% | **8.05 (missed)** | 1.19 | vco |
| flow: slack, routing, antennas | not built | | | |

The 3-sigma rows of duty (600, 500, 400 MHz) and static phase error (0.5, 0.9, 1.3 V) are met at
every corner in the same run (`doc/runs.md`). The ring configuration (`signoff run
signoff/ring.toml`) ended SIGNOFF PASS in the same CI run: DRC and LVS clean, the extracted ring's
range and band overlap met at every corner, the layout fault caught. The whole transistor loop,
run outside CI (`make loop-whole`, drawn ring), locks from the same 1 ns step at every corner:
0.06 / 0.64 / 2.67 ps, with the model 33.6 / 20.4 / 39.0% away (listed: the transistor loop
settles without the model's overshoot, cause not found).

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
the control window (`doc/plots/correction.png`, first loop's ring), and from the pump code, which
takes out the corner: with both, the loop's bandwidth stays within 1.50–2.71 MHz over every band
end at every corner (model, CI run of bc8143a; 0.94–3.20 MHz with one pump current in the design run of dfed21b, `doc/runs.md`). The ring's bias is low-passed
where it carries no tuning signal, which keeps the jitter estimate at slow near 5 ps
(`doc/plots/phase_noise_slow.png`). Lock transient at tt: `doc/plots/lock_tt.png` (settling run
against the model), tuning curves at the three corners from the oscillator bench and the phase
noise by source at slow, each drawn from the CI run of 403d910: `doc/plots/tuning.png`,
`doc/plots/phase_noise_slow.png`.

## Set-up and use
Two commands do all set-up on a fresh machine of this project's kind (the EDA tools, Icarus, the
SKY130 kit under `$PDK_ROOT` and `signoff` come with it; each command installs the Python packages
it needs, cocotb among them):

    make lock     # the main job: draws the ring, runs the loop bench at tt (two-run form), draws build/lock/lock_tt.png
    make test     # the known-answer tests of the measurement code and the model

`make signoff` runs the whole sign-off as CI does (`.ci/run`, four runs at a time). The longer runs are make targets
outside CI, with their recorded results in `doc/runs.md`:

| target | what it runs | time |
|---|---|---|
| `make loop-whole` | the whole transistor loop at tt, slow and fast, side by side, started in lock; draws `doc/plots/lock_tt.png` | 64–80 minutes with ten other runs on the machine |
| `make drift` | the model's drift run: supply and temperature both ways at slow and fast | about 20 minutes |
| `make corners` | each block's shortest bench at the crossings | about 25 minutes |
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
yet; CI prints it. The last CI run (a clean clone of commit bc8143a, 8 cores) ended SIGNOFF OPEN
for `signoff/pll.toml` (the four flow rows and the supply drift at slow, listed) and SIGNOFF PASS
for `signoff/ring.toml`, in 30.6 minutes and 161.8 core-minutes (`doc/runs.md`).

## Layout of the repository
| folder | what |
|---|---|
| `ip/` | one leaf block a file (hand-written SPICE); `ip/pll.sp` is the top that wires them |
| `rtl/` | the control logic (SystemVerilog): sequencer, band search, lock detection, pump code, registers |
| `layout/` | the ring core's layout (`ring.tcl`, Magic Tcl), its extraction for the benches (`ring_ext.tcl`), the layout plot |
| `benches/` | ngspice decks and their post scripts, the loop and model benches (`loop.py`, `blocks.py`), the noise measurement, the behavioural stand-ins, plots, make-target scripts |
| `model/` | the Python loop model (`loop.py`, `bandsearch.py`, `drift.py`), the noise budget (`noise.py`), the parameter file (`params.py`), the measurement code (`measure.py`) |
| `signoff/` | `pll.toml` and `ring.toml` (the configurations), `pll.limits.toml` and `ring.limits.toml` (locked), `pending` |
| `tests/` | pytest known-answer tests; `tests/logic/` the logic's cocotb bench and reset test; `tests/cases/` inputs the project writes (generated parameter files with their generator); `tests/faults/` planted faults |
| `doc/` | datasheet, `design_review.rst`, the model's and the logic's guides, failure notes, run records, plots |
