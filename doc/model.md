# Loop model

The loop model is the PLL's phase-domain description in Python (numpy only), built from the
blocks' measured figures at one corner. It gives you the bandwidth and phase margin at any band
and control voltage, a time-step loop one reference period at a time, the band search and lock
sequence exactly as the logic runs it, and the drift of the lock voltage after calibration. The
noise budget builds on its open-loop gain; integrated jitter is an estimate from device noise and
simulated sensitivities, never from a noiseless run.

| file | what |
|---|---|
| `model/params.py` | loads, checks and saves a parameter file |
| `model/loop.py` | open-loop gain, bandwidth and margin, the time-step plant, step response, cold lock, relock |
| `model/bandsearch.py` | the logic's sequence (bias settle, search, close, lock, standby, wake) |
| `model/drift.py` | calibrate at one condition, lock at another, for N = 16..24 |
| `tests/cases/make_params.py` | writes `tests/cases/params_{tt,slow,fast}.json` from the model bench |

## Equations
Oscillator: ln f is one smooth curve through the points of `ring.v_v` (cubic Hermite pieces;
at each point the slope of the parabola through it and its two neighbours, at the window's ends
the ring's measured slope where the file has it, else a three-point one-sided slope), straight
past the ends, with VCTRL clamped to 0..VDD. Kvco = f · d(ln f)/dV is the curve's local derivative
at V, the same in the open-loop gain and in the time-step loop (design review R30; an end
segment's slope read 7–9% high at 1.3 V). ln f bends inside the first 0.1 V of the window, most at
ss −40 °C, where the one-sided parabola read 20–26% over the measured slope at 0.5 V: the model
bench measures the slope at both window ends of every band (f at ±10 mV in its staircase) and
prints it beside the slope the table's points alone give.

Open loop, locked at V on band `code`, with N* = f(code, V)/f_ref and T = 1/f_ref:

    G(s) = (Icp/2π) · Z(s) · 2π·Kvco / (s·N*) · exp(−sT/2)
    Z(s) = (R + 1/(sC1)) ∥ 1/(sC2),   Icp = g_k · (i_up + i_dn)/2 at V

g_k is the gain of pump code k (`pump.code_gain`). The logic sets k from N and the band it found
(`bandsearch.pump_code`, the table of `rtl/pumpsel.sv`); the bandwidth and margin of a band are
taken at the code the logic sets for a lock in that band at VC_SET, with N = f(code, VC_SET)/f_ref
(`loop.pump_code`).

The bandwidth is the highest frequency where |G| = 1, found by a scan of a log grid from 1 kHz to
f_ref/2 and bisection on log f; the phase margin is 180° + ∠G there, with ∠G = ∠Z − 90° − 180°·f/f_ref.
The pump's gain is Icp/2π per radian, so that the crossover is Icp·R·(Kvco/f)·f_ref/2π above the zero.

Filter, exactly over each interval of constant current (no Euler steps): with i into VCTRL and
i₁ into C1,

    Q = C1·V1 + C2·V rises as (i + i₁)·t
    D = V − V1 relaxes to τ·(i/C2 − i₁/C1) with τ = R·C1·C2/(C1 + C2)

With C1 isolated, V and V1 each integrate their own current. The VCO phase is the integral of
f(V(t)), 16 trapezoids for each interval of constant current; a DIV edge falls where the phase
reaches a multiple of N counted from the divider's release, solved inside its sub-step with a
linearly varying f.

PFD: REF sets UP, DIV sets DN; when both are set they stay on for `pfd.reset_s`, then clear. The
pump drives i_up·UP − i_dn·DN + leak_a with CP_EN high and off_leak_a with it low. In lock the
charge balances, so a mismatch gives a static phase error (DIV − REF) of about −t_reset·(i_up − i_dn)/Icp.

## Parameter file
One JSON file a corner, nested objects (`ring.v_v` is `{"ring": {"v_v": ...}}`; dotted top-level
keys are read too). SI units. `load` raises `ParamsError`, naming the key, on a missing file, bad
JSON, a missing key, a wrong length, a value that is not a finite number, an axis that is not
ascending or does not cover 0.5..1.3 V.

| key | meaning |
|---|---|
| `corner`, `vdd_v`, `temp_c` | the corner it was measured at |
| `f_ref_hz` | reference frequency, 50e6 |
| `ring.v_v` | VCTRL points, ascending, covering 0.5..1.3 V |
| `ring.f_hz` | 16 lists (code 0 fastest), VCO frequency at each `ring.v_v` |
| `ring.start_s` | VCO_EN rising to the ring running at frequency |
| `ring.kvco_ends_hz_v` | 16 pairs, Kvco at 0.5 and 1.3 V measured as a local slope (f at ±10 mV); the model takes them as the table's end slopes; optional, older files have none |
| `pump.v_v` | VCTRL points of the pump's figures, ascending |
| `pump.i_up_a`, `pump.i_dn_a` | UP current into, DN current out of VCTRL (both positive), with the corrector |
| `pump.leak_a` | net current into VCTRL, pump on, UP and DN low |
| `pump.off_leak_a` | net current into VCTRL with CP_EN low |
| `pump.code_gain` | four gains, UP + DN at each pump code against code 1 (the curves above), averaged over the window |
| `pfd.reset_s` | UP and DN both high this long each cycle |
| `filter.r_ohm`, `filter.c1_f`, `filter.c2_f` | R in series with C1, C2 across |
| `filter.c1_iso_leak_a` | current into C1 while C1_ISO isolates it |
| `vc_set_v` | VCTRL while VC_SET is high |
| `divider.first_edge_vco_cycles` | VCO cycles from DIV_RSTN's release to the first DIV rising edge |
| `divider.first_edge_by_n` | the same at each reported N (16, 20, 24), on that N's band; the relock takes N's own (the line between two measured N for one between); optional, older files have the one count |
| `lockwin.threshold_s` | PHERR is high beyond this REF–DIV distance |
| `noise` | the noise budget's object; optional here |
| `generated_by` | the command that wrote the file, or what a hand-made file is |

Pump currents between points are linear in VCTRL and held at the end values outside them.

## Functions
| function | returns |
|---|---|
| `params.load(path)`, `params.check(dict)` | the checked parameters, nested |
| `params.save(params, path)` | writes the file, one list a line |
| `loop.open_loop(params, code, v, f_hz, pump=None)` | G(j2πf), complex (an array for an array of f); `pump=None` takes the band's code |
| `loop.bandwidth_pm(params, code, v, pump=None)` | (bandwidth in Hz, phase margin in degrees) |
| `loop.pump_code(params, code)` | the pump code for a lock in the band at VC_SET (8 f/f_ref there against the band's thresholds) |
| `loop.logic_pump_code(params, code, n)`, `bandsearch.pump_code(n, band, count, w)`, `bandsearch.count_at(f, n, f_ref, w)` | the code the logic sets when the band runs at N, from its count at VC_SET (the floor of w·f/(N·f_ref)); the logic's rule on a count; that count |
| `loop.lock_points(params)` | (code, N, VCTRL) at both ends of each band's part that N = 16..24 locks in the window |
| `loop.f_vco`, `loop.kvco`, `loop.lock_vctrl(params, code, n)` | Hz, Hz/V, the VCTRL where the band runs at N·f_ref |
| `loop.step_response(params, code, v0, n, step_s, cycles, settle=0, pump=None)` | numpy array of DIV − REF (s) per compared REF edge; REF moves later by step_s from the first; start in lock at v0 (use `lock_vctrl`), after `settle` periods |
| `loop.Plant(params, seed=1).ref_cycle(band, n, vco_en, cp_en, div_rstn, vc_set, c1_iso, pump=1)` | (DIV rising edges in [0, T) of the period, PHERR at REF's falling edge); attributes `t_s`, `vctrl_v`, `f_vco_hz`, `phase_error_s` |
| `loop.coldlock_us(params, n, consts=None)` | µs from reset to a phase error within 100 ps that stays there; `inf` when the search fails or no lock comes in 20,000 periods |
| `loop.relock_us(params, n, consts=None)` | µs from waking after 100 µs of standby to the same; `inf` likewise |
| `bandsearch.read_constants(path)` | the logic's constants from `rtl/ctrl_pkg.sv`; a missing one is an error |
| `bandsearch.Controller(n, consts, override=None)` | `.outputs()` for the coming period, `.clock(div_edges, pherr)` after it; `write_n(n)`, `write_override(enable, code)` (taken at the next clock), `standby` (the pin); status `locked`, `search_failed`, `band`, `pump`, `error`, `state`; `log` of (code, count) judged |
| `drift.drift(cal, run, consts, margin_v=0.05)` | one row an N: code, VCTRL locked at `cal`, VCTRL at `run`, inside 0.5..1.3 V less the margin |

An N outside 16..24 raises `ValueError` (the controller's `write_n` refuses it, keeps the old N
and sets `error`). `consts=None` reads `rtl/ctrl_pkg.sv`. `coldlock_us` counts from the release
of reset; `relock_us` from STANDBY falling.

## The plant's period
A call covers one reference period from a REF rising edge (t = 0). The inputs hold for the period.

| input | effect |
|---|---|
| `vco_en` | low stops the ring; after it rises the ring runs `ring.start_s` later |
| `vc_set` | high holds VCTRL and C1 at `vc_set_v` |
| `cp_en` | low turns the pump to `off_leak_a` (UP and DN still set) |
| `pump` | the pump code: UP and DN currents times `pump.code_gain[pump]` |
| `c1_iso` | high isolates C1 (`c1_iso_leak_a` on it); VCTRL keeps C2 alone |
| `div_rstn` | low holds divider and PFD in reset; a rise releases both at t = T/2 |

To change the condition mid-run (a supply or temperature step), give the plant new tables:
`plant.tab = loop.Tables(params.check(other))`; the state carries over.

PHERR is high when the last REF–DIV pair compared since the previous sample is further apart than
`lockwin.threshold_s`, or when one of UP and DN has been high alone longer than that.

## The sequence
`Controller` is the logic of `rtl/` clock by clock, one REF period a clock: the reset
synchroniser (two edges), the sequencer (bias settle, search, preset, close, tracking, failed,
asleep, waking, with STANDBY through two flops), the search (binary steps over W_FIRST, W_COARSE,
W_COARSE and W periods, then of two codes the slower only when its |count − W| is smaller by
more than SLOWER_BY, else the faster, and the next faster code counted too when a short count let
the kept one pass; an excluded code
is judged as W + FAIL_TOL + 1 without a count), the lock detector (PHERR through two flops, lock
after K clocks low, loss after L high, a count outside W ± 1 or not finished within W +
COUNT_LATE, or DEAD clocks without DIV activity; one count a window while locked) and the DIV
counter (gate through three DIV-domain flops, handshake back through two REF flops, the ring
heard through a toggle of bit ACTIVITY_BIT of the DIV count). A search takes 278–283 periods on
the drawn ring (about 360 with the repair step); a ring whose DIV runs under 4/DEAD edges a period
(12.5 MHz) reads as dead. The constants come from `rtl/ctrl_pkg.sv`: those of the table below are
required, COUNT_BITS and ACTIVITY_BIT default to 8 and 2.

| constant | value | meaning |
|---|---|---|
| W | 64 | count window, REF periods; the target count |
| W_FIRST, W_COARSE | 16, 32 | count windows of the first binary step and of the next two |
| COUNT_LATE | 32 | periods past W after which a count pending while locked is outside W ± 1 |
| SETTLE | 8 | periods after a band change before a count |
| DEAD | 16 | periods without a heard DIV toggle that call the ring dead |
| FAIL_TOL | 12 | largest |count − W| of the kept code |
| K, L | 32, 4 | periods of PHERR low for lock, high for loss |
| LOCK_TIMEOUT | 1024 | periods of tracking without lock before the code is excluded |
| BIAS_SETTLE, WAKE | 160, 8 | periods of bias settle after reset, of ring start before release on wake |

The plant takes DIV_RSTN as the value it holds after REF's falling edge, so a release falls at
T/2 and a reset holds for the whole period.

## Drift
Run `python3 model/drift.py CAL.json RUN.json [RUN.json ...]` (with `--margin V`, default
0.05 V): for each N it searches and locks on the time-step loop with `CAL.json`, holds the code,
and solves the lock voltage with each run file. It prints a row an N and exits 1 when any lock
voltage leaves 0.55..1.25 V or a search fails.

## Results
The model's figures at each corner, on parameter files measured by the model bench, are in the
run records (`doc/runs.md`, "Model"). The logic's bench runs on `tests/cases/params_tt.json`,
`params_slow.json` and `params_fast.json`, which `tests/cases/make_params.py` (`make params`)
generates from the model bench at each corner.

The model bench prints the bandwidth and margin at both window ends of every band (the code each
band gets at VC_SET) and at both ends of each band's part that N = 16..24 locks (the code the
logic sets there). Away from its corner's own supply or temperature (a row's `at`: ff 1.89 V
125 °C, ss 1.71 V −40 °C) it stops after those figures, since no row reads its relock, cold lock
or jitter there.

The relock is set by where the divider's first edge falls: with the first edge 22 VCO cycles
after release at T/2 (the divider before its start was fixed) the first compared DIV edge came
12 ns after its REF edge at N = 20, and the loop took about 1.5 µs to pull that in; with the
first edge near N/2 cycles after release it meets the REF edge.

## Tests
`python3 -m pytest -q tests/test_model.py` (about 6 s): a hand-worked phase margin with the
sampling delay, the architecture's margins at 1.3 and 3 MHz, the step response against a
second-order loop's closed form, the static phase error of a known mismatch in both signs, the
divider's count, PHERR on both sides of the threshold, standby droop, the search's pick in both
orders, on a tie and on either side of the lean SLOWER_BY, a dead ring and a slow live one, targets above and below every band, the
fail tolerance on both sides, an excluded code, the band override, the constants' parser, the
cold lock and lock flag of a known case period by period, relock, the drift run both ways, an N
outside 16..24, and missing, garbled and wrong files; the pump code: seven hand-worked codes of
the logic's table, garbled N and band refused, the open loop and the pump's currents scaled by
unequal code gains (leakage not), and the band's code at VC_SET.
