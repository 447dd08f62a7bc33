# Review table

Each finding of the design reviews, the test or run that answers it, where it lives, and its
result. Figures are schematic simulations (SKY130 models, junction areas and estimated wire
loads) made by `signoff sim signoff/pll.toml BENCH --corner C` unless the row says otherwise;
`doc/runs.md` names each run. "Not built yet" means the part that would answer it does not exist,
and the item stands in `signoff/pending`.

## First review of the plan (R1–R13)

| finding | test or run | where | result |
|---|---|---|---|
| R1 band search one-sided | model run over every N at every corner: the chosen band locks with VCTRL inside the window | model (not built) | not built yet. The loop bench's preset already ends nearest-of-two (the band nearest N·f_REF at 0.9 V), and locked at tt (doc/runs.md). |
| R2 oscillator gain premise | oscillator bench prints Kvco/f at V_LO, 0.9 V and V_HI in every band; model bandwidth and margin rows | `benches/vco.sp`, `vco_post.py`; model (not built) | Kvco/f 0.17–0.29 /V (tt), 0.12–0.24 (slow), 0.21–0.34 (fast); at most 1.79:1 over the window in any band. It falls across the window rather than peaking, and the corrector was fitted to that shape (`doc/plots/correction.png`). Model rows not built yet. |
| R3 range arithmetic | range rows at every corner; crossing run outside CI | `benches/vco.sp`; `make corners` | fout_min 260.8 / 185.0 / 373.3 MHz (≤ 400), fout_max 835.2 / 643.6 / 1093.3 MHz (≥ 600), overlap ≥ 95.7 / 27.2 / 186.2% (tt / slow / fast): met. Crossings: see doc/runs.md. |
| R4 Icp·R tracks R | pump bench prints icp_r_v per corner; model rows at slow and fast | `benches/pump.sp`, `pump_post.py` | Icp·R at 0.9 V: 0.876 V (tt), about 0.90 (slow, sample mean), 0.853 (fast): within ±3%. Pump current is VREF/R_REP with R_REP of the filter's own res_high_po unit. Model rows not built yet. |
| R5 lock detection in the REF domain | lockwin bench with offsets below and above its threshold, both signs; logic bench driven by the model's PHERR | `benches/lockwin.sp`, `lockwin_post.py`; logic (not built) | errors = 0 at tt, slow, fast and in 10 mismatch samples at tt; threshold 712 / 762 / 663 ps (DIV lagging). At the crossings the threshold moves to 1.35 ns (ss −40 °C) and 0.38 ns (ff 125 °C) with the bias current (doc/runs.md). Logic not built yet. |
| R6 drift after calibration | model run: calibrate at one temperature end, run at the other, slow and fast | model (not built) | not built yet. The ring's fixed share now tracks its V→I resistor: fixed-code drift over −40..125 °C +0.4% / −2.8% at code 0 (ring alone, tt process). |
| R7 margin ignored the sampling delay | known-answer test of the model's PM with the delay | model (not built) | not built yet. Filter built as planned: f_z = 332 kHz, f_p = 10.3 MHz (C1/C2 = 30). |
| R8 the window's low end | pump and spur benches print at V_LO at every corner; crossing at ss −40 °C | `benches/pump.sp`, `benches/spur.sp` | spe at 0.5 V: −50.0 ps (tt), −37.0 (fast), within −103.4…+64.7 ps over all slow samples; spur at 0.5 V −78.7 / −83.0 / −77.3 dBc. UGB and corrector use lvt or complementary inputs; at ss −40 °C 1.71 V the pump's up/down ratio stays 0.96–1.05 over 0.5–1.3 V (DC check, ideal 10 µA bias). |
| R9 a search that cannot succeed | logic bench's impossible case (dead ring); Icarus reset test with DIV stopped | logic (not built) | not built yet. The counter's flops have asynchronous reset, as the fix needs. |
| R10 pump bias port | pump bench biases cp from the bias block, no ideal source | `benches/pump.sp` | the pump, corrector and lock-window benches take IB from `ip/bias.sp`. |
| R11 prescaler overrun | locked row presc_headroom ≥ 10% | `benches/presc.sp` | 151.2 / 164.5 / 133.3% (tt / slow / fast, CI sign-off run) over the ring's top (code 0, VCTRL = VDD). |
| R12 CI time of three loops | loop run time recorded with the core count | `benches/loop.py`; doc/runs.md | see doc/runs.md: one tt run of the whole transistor loop, its length and wall time. |
| R13 N outside 16..24 | logic bench writes 0, 15, 25, 31 | logic (not built) | not built yet. The counters divide by exactly N for all nine N (divider_modulus row, below). |

## Second review of the plan (cases 1–5)

Found by reading the plan and the specification; each case was run where a block exists.

| case | held for the plan? | test or run | result |
|---|---|---|---|
| 1 Supply drift after search can take VCTRL out of the window | yes: the first-cut ring moved 11.8 / 14.9 / 10.8% for the supply's ±5% (more than the case's 5%, and upward with VDD) | project row supply_drift (vco.vdd_drift_pct ≤ 6%, the ±3% drift budget over the supply's travel) | after the ring's second pass 4.16 / 6.59 / 1.63%: met at tt and fast, missed at slow, listed in signoff/pending. The model's drift runs (R6) must add the supply's travel after search: written into the model's pending item. |
| 2 A pipelined 4M+S+1 counter cannot divide by 16 | yes for that counter form | project row divider_modulus: VCO cycles per DIV period on transistors for all nine N at every corner | ctr is a conventional pulse-swallow counter (S cycles of /5, M−S of /4, no +1): modulus_err = 0 for N = 16..24 at tt, slow and fast. |
| 3 Re-search bans the correct band | yes, as the plan's rule reads | logic bench (not built) | not built yet; the rule (a re-search may return the same code; exclude a code only if the loop closed on it and never locked) is in the logic's pending item. |
| 4 A new N starts no search | yes | logic bench with upward and downward N changes (not built) | not built yet; the rule (every accepted N starts a full search, lock status cleared until it ends) is in the logic's pending item. |
| 5 PHERR can change at the REF edge that samples it | yes for a flop clocked by the delayed pulse alone | lockwin bench prints pherr_changes_max and pherr_ref_margin_ns | lockwin retimes PHERR on REF's falling edge: it changes at most once a cycle, 9.5–9.7 ns from any REF rising edge (tt, slow, fast). Its description still calls PHERR asynchronous to REF, and the logic's pending item requires a two-flop synchroniser. |
