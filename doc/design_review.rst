Design review
=============

This table keeps each finding of the design reviews: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it with its result. The first review
(R1–R13) read the plan; a second reading of the plan gave cases 1–5; the review of the first
transistor loop gave R14–R26; the review of the drawn ring in the loop gave R27–R34. Severity:
*blocking* (a binding row or the sign-off fails), *major* (a row holds by luck or at one corner
only), *minor* (cost or record).

Figures are transistor simulations (kit models, junction areas, estimated wire loads; the ring
core extracted from its layout where a row says drawn ring) or model runs on parameters measured
from them, as each row says; ``doc/runs.md`` names every run. Where a
row says *open*, the item stands in ``signoff/pending``, except R34, which misses no row and is
planned after the specification is built.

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
     - Logic bench on the parameter files of ``make params`` (commit 0207905): cold lock for N = 16, 20, 24 at each corner, the kept band the nearer of the two bracketing codes; the repair step taken at slow N = 21 and fast N = 23, at no N at tt; 352 checks, 0 failures. Model bench of ``make params`` (design runs of commit 0207905's code): cold lock to 100 ps at every corner, 9.80–10.46 / 10.32–11.14 / 8.38–9.78 µs (tt / slow / fast; stretch ≤ 15).
   * - R2
     - Kvco/f was taken as gm/I of the starving device; a U-shaped Icp on a falling Kvco/f leaves a 3.3:1 loop-gain spread.
     - blocking
     - Degenerated V→I with a fixed share; the corrector fitted to the measured Kvco/f (one of its folds idles in the window: R34).
     - Oscillator bench prints Kvco/f in every band; model bench prints bandwidth and phase margin at both ends of every band at every corner: bandwidth 1.580–2.597 / 1.372–2.661 / 1.720–2.659 MHz (1.94:1 over all), phase margin 58.60–63.51 / 56.49–65.04 / 58.71–61.60° (tt / slow / fast; model bench of ``make params``, design runs of commit 0207905's code, drawn ring): met.
   * - R3
     - tt span 640–1500 MHz with a ±25% corner spread tops out at 562 MHz output at slow.
     - blocking
     - Ring sized on the corner benches with margin at both ends, then re-sized on its extraction (R21).
     - vco rows range_low, range_high, band_overlap at tt, slow, fast, drawn ring extracted: lowest CLKOUT 241.9 / 192.4 / 297.9 MHz, highest 868.8 / 666.6 / 1127.9 MHz, least overlap 179.1 / 63.9 / 334.0% (tt / slow / fast, CI run of commit e797dad; the same to 0.1 MHz in the CI run of bc8143a): met.
   * - R4
     - A beta-multiplier pump current gives Icp·R ×1.28–1.40 at slow and ×0.75–0.81 at fast.
     - major
     - Pump and corrector reference V/R_REP, R_REP of the filter's own res_high_po unit.
     - Pump bench prints Icp·R per corner; model rows bandwidth and phase margin at slow and fast: met (bandwidth 1.372–2.661 / 1.720–2.659 MHz, phase margin 56.49–65.04 / 58.71–61.60°, slow / fast; model bench of ``make params``, design runs of commit 0207905's code). The pump code takes out the rest of the corner (R14).
   * - R5
     - REF-domain logic cannot see \|REF − DIV\|: a REF-clocked sample of DIV is metastable every cycle in lock.
     - blocking
     - Transistor lock-window cell gives PHERR; lockdet counts it.
     - lockwin bench (project row lock_window): 0 wrong PHERR at every corner, and at the four crossings with the ratio timing (threshold 633–770 ps over all seven, schematic; ``doc/runs.md``, Crossings). Logic bench drives PHERR from the model: lock and loss-of-lock cases, 0 failures.
   * - R6
     - Drift after calibration: −0.5% left after step and count resolution, so any temperature drift forces a re-search.
     - major
     - Drift budget ±3% at fixed code, in the span rule.
     - Model drift run (``make drift``): calibrate at one end of supply or temperature, lock at the other, both ways, slow and fast, every N. With the fixed share rebalanced toward MR3 (commit 0797872's circuits, the lean of R24): **0 of 72 cases out**, the least margin 22 mV inside the window less 50 mV (slow calibrated at −40 °C and run at 125 °C, N = 21: 0.572 V); the ring at slow within 4.2% hot against cold at fixed code (oscillator bench, −40 and 125 °C; 10.6% before, when 2 of 72 were out). tt and fast still move 7.8% and 9.9% at code 0, 1.3 V, over the ±3% budget; fast's bands in use 7.7%, and its pairs hold. Model, ring extracted.
   * - R7
     - PM ignored the pump's sampling delay: 54.7° at 2 MHz with f_z = f_c/4.
     - major
     - f_z = f_c/6, f_p = 6·f_c; the model computes PM with e^(−sT/2).
     - Known-answer test of the model's PM with the delay (``tests/test_model.py``, worked by hand: 62.376° at 2 MHz): passes. Model phase margin 58.60–63.51 / 56.49–65.04 / 58.71–61.60° (tt / slow / fast; model bench of ``make params``, design runs of commit 0207905's code): met.
   * - R8
     - At 0.5 V and ss −40 °C neither input pair of the UGB conducts; the dummy node floats.
     - major
     - lvt or complementary inputs for the UGB and the corrector's low pair.
     - Pump and spur benches print at 0.5 V at every corner: spe_low_3sigma and ref_spur met (worst static phase error −127.5 ps at slow, 0.5 V; spur −59.1 dBc at worst, fast, 1.3 V; CI run of commit e797dad). Crossings on the drawn ring, ss −40 °C among them (``make corners``, commit bc8143a): spe within −82.2..+46.3 ps at all four; the lock window's threshold followed its bias there (0.38 ns at ff 125 °C to 1.35 ns at ss −40 °C) until its ratio timing: 633–740 ps at the four, 0 wrong PHERR.
   * - R9
     - A dead ring gives no DIV edges: the handshake never returns; synchronously reset DIV-domain flops stay unknown.
     - blocking
     - Dead ring = no synchronised DIV activity for DEAD REF cycles → search failed; asynchronous reset in the DIV domain.
     - Logic bench case dead ring (11 checks) and targets outside every band (16 checks): search failed, no hang; Icarus reset test with DIV stopped and running: reset_unknowns = 0.
   * - R10
     - cp had no IB: its UGB could only be biased from IPUMP, zero in standby.
     - major
     - One bias branch per consumer; cp takes IB.
     - Pump bench biases cp from the bias block, no ideal bias source.
   * - R11
     - A prescaler that drops edges above the ring's top makes DIV look slow; VCTRL latches at the rail.
     - blocking
     - Prescaler sized with headroom over the ring's highest frequency.
     - presc_headroom row (≥ 10%), drawn ring extracted: 136.1 / 149.4 / 122.0% (tt / slow / fast, CI run of commit e797dad): met.
   * - R12
     - Three transistor loops take 10–50 min a corner.
     - major
     - Preset VCTRL; over 30 minutes a corner CI takes the two-run form and the whole loop is a make target.
     - See R26.
   * - R13
     - N = 25..30 locks and reports locked; N < 4 stops DIV.
     - major
     - regs refuse N outside 16..24, keep the old N, set an error bit.
     - Logic bench case N = 0, 15, 25, 31, 48 refused (20 checks): 0 failures.
   * - case 1
     - Supply drift after search can take VCTRL out of the window.
     - major
     - Fixed share falls as VDD rises (RX); then the filtered fixed share; then RX retuned on the drawn ring, where no RX centres both slow and fast (``doc/failures.md``).
     - Project row supply_drift (≤ 6%), drawn ring extracted, with the fixed share rebalanced toward MR3 (the fourth attempt, ``doc/failures.md``): 2.72 / 5.78 / 3.44% (tt / slow / fast, oscillator bench on commit 0797872's ring bias; 4.75 / 8.05 / 1.19% before). At the crossings 14.17 / 4.79 / 22.71 / 10.96% (sscold / ffhot / sf / fs): *open*, crossings in ``signoff/pending``.
   * - case 2
     - A pipelined 4M + S + 1 counter cannot divide by 16.
     - blocking
     - Conventional pulse swallow, no +1.
     - Project row divider_modulus: VCO cycles per DIV period less N for N = 16..24 on transistors: 0 at every N at tt, slow and fast (CI run), after the prescaler bench's count was mended.
   * - case 3
     - A re-search after loss of lock bans the correct band.
     - major
     - A code is excluded only if the loop closed on it after a search and never locked (R18).
     - Logic bench cases loss of lock by a VCTRL kick and by a frequency jump (21 checks): re-search returns the same code, nothing excluded; lock time-out case (6 checks) excludes the code: 0 failures.
   * - case 4
     - A new N starts no search.
     - major
     - Every accepted change of N starts a full search with lock cleared (R19).
     - Logic bench case N written up and down (13 checks): 0 failures.
   * - case 5
     - PHERR can change at the REF edge that samples it.
     - major
     - lockwin retimes PHERR on REF's falling edge; two-flop synchroniser in the logic (R20).
     - lockwin bench: PHERR changes at most once a cycle, 9.5–9.7 ns from any REF rising edge; logic bench case PHERR changing at REF edges (22 checks): 0 failures (352 checks in all, the parameter files of ``make params``, commit 0207905).
   * - R14
     - Loop gain centred low on the measured Kvco/f: about 1.25–2.36 MHz over corners, the slow corner's low end under 1.3 MHz.
     - blocking
     - The model measures bandwidth at both ends of every band at every corner. On the drawn ring one pump current spread the bandwidth 3.4:1 (0.94–3.20 MHz), so the pump current follows the oscillator's corner: the logic sets a 2-bit pump code from N and the band it found (s = N/Nref of the band at the typical corner; ``rtl/pumpsel.sv``), and the corrector's output has four binary-weighted legs (×0.72, 1, 1.28, 1.55). The filter's C2 is 0.35 pF beside the V→I's gate on VCTRL.
     - Model rows bandwidth and phase_margin at tt, slow, fast on the drawn ring (model bench of ``make params``, design runs of commit 0207905's code, Kvco a local derivative): bandwidth 1.580–2.597 / 1.372–2.661 / 1.720–2.659 MHz (1.94:1 over all, within 2.0:1), phase margin 58.60–63.51 / 56.49–65.04 / 58.71–61.60°; pump code 1 / 3 / 0 at N = 20: met. The CI run of commit bc8143a, with Kvco from the end segments, read 1.70–2.59 / 1.50–2.62 / 1.96–2.71 MHz (1.81:1), codes 1 / 3 / 0 at every band. Logic bench case "pump code, every N and band": 32 checks, 0 failures.
   * - R15
     - Fast: the first DIV edge after DIV_RSTN rose came 13.3 ns in one run and 16.8 ns in the next.
     - blocking
     - Release retimed onto VCO edges inside presc45; every prescaler node driven in reset; counter released on the prescaler's first output edge with a reset state near N/2.
     - Project row divider_start (divstart bench, six release phases across a VCO period, drawn ring extracted): spread 0.861 / 0.833 / 0.824 VCO periods (≤ 1; CI run of commit e797dad). The bench meets its row on the old divider too; the old divider's floating nodes show in a held-state check (``doc/failures.md``). At wake on transistors with the logic acting (``make wake``, commit 3035fd2's circuits) the PFD gave no pulse in reset and its first UP on the first REF edge after release; the first DIV edge came 10.89 / 11.87 / 11.01 VCO cycles after release against the start's 11.00 / 11.26 / 10.83, so the model's relock row takes the first edge anywhere within one VCO period of the measured count (``doc/failures.md``).
   * - R16
     - A 20% model comparison on a 0.3 ns start is dominated by the static error.
     - major
     - The loop starts in lock with a 1 ns reference step; the model runs from the same start; each trajectory's final value removed.
     - loop.model_err_pct against the settling run: 4.83% at tt (loop bench with the start calibrated on its own deck, design run of commit 754c3d3 with the start rows of 981c953), 5.11 / 5.03% at slow / fast (CI run of commit bc8143a, before that start); the lock rows from the 1 ns step (≤ 20): 2.53 ps at tt (the same design run), 4.45 / 0.09 ps at slow / fast (CI run of bc8143a). The model against the whole loop: R27. Earlier, on the schematic ring (fe14e83): 5.93 / 5.80 / 6.64%, 1.98 / 4.88 / 0.53 ps; whole loop 1.93 / 3.89 / 0.16 ps. The run before it read 22.9 ps at fast, a beat of the settling run's 50 ps time step with the stand-in divider; the step is 25 ps since. CI run of commit e797dad: model_err_pct 4.95 / 6.74 / 5.87%, lock 4.26 / 6.65 / 1.00 ps (tt / slow / fast): met.
   * - R17
     - DIV runs above 50 MHz during a search (up to about 137 MHz).
     - major
     - DIV-domain counter timed for a 7 ns period: the flow's SDC (``flow/pll_ctrl.sdc``) clocks DIV at 7 ns beside REF at 20 ns, in asynchronous groups.
     - Flow bench (``flow/flow.tcl``, ORFS on sky130hd, OpenSTA one corner a session, 5% derate; design run of commit 5634e26's tree): setup slack 2.769 ns at slow (the DIV domain's ``div_count[0]`` to itself) and 5.588 ns at fast, hold 0.376 / 0.172 ns; 0 route and 0 antenna violations: met. The slow Liberty is ss 100 °C 1.60 V, the kit's slowest (``doc/runs.md``).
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
     - ``signoff run signoff/ring.toml`` (CI run of commit bc8143a): SIGNOFF PASS (DRC, LVS, the ring bench at every corner, the layout fault). Extracted ring bench: fout_min 241.7 / 192.3 MHz, fout_max 868.7 / 666.4 MHz, least overlap 178.9 / 63.7% (tt / slow); the extracted ring runs at 0.56 of its schematic at the top. Runs in ``doc/runs.md``. CI run of commit e797dad: ``signoff/ring.toml`` SIGNOFF PASS; the oscillator bench on the extraction 241.9 / 192.4 / 297.9 MHz lowest and 868.8 / 666.6 / 1127.9 MHz highest CLKOUT.
   * - R22
     - The bank's 1.25 µm unit plate can't be drawn by the kit's MIM generator (2–30 µm).
     - blocking
     - The bank on plates of 2 × 2.6 µm (11.8 fF at tt), 1, 2, 4 and 8 plates a bit, one plate size for every bit.
     - Drawn and LVS-matched (``signoff run signoff/ring.toml``); the layout fault swaps the plate counts of bits 0 and 1 and LVS catches it.
   * - R23
     - The first CI spent about 380 core-minutes.
     - blocking
     - Each block bench cut to what its measurement needs (one run a point from its operating point, a Tcl driver for the prescaler's three decks, step control with a checked settling); the noise budget runs only where jitter is judged. With the ring drawn, the benches simulate the project's own extraction of it with parallel devices merged (98 devices for 490, the same nets and capacitance).
     - CI sign-off run of commit bc8143a, drawn ring: 161.8 core-minutes (each run from its first command line, 8 cores, nothing else running), within the 200 budget; 30.6 minutes (the circuit fault's three model runs follow the rows' runs; 34.2 minutes and 176.9 in the run of 403d910). On the schematic ring (fe14e83): 170.0 and 26.6. Each bench's minutes in ``doc/runs.md``. CI run of commit 6f9782a on this session's machine (four runs at a time, nothing else running): the rows alone 228.6 core-minutes, over the 200 budget; the same benches took 1.6–2.4 times their minutes of the bc8143a run (pump 43.3 against 26.0); *open*, ci_budget in ``signoff/pending``. CI run of commit 9dc28bc (8 cores, six runs at a time, nothing else running): 129.3 core-minutes with the fault runs and 27.0 minutes, every run within two thirds of its limit (loop 10.72 of 30 at its longest corner, model 11.73 of 45); the benches run their decks through a run cache keyed by the circuit each reaches, so a fault's copy re-simulates only what its patch touches (the filter fault's model runs 0.12-0.25 minutes a corner). CI run of commit e797dad (8 cores, six runs at a time, with the wake bench at tt and the flow bench added): 129.4 core-minutes with the fault runs, every run within two thirds of its limit (model 13.72 of 45, loop 7.52 of 30, wake 12.54 of 30); 34.1 minutes, the wake bench, started 17 minutes in, the last to end.
   * - R24
     - At slow, codes 0 and 1 share 4.0% of frequency: N = 17, 21, 23 fail the drift after search.
     - major
     - The search's last step keeps the faster of the two bracketing codes unless the slower's \|count − W\| at VC_SET is smaller by more than SLOWER_BY = 1: the window holds more of a band below VC_SET than above it, 0.3–0.7 counts more at 1.71 V, 2.9–3.6 at 1.8 V, 5.4–11.0 at 1.89 V (model benches of the drift run and, at 1.8 V, of ``make params`` at tt; VC_SET follows VDD/2), so the nearer code by count is not the one with the most margin on both sides; the lean is the least of these, rounded up. The drawn ring's bands share at least 63.7% of a step at slow (ring bench).
     - Model drift run (``make drift``, drawn ring, commit 9dc28bc's circuits with the lean): supply and temperature both ways at fast and the supply both ways at slow: 0 of 54 cases out (least margin 57 mV, fast, N = 23, 1.89 → 1.71 V: 1.193 V); with the nearer of two on the same measurements, 2 out (slow, 1.89 → 1.71 V: N = 19 at 1.341 V, N = 23 at 1.360 V, each a pair whose counts differ by one). Slow cold did not run: its model bench's ring staircase moved 0.216% within a step at code 1, 0.5 V, against 0.2% (the steps that come down to 0.5 V settle with a time constant of about 3.5 ns at ss −40 °C, against the bench's 6 ns wait). Logic bench: 368 checks, 0 failures, with a case on either side of the lean. With the fixed share rebalanced (commit 0797872's circuits) the slow corner made cold ran too: 0 of 72 cases out (R6).
   * - R25
     - At slow, N = 24, the count handshake takes up to 9.2 REF cycles: the W + 8 time-out fires on a live ring.
     - blocking
     - No time-out on the handshake; a ring is dead only after DEAD REF cycles with no change of an activity bit that toggles every 4 DIV edges.
     - Logic bench cases slow N = 24 with random DIV phase and DIV at 24.2 MHz with random phase (28 checks): no search fails; 352 checks, 0 failures (the parameter files of ``make params``, commit 0207905). The planted fault (activity bit every 8 edges) is caught: 1 failure (bands far too slow: band 8 held where 0 is the nearest end); 13 failures of 295 checks in the CI run of commit bc8143a.
   * - R26
     - Clean-clone CI red: the whole loop took 36 min at slow and passed its 40-minute limit at tt and fast.
     - blocking
     - CI runs the two-run form at every corner (settling run with the ring and dividers fitted at the corner, then ten reference cycles of the whole transistor PLL started in lock); the whole loop is ``make loop-whole``.
     - CI run of commit bc8143a (drawn ring, 8 cores, nothing else running): 1836 s (30.6 minutes), the sign-off 1705 s; loop bench 15.9 minutes at its longest corner, within two thirds of its 30-minute limit. Loop bench at tt with the start calibrated on its own deck (design run of commit 754c3d3, three to ten other runs on the machine): 17.8 minutes (blocks 4.2, calibration 3.9, settling run 4.9, ten cycles 4.8), within two thirds. Whole loop (``make loop-whole``): see ``doc/runs.md``, Whole transistor loop (35.7–42.8 minutes a corner on the drawn ring before the calibrated start). Earlier, on the schematic ring (fe14e83): CI 26.6 minutes, loop bench 12.6–13.6 minutes a corner. CI run of commit 6f9782a (four runs at a time): loop bench 19.7 / 20.6 / 22.0 minutes (tt / slow / fast), within its 30 minutes but over two thirds of them at slow and fast (ci_budget in ``signoff/pending``); the run of 0207905, with three whole-loop runs beside it, stopped the loop bench at 30 minutes at every corner (``doc/failures.md``). CI run of commit e797dad: loop bench 7.52 minutes at its longest corner, within two thirds of 30.
   * - R27
     - CI's ten transistor cycles, meant to start in lock with DIV 250 ps late, start 119 / 445 / 939 ps late (tt / slow / fast); the whole loop meets its 1 ns step still pulling in (−284 ps before the step at tt), and the model, started from lock, differs from it by 33.6 / 20.4 / 39.0%.
     - blocking
     - The loop bench calibrates its start on the loop's own deck (``benches/loop.py``): open-loop runs with the pump off at the loop's 20 ps step give the frequency error (the lock voltage corrected by the model's local gain, then a secant) and the first DIV edge, from which REF is placed; the ring's table is measured at the loop's step and loads; the whole loop leads twelve edges, the first seven reaching its own static error. Project rows loop_start_freq, loop_settle_start_freq (±0.02%), loop_start_offset, loop_settle_start (20 ps).
     - Loop bench at tt, two-run form (design run of commit 754c3d3 with the start rows of 981c953, ring extracted): two open-loop runs put the lock voltage at 0.96243 V, 7.86 mV under the table's, frequency error −0.0012%; the ten cycles' first DIV − REF 246.66 ps against 250 (−3.34 ps), count_err 0 in all ten, correction sign right; the settling run 4.94 ps from its final value and +0.0059% before the step; model_err_pct 4.83% against the settling run; every loop row met at tt. Whole transistor loop started in lock the same way (``make loop-whole``, code of commit 981c953, ring extracted): before the step 8.6 / 13.5 / 3.5 ps from the run's final value and +0.0006 / +0.0066 / +0.0005% (tt / slow / fast), the model against it 6.68 / 7.46 / 6.43% (33.6 / 20.4 / 39.0% from the old start), lock rows 1.69 / 4.57 / 0.76 ps; 64–80 minutes a corner, so CI keeps the two-run form (``doc/runs.md``, Whole transistor loop). Met; model_whole_loop left ``signoff/pending``.
   * - R28
     - Slow, locked on band 3: DIV stops and PHERR is held low; status stays locked for 3300 REF cycles.
     - major
     - A count still pending W + COUNT_LATE cycles while locked counts as outside W ± 1; the DIV activity flag feeds the lock detector, which loses lock after DEAD cycles without a toggle and never sets it while DIV is quiet (``rtl/lockdet.sv``, ``rtl/divcount.sv``; ``model/bandsearch.py`` the same).
     - Logic bench case "DIV stopped, PHERR low" (slow, N = 20, 10 checks): lock lost 16 cycles after DIV stops, then the search fails as a dead ring. 352 checks, 0 failures (``python3 tests/logic/run.py`` on the parameter files of ``make params``, commit 0207905).
   * - R29
     - The slow N = 24 random-phase case draws the VCO's absolute phase, which cancels at release: its six seeds give the same first DIV edge and the same counts.
     - major
     - The seed draws the first DIV edge's offset at release, 1 to N VCO cycles, and the case prints it.
     - Logic bench case "slow corner, N = 24, random DIV phase" (14 checks): six different first DIV edges, 42.6, 19.0, 16.8, 26.7, 37.5, 20.6 ns after release; every search keeps the nearer of two; 0 failures (the same run as R28).
   * - R30
     - The model took Kvco at 1.3 V as the slope of the 1.2–1.3 V segment, 7–9% above the local slope: slow band 0 read 1.50 MHz where the local slope gives about 1.36 MHz, against the 1.3 MHz row.
     - major
     - ln f one smooth curve through the table's points (cubic Hermite), Kvco its local derivative, the same in the open-loop gain, the time-step loop and the noise bench (``model/loop.py``).
     - Model bench of ``make params`` (design runs of commit 0207905's code): the ring's Kvco measured from ±10 mV of VCTRL beside the model's at 0.5 and 1.3 V in bands 0, 7 and 15 at every corner: at 1.3 V within −3.0 to +1.0% (slow band 0: 155.4 MHz/V against 154.3 measured; the end segment read 170.4); at 0.5 V the model reads 2–12% high, since ln f bends inside the first 0.1 V, between the table's points (not fixed). Bandwidth rows re-run: 1.580–2.597 / 1.372–2.661 / 1.720–2.659 MHz, phase margin 58.60–63.51 / 56.49–65.04 / 58.71–61.60° (tt / slow / fast): met.
   * - R31
     - In standby the ring's fixed share (about 0.9 mA at tt) flows on into a dummy diode: the IP draws 1.12 / 1.01 / 1.23 mA in standby (tt / slow / fast), about 18% of its running current at tt, where the specification says standby powers down the ring and pump.
     - blocking
     - The ring's fixed share stops in standby (its drain switch opens, the dummy diode is gone); the Vgs/R loop runs on (about 30 µA) and bypasses hold the filtered gates at RA and IB however long the standby; at wake compensators take back the big devices' channel charge and the bypasses stay on for about 2.2 µs before the filters close. The pump's VDUM buffer runs at a twelfth of its current while CP_EN is low (keepers beside its switched tails; stopped outright, VDUM drifted and the steering pair shared its charge into VCTRL). The model bench measures the ring's wake kick at the loop's lock and the model's relock takes it.
     - Standby bench (design runs of commit 3035fd2's circuits, ring extracted): the whole IP draws 0.155 / 0.161 / 0.172 mA in standby (tt / slow / fast; 1.128 / 1.033 / 1.234 before the ring's change, 0.213 / 0.219 / 0.231 before the pump's): met (≤ 0.2 at tt; 0.155 in the CI run of 4d28de3). Wake error 20 ns after wake −0.126 / −0.024 / −0.020% (−0.289 / −0.230 / −0.359 before), decaying with 0.33 / 1.06 / 0.45 µs. Wake on transistors with the logic acting (``make wake``, 3035fd2's circuits): relock 0.862 / 1.402 / 0.802 µs to 100 ps (≤ 2), VDUM within 2.5 mV of VCTRL through standby and wake; the project row wake_relock_us at tt in CI. The ring's N3 is not held in standby (a further 27.5 µA at tt where it stops mid-rail, 0.183 mA).
   * - R32
     - The noise bench compared the filter's .noise (C2 0.36 pF) with 4kTR shaped by C2 with the ring's load (0.83 pF): two errors of about 3% cancelled to 1.009; the model counted the isolation gate's noise twice, 2.4% of the resistor's term.
     - minor
     - One deck at the lock voltage fits R, C1 and the filter's own C2 and gives the resistor's .noise, held to 4kT of its own share of R (split from the gate by the AC drops across each, so the check holds for any filter, the planted one too); the gate's noise leaves the filter's other part, so the model counts it once.
     - Model bench at slow (``make params``, design run of commit 0207905's code), one deck at 0.926 V: .noise 22.549 nV/√Hz against 4kTR 22.622, a ratio in V²/Hz of 0.9936 at 10 and 100 kHz (within 2%; 1.009 before): met. Jitter 4.883–5.475 ps (≤ 12; 4.96–5.44 in the CI run of bc8143a). CI run of commit 9dc28bc: the resistor's ratio 0.9995 and 0.9996 at slow; under the filter fault 1.0000, and the bandwidth row fails as planted (in the CI run of 6f9782a the faulted filter's branch read 0.978 and ended the bench before its figures). CI run of commit e797dad: jitter 4.862–5.446 ps at slow (N = 16, 20, 24).
   * - R33
     - The README marks the model agreement (settling run: ring and dividers fitted) as extracted; ``doc/plots/correction.png`` is the first loop's ring; ``doc/plots/lock_tt.png`` is the settling run; this table's R2–R4 quoted the first loop's bandwidths.
     - minor
     - Each figure and plot from the run that made it, labelled by what was simulated: this table's rows quote their runs; ``make loop-whole`` draws ``doc/plots/lock_tt.png`` from the whole loop, and ``make lock`` draws its settling run under ``build/``.
     - Reading against ``doc/runs.md``: R2–R4, R7, R14 quote the model bench of ``make params``, and every changed row names its run. The README labels the correction plot as the first loop's ring and the lock plot as the settling run; the lock plot is redrawn when ``make loop-whole`` ends and the correction plot with R34. The README's and the datasheet's rows now say F and M for the model against the settling run and E and M against the whole loop.
   * - R34
     - The corrector's low pair has its reference (0.2 V) 0.3 V under the window, so it is fully steered over 0.5–1.3 V: within a band the bandwidth moves 1.25:1 at tt (band 0: 2.11 to 1.69 MHz) and 1.5–1.75:1 over a corner's bands. The row holds: the technique's quality, not a miss.
     - minor
     - None yet. Planned: fit both folds to the extracted ring's Kvco/f so that each acts inside the window, flattening Icp·Kvco/f across each band.
     - *open*: planned after the specification is built; not in ``signoff/pending``, since no row misses. Planned test: the model's bandwidth at five points a band and the correction plot redrawn from the drawn ring. Now (model bench of ``make params``): 1.580–2.597 / 1.372–2.661 / 1.720–2.659 MHz over each corner's band ends (tt / slow / fast), within the 1.3–3.0 MHz row.
