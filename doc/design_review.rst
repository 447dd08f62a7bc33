Design review
=============

This table keeps each finding of the design reviews: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it with its result. The first review
(R1–R13) read the plan; a second reading of the plan gave cases 1–5; the review of the first
transistor loop gave R14–R26. Severity: *blocking* (a binding row or the sign-off fails),
*major* (a row holds by luck or at one corner only), *minor* (cost or record).

Figures are transistor simulations (kit models, junction areas, estimated wire loads; the ring
core extracted from its layout where a row says drawn ring) or model runs on parameters measured
from them, as each row says; ``doc/runs.md`` names every run. Where a
row says *open*, the item stands in ``signoff/pending``.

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
     - The search ends nearer-of-two by |count − W| (logic, ``rtl/bandsearch.sv``; model, ``model/bandsearch.py``).
     - Logic bench, cold lock for N = 16, 20, 24 at each corner's parameters: the kept band is the nearer of the two bracketing codes, 0 failures. Model bench: cold lock reaches 100 ps at every corner (``model.coldlock_us``).
   * - R2
     - Kvco/f was taken as gm/I of the starving device; a U-shaped Icp on a falling Kvco/f leaves a 3.3:1 loop-gain spread.
     - blocking
     - Degenerated V→I with a fixed share; the corrector fitted to the measured Kvco/f.
     - Oscillator bench prints Kvco/f in every band; model bench prints bandwidth and phase margin at both ends of every band at every corner: bandwidth 1.89–2.21 / 1.37–1.61 / 2.40–2.81 MHz (tt / slow / fast, CI run).
   * - R3
     - tt span 640–1500 MHz with a ±25% corner spread tops out at 562 MHz output at slow.
     - blocking
     - Ring sized on the corner benches with margin at both ends.
     - vco rows range_low, range_high, band_overlap at tt, slow, fast: lowest CLKOUT 251.5 / 182.2 / 354.8 MHz, highest 823.3 / 641.1 / 1069 MHz, least overlap 111.3 / 33.9 / 210.6% (tt / slow / fast, CI run): met. The extracted ring is later work (ring layout, pending).
   * - R4
     - A beta-multiplier pump current gives Icp·R ×1.28–1.40 at slow and ×0.75–0.81 at fast.
     - major
     - Pump and corrector reference V/R_REP, R_REP of the filter's own res_high_po unit.
     - Pump bench prints Icp·R per corner; model rows bandwidth and phase margin at slow and fast: met (bandwidth 1.89–2.21 / 1.37–1.61 / 2.40–2.81 MHz (tt / slow / fast, CI run)).
   * - R5
     - REF-domain logic cannot see |REF − DIV|: a REF-clocked sample of DIV is metastable every cycle in lock.
     - blocking
     - Transistor lock-window cell gives PHERR; lockdet counts it.
     - lockwin bench (project row lock_window): 0 wrong PHERR at every corner. Logic bench drives PHERR from the model: lock and loss-of-lock cases, 0 failures.
   * - R6
     - Drift after calibration: −0.5% left after step and count resolution, so any temperature drift forces a re-search.
     - major
     - Drift budget ±3% at fixed code, in the span rule.
     - Model drift run (``make drift``): calibrate at one end of supply or temperature, lock at the other, both ways, slow and fast, every N: temperature both ways at fast: none out; the supply falling after the search leaves N = 17 and 23 at slow and N = 23 at fast outside the window less 50 mV (listed, drift_after_search); heating from −40 to 125 °C after the search at slow leaves N = 16 and 20 under the window: 5 of 72 cases out.
   * - R7
     - PM ignored the pump's sampling delay: 54.7° at 2 MHz with f_z = f_c/4.
     - major
     - f_z = f_c/6, f_p = 6·f_c; the model computes PM with e^(−sT/2).
     - Known-answer test of the model's PM with the delay (``tests/test_model.py``, worked by hand: 62.376° at 2 MHz): passes. Model phase margin phase margin 61.2–62.7 / 63.5–64.6 / 59.2–60.9°.
   * - R8
     - At 0.5 V and ss −40 °C neither input pair of the UGB conducts; the dummy node floats.
     - major
     - lvt or complementary inputs for the UGB and the corrector's low pair.
     - Pump and spur benches print at 0.5 V at every corner (spe_low_3sigma and ref_spur rows); crossings run at ss −40 °C (``make corners``): spe within −84.3..+48.3 ps at all four crossings; the lock window's threshold follows its bias (0.38 ns at ff 125 °C to 1.35 ns at ss −40 °C), listed.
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
     - presc_headroom row (≥ 10%): 145.0 / 157.9 / 131.4% (tt / slow / fast, CI run): met.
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
     - Fixed share falls as VDD rises (RX); second attempt with the ring's new fixed share.
     - Project row supply_drift (≤ 6%): 3.36 / 6.02 / 0.61% (tt / slow / fast, CI run; 6.59% at slow before the ring's noise fix). Open at slow (``signoff/pending``).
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
     - lockwin bench: PHERR changes at most once a cycle, 9.5–9.7 ns from any REF rising edge; logic bench case PHERR changing at REF edges (12 checks): 0 failures.
   * - R14
     - Loop gain centred low on the measured Kvco/f: about 1.25–2.36 MHz over corners, the slow corner's low end under 1.3 MHz.
     - blocking
     - The model measures bandwidth at both ends of every band at every corner. On the drawn ring one pump current spread the bandwidth 3.4:1 (0.94–3.20 MHz), so the pump current follows the oscillator's corner: the logic sets a 2-bit pump code from N and the band it found (s = N/Nref of the band at the typical corner; ``rtl/pumpsel.sv``), and the corrector's output has four binary-weighted legs (×0.72, 1, 1.28, 1.55). The filter's C2 is 0.35 pF beside the V→I's gate on VCTRL.
     - Model rows bandwidth and phase_margin at tt, slow, fast on the drawn ring (CI run of commit bc8143a; the design runs of d0d7cf8 read the same): bandwidth 1.70–2.59 / 1.50–2.62 / 1.96–2.71 MHz (1.81:1 over all), phase margin 58.7–63.2 / 56.9–64.5 / 58.5–61.3°; codes 1 / 3 / 0 at every band. Logic bench case "pump code, every N and band": 32 checks, 0 failures.
   * - R15
     - Fast: the first DIV edge after DIV_RSTN rose came 13.3 ns in one run and 16.8 ns in the next.
     - blocking
     - Release retimed onto VCO edges inside presc45; every prescaler node driven in reset; counter released on the prescaler's first output edge with a reset state near N/2.
     - Project row divider_start (divstart bench, six release phases across a VCO period): spread 0.827 / 0.835 / 0.818 VCO periods (≤ 1). The bench meets its row on the old divider too; the old divider's floating nodes show in a held-state check (``doc/failures.md``).
   * - R16
     - A 20% model comparison on a 0.3 ns start is dominated by the static error.
     - major
     - The loop starts in lock with a 1 ns reference step; the model runs from the same start; each trajectory's final value removed.
     - loop.model_err_pct at tt, slow, fast: 5.53 / 5.11 / 5.03% (CI run of commit bc8143a, drawn ring, against the settling run); the lock rows from the 1 ns step: 2.54 / 4.45 / 0.09 ps (≤ 20). Whole loop on the drawn ring (``make loop-whole``): 0.06 / 0.64 / 2.67 ps, the model 33.6 / 20.4 / 39.0% away (listed, model_whole_loop). Earlier, on the schematic ring (fe14e83): 5.93 / 5.80 / 6.64%, 1.98 / 4.88 / 0.53 ps. The run before it read 22.9 ps at fast, a beat of the settling run's 50 ps time step with the stand-in divider; the step is 25 ps since. Whole loop (``make loop-whole``): 1.93 / 3.89 / 0.16 ps.
   * - R17
     - DIV runs above 50 MHz during a search (up to about 137 MHz).
     - major
     - DIV-domain counter timed for a 7 ns period.
     - Flow slack rows: the flow is later work (``signoff/pending``).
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
     - ``signoff run signoff/ring.toml``: SIGNOFF PASS (DRC, LVS, the ring bench at every corner, the layout fault). Extracted ring bench: fout_min 241.7 / 192.3 MHz, fout_max 868.7 / 666.4 MHz, least overlap 178.9 / 63.7% (tt / slow); the extracted ring runs at 0.56 of its schematic at the top. Runs in ``doc/runs.md``.
   * - R22
     - The bank's 1.25 µm unit plate can't be drawn by the kit's MIM generator (2–30 µm).
     - blocking
     - The bank on plates of 2 × 2.6 µm (11.8 fF at tt), 1, 2, 4 and 8 plates a bit, one plate size for every bit.
     - Drawn and LVS-matched (``signoff run signoff/ring.toml``); the layout fault swaps the plate counts of bits 0 and 1 and LVS catches it.
   * - R23
     - The first CI spent about 380 core-minutes.
     - blocking
     - Each block bench cut to what its measurement needs (one run a point from its operating point, a Tcl driver for the prescaler's three decks, step control with a checked settling); the noise budget runs only where jitter is judged. With the ring drawn, the benches simulate the project's own extraction of it with parallel devices merged (98 devices for 490, the same nets and capacitance).
     - CI sign-off run of commit bc8143a, drawn ring: 161.8 core-minutes (each run from its first command line, 8 cores, nothing else running), within the 200 budget; 30.6 minutes (the circuit fault's three model runs follow the rows' runs; 34.2 minutes and 176.9 in the run of 403d910). On the schematic ring (fe14e83): 170.0 and 26.6. Each bench's minutes in ``doc/runs.md``.
   * - R24
     - At slow, codes 0 and 1 share 4.0% of frequency: N = 17, 21, 23 fail the drift after search.
     - major
     - The search's last step keeps the code whose count at VC_SET is nearest W (lock voltage nearest the window's centre); the drawn ring's bands share at least 63.7% of a step at slow (ring bench).
     - Model drift run (``make drift``, drawn ring, commit d0d7cf8): supply and temperature both ways at fast and the supply both ways at slow: 1 of 54 cases out (slow, N = 23, supply falling from 1.89 to 1.71 V after the search: 1.355 V); slow cold did not run (its staircase moved 0.23% within a step at code 3, 0.5 V, against 0.2%). Listed, drift_after_search.
   * - R25
     - At slow, N = 24, the count handshake takes up to 9.2 REF cycles: the W + 8 time-out fires on a live ring.
     - blocking
     - No time-out on the handshake; a ring is dead only after DEAD REF cycles with no change of an activity bit that toggles every 4 DIV edges.
     - Logic bench cases slow N = 24 with random DIV phase and DIV at 24.2 MHz with random phase (26 checks): no search fails; the planted fault (activity bit every 8 edges) is caught (13 failures).
   * - R26
     - Clean-clone CI red: the whole loop took 36 min at slow and passed its 40-minute limit at tt and fast.
     - blocking
     - CI runs the two-run form at every corner (settling run with the ring and dividers fitted at the corner, then ten reference cycles of the whole transistor PLL started in lock); the whole loop is ``make loop-whole``.
     - CI: 1596 s (26.6 minutes) on 8 cores for the clean-clone run of commit fe14e83; the sign-off 1579 s. Loop bench 12.6–13.6 minutes a corner in CI, within two thirds of its 30-minute limit; lock rows 1.98 / 4.88 / 0.53 ps. Whole loop: ``make loop-whole`` at tt, slow, fast: lock rows met (1.93 / 3.89 / 0.16 ps), 34–40 minutes a corner, model against it 12.3 / 16.3 / 23.6% (fast listed).
