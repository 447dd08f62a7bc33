Design review
=============

This table keeps each finding of the design reviews: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it with its result. The first review
(R1–R13) read the plan; a second reading of the plan gave cases 1–5; the review of the first
transistor loop gave R14–R26; the review of the drawn ring in the loop gave R27–R34; the review of
the ring's regulated supply and the spread-spectrum plan (revision 4) gave R35–R39; findings on the
signed-off design, each with a run of its own, gave L1–L4. Severity:
*blocking* (a binding row or the sign-off fails), *major* (a row holds by luck or at one corner
only), *minor* (cost or record).

Figures are transistor simulations (kit models, junction areas, estimated wire loads; the ring
core extracted from its layout where a row says drawn ring) or model runs on parameters measured
from them, as each row says; ``doc/runs.md`` names every run. Where a
row says *open*, the item stands in ``signoff/pending``, except R34–R39, which belong to work
beyond the specification (the ring on its regulated supply, the corrector's two folds, the
spread-spectrum mode) and miss no row of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result
   * - R1
     - tt, N = 24: a one-sided 4-step search keeps the band just above target and must pull −5.8% with a ±5.5% half-span; VCTRL pins, re-search returns the same code.
     - blocking
     - The search ends on one of the two bracketing codes by \|count − W\|, the slower kept only when nearer by more than SLOWER_BY = 1 count (logic, ``rtl/bandsearch.sv``; model, ``model/bandsearch.py``; R24). Its first three steps count over 16, 32 and 32 cycles, the last two over W = 64, with a repair step when a short count let a slower code pass.
     - Logic bench in the CI run of commit fecf60a (on the parameter files of ``make params``, commit 0207905): cold lock for N = 16, 20, 24 at each corner, the kept band the nearer of the two bracketing codes; the repair step taken at slow N = 21 and fast N = 23, at no N at tt; 368 checks, 0 failures. Model row cold_lock in the same run: 9.10–10.44 / 9.66–10.96 / 8.36–9.90 µs (tt / slow / fast; stretch ≤ 15), model: met.
   * - R2
     - Kvco/f was taken as gm/I of the starving device; a U-shaped Icp on a falling Kvco/f leaves a 3.3:1 loop-gain spread.
     - blocking
     - Degenerated V→I with a fixed share; the corrector fitted to the measured Kvco/f (one of its folds idles in the window: R34).
     - Oscillator bench prints Kvco/f in every band: 0.1660–0.6803 / 0.1125–0.4834 / 0.2296–0.9198 /V, drawn ring extracted; model bench prints bandwidth and phase margin at both ends of every band at every corner: bandwidth 1.569–2.610 / 1.412–2.830 / 1.696–2.599 MHz (2.004:1 over all), phase margin 58.52–63.54 / 55.10–64.90 / 58.99–61.61°, model (tt / slow / fast, CI run of commit fecf60a): met.
   * - R3
     - tt span 640–1500 MHz with a ±25% corner spread tops out at 562 MHz output at slow.
     - blocking
     - Ring sized on the corner benches with margin at both ends, then re-sized on its extraction (R21).
     - vco rows range_low, range_high, band_overlap at tt, slow, fast, drawn ring extracted: lowest CLKOUT 241.46 / 188.82 / 302.04 MHz, highest 868.47 / 663.72 / 1131.2 MHz, least overlap 180.1 / 72.6 / 325.4% (tt / slow / fast, CI run of commit fecf60a): met.
   * - R4
     - A beta-multiplier pump current gives Icp·R ×1.28–1.40 at slow and ×0.75–0.81 at fast.
     - major
     - Pump and corrector reference V/R_REP, R_REP of the filter's own res_high_po unit.
     - Pump bench prints Icp·R per corner at the corner's pump code: 0.6331–0.6704 / 0.9403–1.0143 / 0.4835–0.5251 V at 0.9 V over ten samples (tt / slow / fast, schematic). Model rows bandwidth and phase margin at slow and fast: 1.412–2.830 / 1.696–2.599 MHz, phase margin 55.10–64.90 / 58.99–61.61° (slow / fast, model): met (CI run of commit fecf60a). The pump code takes out the rest of the corner (R14).
   * - R5
     - REF-domain logic cannot see \|REF − DIV\|: a REF-clocked sample of DIV is metastable every cycle in lock.
     - blocking
     - Transistor lock-window cell gives PHERR; lockdet counts it.
     - lockwin bench (project row lock_window), schematic: threshold 717.4–733.4 / 625.6–658.7 / 715.9–728.3 ps, 0 wrong PHERR at every corner (tt / slow / fast, CI run of commit 34ff87c); at the four crossings 608.8–776.5 ps, 0 wrong PHERR (the lockwin bench at ``benches/crossings.sh``'s corners, commit 34ff87c; Run records, Lock window under mismatch): met. Under the kit's mismatch (``make lockwin-mc``, 10 samples a corner, schematic): σ 24.8 / 23.5 / 29.2 ps with the third sizing (64.7 / 75.9 / 63.5 before), 1 wrong PHERR in 1 of 30 samples; the corners' means (656 / 710 / 771 ps) leave mean ± 3σ 10 ps under the band at slow and 53 ps over it at fast; three attempts in Design failures: *open*, lockwin_mismatch in ``signoff/pending``. Logic bench drives PHERR from the model: lock and loss-of-lock cases, 0 failures (the same CI run).
   * - R6
     - Drift after calibration: −0.5% left after step and count resolution, so any temperature drift forces a re-search.
     - major
     - Drift budget ±3% at fixed code, in the span rule.
     - Project row supply_drift (the budget as ≤ 6% over the supply's ±5%), drawn ring extracted: 2.72 / 5.78 / 3.44% (tt / slow / fast, CI run of commit fecf60a): met. Model drift run (``make drift``, commit 0797872's circuits, the fixed share rebalanced toward MR3): calibrate at one end of supply or temperature, lock at the other, both ways, slow and fast, every N: **0 of 72 cases out**, the least margin 22 mV inside the window less 50 mV (slow calibrated at −40 °C and run at 125 °C, N = 21: 0.572 V); the ring at slow within 4.2% hot against cold at fixed code (oscillator bench, −40 and 125 °C, design runs). tt and fast still move 7.8% and 9.9% at code 0, 1.3 V, over the ±3% budget; fast's bands in use 7.7%, and its pairs hold. Model, ring extracted. At slow, 1.89 V, 125 °C the same run's model bench reads phase margin down to 15.6°: *open*, fixed_share_high_supply in ``signoff/pending`` (case 1).
   * - R7
     - PM ignored the pump's sampling delay: 54.7° at 2 MHz with f_z = f_c/4.
     - major
     - f_z = f_c/6, f_p = 6·f_c; the model computes PM with e^(−sT/2).
     - Known-answer test of the model's PM with the delay (``tests/test_model.py``, worked by hand: 62.376° at 2 MHz): passes (``make test`` in the CI run of commit fecf60a: 209 passed). Model phase margin 58.52–63.54 / 55.10–64.90 / 58.99–61.61° (tt / slow / fast, the same run, model): met.
   * - R8
     - At 0.5 V and ss −40 °C neither input pair of the UGB conducts; the dummy node floats.
     - major
     - lvt or complementary inputs for the UGB and the corrector's low pair.
     - Pump and spur benches print at 0.5 V at every corner: spe_low_3sigma and ref_spur met (static phase error at 0.5 V, 3-sigma of ten samples, down to −124.6 ps at slow, schematic; spur at 0.5 V −81.44 / −73.10 / −89.59 dBc, −59.05 dBc the worst at fast, 1.3 V, drawn ring extracted; tt / slow / fast, CI run of commit fecf60a). Crossings on the drawn ring, ss −40 °C among them (``make corners``): spe within −82.0..+46.2 ps at all four (commit fc532de; the pump not run there since); the lock window with its ratio timing 633–740 ps at the four, 0 wrong PHERR (commit 0797872's ring bias), where its threshold had followed its bias to 1.35 ns at ss −40 °C: met.
   * - R9
     - A dead ring gives no DIV edges: the handshake never returns; synchronously reset DIV-domain flops stay unknown.
     - blocking
     - Dead ring = no synchronised DIV activity for DEAD REF cycles → search failed; asynchronous reset in the DIV domain.
     - Logic bench cases dead ring (12 checks) and targets outside every band (too slow, too fast, far too slow: 27 checks): search failed, no hang; Icarus reset test with DIV stopped and running: reset_unknowns = 0 (CI run of commit fecf60a): met.
   * - R10
     - cp had no IB: its UGB could only be biased from IPUMP, zero in standby.
     - major
     - One bias branch per consumer; cp takes IB.
     - Pump bench biases cp from the bias block, no ideal bias source: static phase error −80.52..+33.08 / −106.72..+65.02 / −66.19..+28.75 ps over every sample and control voltage (tt / slow / fast, CI run of commit fecf60a, schematic): met.
   * - R11
     - A prescaler that drops edges above the ring's top makes DIV look slow; VCTRL latches at the rail.
     - blocking
     - Prescaler sized with headroom over the ring's highest frequency.
     - presc_headroom row (≥ 10%), drawn ring extracted: 136.1 / 149.4 / 121.9% (tt / slow / fast, CI run of commit fecf60a): met.
   * - R12
     - Three transistor loops take 10–50 min a corner.
     - major
     - Preset VCTRL; over 30 minutes a corner CI takes the two-run form and the whole loop is a make target.
     - See R26.
   * - R13
     - N = 25..30 locks and reports locked; N < 4 stops DIV.
     - major
     - regs refuse N outside 16..24, keep the old N, set an error bit.
     - Logic bench case N = 0, 15, 25, 31, 48 refused (21 checks): 0 failures (CI run of commit fecf60a): met.
   * - case 1
     - Supply drift after search can take VCTRL out of the window.
     - major
     - Fixed share falls as VDD rises (RX); then the filtered fixed share; then RX retuned on the drawn ring, where no RX centres both slow and fast (``doc/failures.md``).
     - Project row supply_drift (≤ 6%), drawn ring extracted, the fixed share rebalanced toward MR3: 2.72 / 5.78 / 3.44% (tt / slow / fast, CI run of commit fecf60a; 8.05% at slow before the rebalance): met at the sign-off corners. At the crossings 14.17 / 4.79 / 22.71 / 10.96% (sscold / ffhot / sf / fs; ``make corners``, commit 0797872's ring bias): *open*, crossings in ``signoff/pending``. At ss, 1.89 V, 125 °C (inside the specification's ranges) the fixed share's Vgs/R loop starves as RX's current meets RF's: the model reads bandwidth 3.15–7.84 MHz and phase margin down to 15.6° (``make drift``'s model bench, commit 0797872's circuits). Three attempts, none kept (Design failures): the slope outside the Vgs/R loop, a slope that stops near 1.8 V, a floor on MR1's current (best there: bandwidth 2.05–5.41 MHz, phase margin 33.9–61.4°, with fast at 125 °C drifting 14.5%); the ring's f-against-I exponent grows with the supply, so no fixed-share slope holds both slow's supply drift and Kvco/f there: *open*, fixed_share_high_supply in ``signoff/pending``.
   * - case 2
     - A pipelined 4M + S + 1 counter cannot divide by 16.
     - blocking
     - Conventional pulse swallow, no +1.
     - Project row divider_modulus: VCO cycles per DIV period less N for N = 16..24, prescaler and counters on transistors driven by a 1.2 GHz source (schematic): 0 at every N at tt, slow and fast (CI run of commit fecf60a): met, since the prescaler bench's count was mended.
   * - case 3
     - A re-search after loss of lock bans the correct band.
     - major
     - A code is excluded only if the loop closed on it after a search and never locked (R18).
     - Logic bench cases loss of lock by a VCTRL kick and by a frequency jump (23 checks): re-search returns the same code, nothing excluded; lock time-out case (6 checks) excludes the code: 0 failures (CI run of commit fecf60a): met.
   * - case 4
     - A new N starts no search.
     - major
     - Every accepted change of N starts a full search with lock cleared (R19).
     - Logic bench case N written up and down (14 checks): 0 failures (CI run of commit fecf60a): met.
   * - case 5
     - PHERR can change at the REF edge that samples it.
     - major
     - lockwin retimes PHERR on REF's falling edge; two-flop synchroniser in the logic (R20).
     - lockwin bench: PHERR changes at most once a cycle, at least 8.69 / 8.51 / 8.89 ns from any REF rising edge (tt / slow / fast, schematic); logic bench case PHERR changing at REF edges (22 checks): 0 failures, 368 checks in all (CI run of commit fecf60a): met.
   * - R14
     - Loop gain centred low on the measured Kvco/f: about 1.25–2.36 MHz over corners, the slow corner's low end under 1.3 MHz.
     - blocking
     - The model measures bandwidth at both ends of every band at every corner. On the drawn ring one pump current spread the bandwidth 3.4:1 (0.94–3.20 MHz), so the pump current follows the oscillator's corner: the logic sets a 2-bit pump code from the count of the band in use at VC_SET (s = f/f_ref of the band at the typical corner; ``rtl/pumpsel.sv``), and the corrector's output has four binary-weighted legs (×0.72, 1, 1.28, 1.55). The filter's C2 is 0.35 pF beside the V→I's gate on VCTRL.
     - Model rows bandwidth and phase_margin at tt, slow, fast (CI run of commit fecf60a; model on blocks measured with the drawn ring extracted, Kvco a local derivative): bandwidth 1.569–2.610 / 1.412–2.830 / 1.696–2.599 MHz (2.004:1 over all, just over the 2.0:1 aim; 1.94:1 in the design runs of commit 0207905's code), phase margin 58.52–63.54 / 55.10–64.90 / 58.99–61.61°; pump code 1 / 3 / 0 at every band for a lock at VC_SET: met. Logic bench case "pump code, every N and band": 32 checks, 0 failures (the same run).
   * - R15
     - Fast: the first DIV edge after DIV_RSTN rose came 13.3 ns in one run and 16.8 ns in the next.
     - blocking
     - Release retimed onto VCO edges inside presc45; every prescaler node driven in reset; counter released on the prescaler's first output edge with a reset state near N/2.
     - Project row divider_start (divstart bench, six release phases across a VCO period, drawn ring extracted): spread 0.855 / 0.826 / 0.849 VCO periods (≤ 1; tt / slow / fast, CI run of commit fecf60a): met. The bench meets its row on the old divider too; the old divider's floating nodes show in a held-state check (Design failures). Wake bench with the logic acting (the same run, tt, drawn ring extracted): the PFD gave no pulse in reset and its first UP on the first REF edge after release; the first DIV edge came 10.76 VCO cycles after release against the start's 11.00 (11.87 / 11.01 against 11.26 / 10.83 at slow / fast, ``make wake``, commit 3035fd2's circuits), so the model's relock takes each N's own first edge anywhere within one VCO period of the measured count (Design failures).
   * - R16
     - A 20% model comparison on a 0.3 ns start is dominated by the static error.
     - major
     - The loop starts in lock with a 1 ns reference step; the model runs from the same start; each trajectory's final value removed.
     - loop.model_err_pct against the settling run: 4.38 / 5.92 / 6.45%; the lock rows from the 1 ns step (≤ 20): 3.29 / 4.45 / 0.31 ps (tt / slow / fast; CI run of commit fecf60a, the settling run with the ring and dividers fitted): met. The model against the whole loop: R27. The settling run's largest step is 25 ps since a 50 ps step beat with the stand-in divider (22.9 ps at fast).
   * - R17
     - DIV runs above 50 MHz during a search (up to about 137 MHz).
     - major
     - DIV-domain counter timed for a 7 ns period: the flow's SDC (``flow/pll_ctrl.sdc``) clocks DIV at 7 ns beside REF at 20 ns, in asynchronous groups.
     - Flow bench in the CI run of commit fecf60a (``flow/flow.tcl``, ORFS on sky130hd, OpenSTA one corner a session, 5% derate): setup slack 2.769 ns at slow and 5.588 ns at fast, hold 0.376 / 0.172 ns; 0 route and 0 antenna violations: met. The slow setup path is the DIV domain's ``div_count[0]`` to itself (``make flow``, commit 5634e26's tree). The slow Liberty is ss 100 °C 1.60 V, the kit's slowest (Run records, Flow).
   * - R18
     - = case 3.
     - major
     - See case 3.
     - See case 3.
   * - R19
     - = case 4.
     - major
     - See case 4.
     - See case 4.
   * - R20
     - = case 5.
     - major
     - See case 5.
     - See case 5.
   * - R21
     - An extracted ring runs at 0.45–0.8 of its schematic; the slow corner's top would fall under 1200 MHz.
     - blocking
     - The ring drawn (``layout/ring.tcl``) and re-sized on its extraction: starve units and masters 1.5 times, current 1.8 times, inverters of three units; the V→I's fold at 40 and 26 units. Every bench simulates the extraction. Then the pump code and Icp·R refitted (R14).
     - ``signoff/ring.toml`` in the CI run of commit fecf60a: SIGNOFF PASS (DRC, LVS, extraction, the ring bench at every corner, the layout fault caught). Extracted ring bench: fout_min 241.23 / 188.70 / 301.59 MHz, fout_max 868.43 / 663.55 / 1131.53 MHz, least overlap 179.9 / 72.44 / 324.76% (tt / slow / fast); the oscillator bench on the extraction 241.46 / 188.82 / 302.04 MHz lowest and 868.47 / 663.72 / 1131.2 MHz highest CLKOUT: met. The extracted ring runs at 0.56 of its schematic at the top (ring bench on the core's schematic, commit be45115).
   * - R22
     - The bank's 1.25 µm unit plate can't be drawn by the kit's MIM generator (2–30 µm).
     - blocking
     - The bank on plates of 2 × 2.6 µm (11.8 fF at tt), 1, 2, 4 and 8 plates a bit, one plate size for every bit.
     - Drawn and LVS-matched (``signoff/ring.toml`` in the CI run of commit fecf60a: 65 devices and 9 ports match); the layout fault swaps the plate counts of bits 0 and 1 and LVS catches it (the same run): met.
   * - R23
     - The first CI spent about 380 core-minutes.
     - blocking
     - Each block bench cut to what its measurement needs (one run a point from its operating point, a Tcl driver for the prescaler's three decks, step control with a checked settling); the noise budget runs only where jitter is judged. With the ring drawn, the benches simulate the project's own extraction of it with parallel devices merged (98 devices for 490, the same nets and capacitance).
     - CI run of commit 34ff87c (8 cores, six runs at a time, nothing beside it), every deck simulated on every run and the filter fault's copy running the model bench again: 168.0 core-minutes with the fault runs, within the 200 budget; 55.6 minutes; every run within two thirds of its limit (model 13.30 of 45 at its longest, loop 8.61 of 30, wake 14.93 of 30): met. Without the run cache the CI run of commit 837352b counted 206.5; the pump and spur benches then held the lock window's bias off (its decode gates still load the PFD: static phase error within 0.6 ps, spur within 0.05 dB), and the model bench's wake kick, lock-window and divider runs were cut to what they measure. Each bench's minutes in Run records.
   * - R24
     - At slow, codes 0 and 1 share 4.0% of frequency: N = 17, 21, 23 fail the drift after search.
     - major
     - The search's last step keeps the faster of the two bracketing codes unless the slower's \|count − W\| at VC_SET is smaller by more than SLOWER_BY = 1: the window holds more of a band below VC_SET than above it, 0.3–0.7 counts more at 1.71 V, 2.9–3.6 at 1.8 V, 5.4–11.0 at 1.89 V (model benches of the drift run and, at 1.8 V, of ``make params`` at tt; VC_SET follows VDD/2), so the nearer code by count is not the one with the most margin on both sides; the lean is the least of these, rounded up. The drawn ring's bands share at least 63.7% of a step at slow (ring bench).
     - Model drift run (``make drift``, commit 0797872's circuits, with the lean): supply and temperature both ways at slow and fast, every N: 0 of 72 cases out (R6). On commit 9dc28bc's circuits the nearer of two left 2 of 54 out where the lean left none (slow, 1.89 → 1.71 V: N = 19 at 1.341 V, N = 23 at 1.360 V, each a pair whose counts differ by one). Logic bench in the CI run of commit fecf60a: the lean's case (16 checks: counts 68 and 61 keep the faster code 3, 69 and 61 the slower code 4), 368 checks, 0 failures: met.
   * - R25
     - At slow, N = 24, the count handshake takes up to 9.2 REF cycles: the W + 8 time-out fires on a live ring.
     - blocking
     - No time-out on the handshake; a ring is dead only after DEAD REF cycles with no change of an activity bit that toggles every 4 DIV edges.
     - Logic bench cases slow N = 24 with random DIV phase and DIV at 24.2 MHz with random phase (28 checks): no search fails; 368 checks, 0 failures (CI run of commit fecf60a, on the parameter files of ``make params``, commit 0207905): met. The planted fault (activity bit every 8 edges) is caught in the same run: 1 failure of 368 checks (bands far too slow: band 8 held where 0 is the nearest end).
   * - R26
     - Clean-clone CI red: the whole loop took 36 min at slow and passed its 40-minute limit at tt and fast.
     - blocking
     - CI runs the two-run form at every corner (settling run with the ring and dividers fitted at the corner, then ten reference cycles of the whole transistor PLL started in lock); the whole loop is ``make loop-whole``.
     - CI run of commit fecf60a (8 cores, six runs at a time, two design runs beside it): 2825 s (47.1 minutes), ``signoff/pll.toml`` 2706 s; loop bench 10.62 minutes at its longest corner (fast), within two thirds of its 30-minute limit: met. Whole transistor loop (``make loop-whole``, commit 3266588's circuits, three to five other runs on the machine): 18.9–23.8 minutes a corner (64–80 with ten other runs, commit 981c953's code); CI keeps the two-run form, whose rows were set on it (Run records, Whole transistor loop).
   * - R27
     - CI's ten transistor cycles, meant to start in lock with DIV 250 ps late, start 119 / 445 / 939 ps late (tt / slow / fast); the whole loop meets its 1 ns step still pulling in (−284 ps before the step at tt), and the model, started from lock, differs from it by 33.6 / 20.4 / 39.0%.
     - blocking
     - The loop bench calibrates its start on the loop's own deck (``benches/loop.py``): open-loop runs with the pump off at the loop's 20 ps step give the frequency error (the lock voltage corrected by the model's local gain, then a secant) and the first DIV edge, from which REF is placed; the ring's table is measured at the loop's step and loads; the whole loop leads twelve edges, the first seven reaching its own static error. Project rows loop_start_freq, loop_settle_start_freq (±0.02%), loop_start_offset, loop_settle_start (20 ps).
     - Loop bench, two-run form (CI run of commit fecf60a; the ten cycles on the drawn ring extracted, the settling run with the ring and dividers fitted): two open-loop runs put the lock voltage at 0.96416 / 0.95135 / 0.94124 V, 8.82 / 9.07 / 7.62 mV under the table's, frequency error −0.0073 / −0.0087 / −0.0084%; the ten cycles' first DIV − REF −2.18 / −0.58 / +1.45 ps from 250, count_err 0 in all ten, correction sign right; the settling run 4.51 / 10.12 / 0.83 ps from its final value and +0.0012 / +0.0034 / −0.0003% before the step; model_err_pct 4.38 / 5.92 / 6.45% against it (tt / slow / fast); every loop row met. Whole transistor loop started in lock the same way (``make loop-whole``, commit 3266588's circuits, drawn ring extracted): before the step 7.9 / 13.6 / 29.2 ps from the run's final value (fast over the 20 ps the start aims at) and +0.0015 / +0.0064 / −0.0042%, the model against it 6.80 / 7.41 / 8.48% (33.6 / 20.4 / 39.0% from the old start), lock rows 1.70 / 4.57 / 1.86 ps. Met; model_whole_loop left ``signoff/pending``.
   * - R28
     - Slow, locked on band 3: DIV stops and PHERR is held low; status stays locked for 3300 REF cycles.
     - major
     - A count still pending W + COUNT_LATE cycles while locked counts as outside W ± 1; the DIV activity flag feeds the lock detector, which loses lock after DEAD cycles without a toggle and never sets it while DIV is quiet (``rtl/lockdet.sv``, ``rtl/divcount.sv``; ``model/bandsearch.py`` the same).
     - Logic bench case "DIV stopped, PHERR low" (slow, N = 20, 10 checks): lock lost 15 cycles after the last DIV edge, then the search fails as a dead ring; 368 checks, 0 failures (CI run of commit fecf60a, on the parameter files of ``make params``, commit 0207905): met.
   * - R29
     - The slow N = 24 random-phase case draws the VCO's absolute phase, which cancels at release: its six seeds give the same first DIV edge and the same counts.
     - major
     - The seed draws the first DIV edge's offset at release, 1 to N VCO cycles, and the case prints it.
     - Logic bench case "slow corner, N = 24, random DIV phase" (14 checks): six different first DIV edges, 42.6, 19.0, 16.8, 26.7, 37.5, 20.6 ns after release; every search ends on band 0; 0 failures (CI run of commit fecf60a): met.
   * - R30
     - The model took Kvco at 1.3 V as the slope of the 1.2–1.3 V segment, 7–9% above the local slope: slow band 0 read 1.50 MHz where the local slope gives about 1.36 MHz, against the 1.3 MHz row.
     - major
     - ln f one smooth curve through the table's points (cubic Hermite), Kvco its local derivative, the same in the open-loop gain, the time-step loop and the noise bench (``model/loop.py``).
     - Model bench in the CI run of commit fecf60a: the ring's Kvco measured from ±10 mV of VCTRL (drawn ring extracted) beside the model's (model) at 0.5 and 1.3 V in bands 0, 7 and 15 at every corner: at 1.3 V within −2.0 to +0.2% (slow band 0: 159.51 MHz/V against 160.16 measured); at 0.5 V the model reads 2.3–13.1% high, since ln f bends inside the first 0.1 V, between the table's points (not fixed). Bandwidth 1.569–2.610 / 1.412–2.830 / 1.696–2.599 MHz, phase margin 58.52–63.54 / 55.10–64.90 / 58.99–61.61° (tt / slow / fast): met.
   * - R31
     - In standby the ring's fixed share (about 0.9 mA at tt) flows on into a dummy diode: the IP draws 1.12 / 1.01 / 1.23 mA in standby (tt / slow / fast), about 18% of its running current at tt, where the specification says standby powers down the ring and pump.
     - blocking
     - The ring's fixed share stops in standby (its drain switch opens, the dummy diode is gone); the Vgs/R loop runs on (about 30 µA) and bypasses hold the filtered gates at RA and IB however long the standby; at wake compensators take back the big devices' channel charge and the bypasses stay on for about 2.2 µs before the filters close. The pump's VDUM buffer runs at a twelfth of its current while CP_EN is low (keepers beside its switched tails; stopped outright, VDUM drifted and the steering pair shared its charge into VCTRL). The model bench measures the ring's wake kick at the loop's lock and the model's relock takes it.
     - Project row standby_current (≤ 0.2 mA at tt), drawn ring extracted: 0.159 mA with the lock window's larger units (CI run of commit 34ff87c; 0.149 in the CI run of fecf60a): met; 0.161 / 0.172 mA at slow / fast (standby bench, design runs of commit 3035fd2's circuits; 1.128 mA at tt before the ring's change). Project row wake_relock_us (≤ 2, tt, the logic acting, drawn ring extracted): 0.782 µs, VDUM within 2.3 mV of VCTRL through standby and wake (the same run); 1.402 / 0.802 µs at slow / fast (``make wake``, commit 3035fd2's circuits). The model bench's wake kick 23 ns after wake −0.0395 / +0.0817 / +0.0273%, fitted to 1.2 µs with time constants 0.350 / 0.411 / 0.411 µs (drawn ring extracted), and the model's relock with it 0.76–0.98 / 0.78–1.08 / 0.74–0.84 µs (≤ 2, model; tt / slow / fast, the same CI run): met. The ring's N3 is not held in standby (a further 27.5 µA at tt where it stops mid-rail).
   * - R32
     - The noise bench compared the filter's .noise (C2 0.36 pF) with 4kTR shaped by C2 with the ring's load (0.83 pF): two errors of about 3% cancelled to 1.009; the model counted the isolation gate's noise twice, 2.4% of the resistor's term.
     - minor
     - One deck at the lock voltage fits R, C1 and the filter's own C2 and gives the resistor's .noise, held to 4kT of its own share of R (split from the gate by the AC drops across each, so the check holds for any filter, the planted one too); the gate's noise leaves the filter's other part, so the model counts it once.
     - Model bench at slow in the CI run of commit fecf60a, one deck at the lock voltage (0.742 V): the resistor's .noise 22.283 nV/√Hz against 4kTR 22.289, a ratio in V²/Hz of 0.9995 and 0.9996 at 10 and 100 kHz (within 2%): met. Jitter 4.931–5.541 ps (≤ 12; N = 16, 20, 24; model). Under the filter fault in the same run the ratio reads 0.9999 and 1.0000, and the bandwidth row fails as planted (0.653–1.171 MHz, all 96 values outside).
   * - R33
     - The README marks the model agreement (settling run: ring and dividers fitted) as extracted; ``doc/plots/correction.png`` is the first loop's ring; ``doc/plots/lock_tt.png`` is the settling run; this table's R2–R4 quoted the first loop's bandwidths.
     - minor
     - Each figure and plot from the run that made it, labelled by what was simulated: this table's rows quote their runs; ``make loop-whole`` draws ``doc/plots/lock_tt.png`` from the whole loop, and ``make lock`` draws its settling run under ``build/``.
     - Reading against the run records: each row leads with the CI run of commit fecf60a where that run covers it and names any other run it quotes (R2–R4, R7, R14, R30: that run's model bench). The README and the datasheet name each plot's run: ``doc/plots/correction.png`` the drawn ring (CI run of commit e797dad), ``doc/plots/lock_tt.png`` the whole loop (``make loop-whole``, commit 3266588's circuits); the README's rows say F and M for the model against the settling run and E and M against the whole loop: met.
   * - R34
     - The corrector's low pair has its reference (0.2 V) 0.3 V under the window, so it is fully steered over 0.5–1.3 V: within a band the bandwidth moves 1.25:1 at tt (band 0: 2.11 to 1.69 MHz) and 1.5–1.75:1 over a corner's bands. The row holds: the technique's quality, not a miss.
     - minor
     - None yet. Planned: fit both folds to the extracted ring's Kvco/f so that each acts inside the window, flattening Icp·Kvco/f across each band.
     - *open*: planned after the specification is built; not in ``signoff/pending``, since no row misses. Planned test: the model's bandwidth at five points a band and the correction plot redrawn from the drawn ring. Now (model bench, CI run of commit fecf60a): 1.569–2.610 / 1.412–2.830 / 1.696–2.599 MHz over each corner's band ends (tt / slow / fast), within the 1.3–3.0 MHz row.
   * - R35
     - The reference's noise reaches the ring unfiltered: slow, integer mode at its least bandwidth (1.41 MHz), the ring's supply gain 0.61–0.83 /V turns a PNP bandgap's 160–200 nV/√Hz at VRING into 24–32 ps flat (14–19 ps rolled off at 1 MHz), against the 12 ps row and a 2 ps budget.
     - blocking
     - VREF through a low-pass bypassed at power-up (a self-timed switch), the feedback divider's upper resistor bypassed by a capacitor, the amplifier's noise budgeted: at most 12 nV/√Hz at VRING from 0.1 to 25 MHz. The filter sits at about 0.7 kHz (2.2 MΩ, 100 pF), not 10 kHz: the bandgap here gives 300–370 nV/√Hz, which a 10 kHz pole leaves at about 37 nV/√Hz at 0.1 MHz.
     - Project row vring_noise (ringreg bench, .noise of vref and ringreg with the drawn ring at its DC balance as load, schematic, design runs of commit 9803352's circuits): 9.85 / 11.12 / 8.61 nV/√Hz at most over 0.1–25 MHz (tt / slow / fast): met. *open*: the ring does not yet run from VRING (``doc/failures.md``, "ring: the drawn ring does not yet run from VRING"), so the regulator's share of the jitter (the model's noise source from VRING's .noise through the ring's measured gain from VRING, at most 2 ps at slow) is not run.
   * - R36
     - The supply-rejection budget does not follow from the ripple row: 10 mV at 1 MHz with −30 dB leaves 0.32 mV on VRING, a −27 to −24 dBc sideband against the −30 dBc row.
     - blocking
     - Rejection targets derived from the row (−46, −43, −40, −37, −30, −18 dB at 1, 2, 3, 5, 10, 30 MHz for −40 dBc; −36 dB at 1 MHz for the row itself); where the regulator's loop gain runs out, the ring's own supply gain is lowered.
     - Project row vring_rejection_1mhz (ringreg bench, the drawn ring at its DC balance at the least and largest load, schematic, design runs of commit 9803352's circuits): −42.3 / −40.4 / −43.4 dB at 1 MHz (tt / slow / fast): met. The targets above it are missed by 3–6 dB: at slow −36.0, −34.3, −32.8, −31.5, −31.9 dB at 2, 3, 5, 10, 30 MHz. *open*: the supply-ripple row at CLKOUT waits for the ring on VRING.
   * - R37
     - The band rule leaves out VRING's travel and the spread, and SSC hides a stall: ss, a search at 125 °C then cooling to −40 °C moves the ring 6–8% where the rule leaves 4.6% a side.
     - blocking
     - VRING's change from −40 to 125 °C at fixed process at most 15 mV; adjacent bands share 2 × (drift + VRING's travel + 1/W) + the depth; in SSC, lock judged by the share of cycles with PHERR high.
     - VRING's change over −40..125 °C at fixed process (ringreg bench, operating points re-run at both ends, schematic, design runs of commit 9803352's circuits): 3.9 / 3.8 / 3.4 mV (tt / slow / fast; ≤ 15): met. *open*: ``make drift`` with vref and ringreg, and the SSC lock rule, wait for the ring on VRING and the spread-spectrum logic.
   * - R38
     - The SSC quantization estimate is optimistic: doubling R halves f_p rather than moving it with fc, so the mode sits near 16–19 ps, and the pump's charge on C2 gives 1.5–2.2 ps of period jitter against 2 ps.
     - major
     - C2 doubled with R_SSC; the pump ÷12 in place of ÷8 on bands whose integer bandwidth is above 2 MHz.
     - *open*: the spread-spectrum mode is not built. Planned test: the model's SSC integrated and period jitter at slow for N = 16 and 24 at both ends of every band, with a known-answer test of the quantization integral.
   * - R39
     - A 0.25% spread misses the EMI row: 8.6 / 9.4 / 10.1 dB of peak reduction at 400 / 500 / 600 MHz through a 100 kHz Gaussian filter, against 10 dB.
     - blocking
     - Depths of 0.5% and 1.0%; the model names its analyser filter.
     - *open*: the spread-spectrum mode is not built. Planned test: the model's CLKOUT spectrum at 400, 500 and 600 MHz for each depth, with known answers (the unmodulated carrier at 0 dB, 0.5% at 400 MHz near 11.1 dB).
   * - L1
     - ff 1.89 V 125 °C: the fixed share's loop is off; bandwidth 1.19–3.47 MHz, 14 of 32 band ends outside.
     - blocking
     - Three fixed-share attempts each broke slow's supply drift; none kept.
     - *open*: row bandwidth_fast_hot, pending (``doc/failures.md``).
   * - L2
     - Band override: a lock low in a band got pump code 3; 3.52 MHz at tt.
     - blocking
     - Pump code from the band's count at VC_SET; the override counts its band.
     - Rows bandwidth_lock, phase_margin_lock; logic bench.
   * - L3
     - ss 1.71 V −40 °C: the V→I near cut-off; 1.17 MHz at the window's bottom.
     - blocking
     - V→I input 105 × 5/0.75 µm, filter C2 2 × 2 µm, RX 73 kΩ.
     - Rows bandwidth_slow_cold, phase_margin_slow_cold: 1.47 MHz, 58.5° (``doc/runs.md``).
   * - L4
     - C1's droop figure held only with VCTRL at C1's voltage; the transistor relock came from a short standby.
     - minor
     - Conditions stated in the block guide, datasheet and README.
     - 100 µs standby transient (``doc/runs.md``).
