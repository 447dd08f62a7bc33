# Control logic

The control logic brings the PLL up and keeps it locked. It waits for the bias, finds the
oscillator band for the programmed N by counting divider edges, closes the loop, watches the
lock window's flag, and powers the ring and pump down in standby. It is synthesisable
SystemVerilog in `rtl/`, top `pll_ctrl`. Everything runs on REF (50 MHz) except one small counter
clocked by DIV. Every flip-flop has an asynchronous reset.

| module | file | what it does |
|---|---|---|
| `pll_ctrl` | `rtl/pll_ctrl.sv` | the top: wires the blocks below |
| `seq` | `rtl/seq.sv` | the sequencer: states, analog controls, lock time-out, standby and wake |
| `bandsearch` | `rtl/bandsearch.sv` | binary search, the last step's pick of two, dead-ring rule, excluded codes |
| `lockdet` | `rtl/lockdet.sv` | PHERR synchroniser, lock and loss of lock, the count check while locked |
| `divcount` | `rtl/divcount.sv` | DIV edge counter (DIV domain) with its gate, handshake and activity flag |
| `pumpsel` | `rtl/pumpsel.sv` | pump-current code from N, the band in use and that band's count at VC_SET, taken when the count ends |
| `regs` | `rtl/regs.sv` | the register port |
| `sync2`, `rstsync` | `rtl/sync2.sv`, `rtl/rstsync.sv` | two-flop synchroniser; reset synchroniser |
| `ctrl_pkg` | `rtl/ctrl_pkg.sv` | every constant, once (the loop model reads this file) |

## Normal operation
After reset the logic runs on its own: it waits BIAS_SETTLE cycles, searches for the band of
the N in its register (20 after reset), closes the loop and reports lock. To run at another N,
you write it: the logic searches again and relocks. Status shows lock, a failed search, a refused
N and the band in use.

| state | code | VCO_EN | CP_EN | VC_SET | C1_ISO | DIV_RSTN | leaves when |
|---|---|---|---|---|---|---|---|
| BIASING | 0 | 0 | 0 | 1 | 0 | 0 | BIAS_SETTLE cycles after reset |
| SEARCHING | 1 | 1 | 0 | 1 | 0 | 1 | the search keeps a band (CLOSING) or fails (FAILED) |
| PRESETTING | 2 | 1 | 0 | 1 | 0 | 1 | the override code is counted over W at VC_SET (band override only) |
| CLOSING | 3 | 1 | 1 | 0 | 0 | 0 | after one cycle: divider and PFD held in reset |
| TRACKING | 4 | 1 | 1 | 0 | 0 | 1 | loss of lock or lock time-out (full search) |
| FAILED | 5 | 1 | 0 | 1 | 0 | 1 | a write of N, a band override, or reset |
| ASLEEP | 6 | 0 | 0 | 0 | 1 | 0 | STANDBY low |
| WAKING | 7 | 1 | 0 | 0 | 1 | 0 | WAKE cycles after the ring starts |

The analog controls are flip-flop outputs. DIV_RSTN comes from a flip-flop on REF's falling edge,
so the divider and PFD leave reset together half a REF period after the state that releases
them. STANDBY passes two flip-flops, so each change acts on the third REF rising edge.

### Band search
The search holds VCTRL at VC_SET and counts DIV's rising edges; each count's gate opens SETTLE
cycles after the band changes. A count over S REF cycles reaches S at the target.

1. Try bits 3 down to 1 over short windows: W_FIRST = 16 cycles for code 8, W_COARSE = 32 for
   the next two steps. A count that reaches its window keeps the trial (the band runs at or above
   the target, so the search moves slower).
2. Try bit 0 over W. If it keeps its trial, count the next slower code over W; if not, count the
   kept code over W. Keep the slower of the two only when its |count − W| is smaller than the
   faster's by more than SLOWER_BY; otherwise keep the faster, since the window holds more of a
   band below VC_SET than above it.
3. If the kept code counts under W over W (a short count let it pass), count the next faster
   code over W too and settle those two the same way.
4. Fail when the kept code's |count − W| exceeds FAIL_TOL: the target lies outside every band.

A short count can only take a code just under the target for one at it, and the windows are
sized so that only the code next below the target can slip: the bands' spacing at VC_SET is at
least 8.3% above code 8, 4.0% above codes 4 and 12, 4.5% above 2, 6, 10, 14 and 3.2% above the
odd codes (the drawn ring over tt, slow and fast), against 1/(S − 1) = 6.7%, 3.2% and 1.6%;
step 3 repairs that slip. A search takes five counts (three short), 278–283 REF cycles (5.6 µs)
on the drawn ring (four, 200 cycles, when it ends on code 15), or six (about 360 cycles) when
step 3 runs. From reset the logic first waits BIAS_SETTLE = 160 cycles (3.2 µs), which covers the
ring's filtered fixed share settling after power-up (about 3 µs at slow); the search follows.

### Lock and loss of lock
PHERR is asynchronous: it passes a two-flop synchroniser before anything uses it. The loop is
locked after K cycles in a row with the synchronised flag low. Lock is lost after L cycles in a
row with it high, or when a count taken every window while locked falls outside W ± 1. A burst of
PHERR that the first flop samples on REF edge E clears the lock on edge E + L + 1. Lock is lost
also when DIV stops: the DIV activity flag reaches the lock detector, which loses lock after DEAD
cycles without a toggle (and never sets it while DIV is quiet), and a count still pending
W + COUNT_LATE cycles after its start counts as outside W ± 1.

A loss of lock runs a full search, which may return the same code. If the loop closed on a
searched code and did not lock within LOCK_TIMEOUT cycles, that code is excluded and the search
runs again; an excluded code is never counted and counts as W + FAIL_TOL + 1. The search fails
once no code near the target is left. A change of N clears the exclusions.

### Changing N
A write of N in 16..24 that changes it starts a full search on the edge that takes the write: the
lock status clears on that edge and stays clear until the loop locks again. Rewriting the value
in use changes nothing, except after a failed search, when it retries the search. Any other value
is refused: N keeps its value and the error bit is set until the next accepted write.

### Band override
Writing the override register with its enable set skips the search: the code is loaded, VC_SET
presets VCTRL, the code is counted once over W (its gate opens SETTLE cycles after the load, about
80 REF cycles in all), and the loop closes. The count sets the pump code, as the search's last
count does; if DIV stays quiet for DEAD cycles the loop closes with the pump code unchanged. While
the override is on, a loss of lock or a time-out only waits for lock again. Clearing the enable
runs a full search.

### Pump-current code
The loop's gain follows the ring's corner: on the drawn ring Kvco/f, averaged over the window, is 0.23–0.30 /V at slow
and 0.51–0.61 /V at fast (model bench), and with one pump current the bandwidth spread 3.4:1
over corners and bands. The band in use tells how fast the ring runs against its typical self
through its count at VC_SET: s = f / f_ref(band), with f = N · count · f_REF / W the band's
frequency at VC_SET and f_ref(band) the same at the typical corner. The search's last count of the
band it keeps gives it; with the band override the logic counts the override code once. The count
is taken at VC_SET wherever the loop then locks, so a lock low in a band, where Kvco/f is highest,
gets the same code as a lock near VC_SET. PUMP takes the new code one REF cycle after the count
ends and holds it until the next (1 after reset):

| s | code | pump current |
|---|---|---|
| below 0.87 | 3 | ×1.55 |
| 0.87 to 0.93 | 2 | ×1.28 |
| 0.93 to 1.12 | 1 | ×1.00 |
| 1.12 and above | 0 | ×0.72 |

In the logic, 8 · N · count is compared with the band's three thresholds T0, T1, T2 times W
(`rtl/pumpsel.sv`; the thresholds are 8 f_ref(band)/f_REF at those s, model bench, typical corner,
the drawn ring's extraction); `model/bandsearch.py` holds the same table and rule, and the bench
checks the logic's code against it after every count, and with the override at N = 16, 20, 24 in
every band. The code holds through standby, so a wake relocks on the current it locked with.

### Standby and wake
STANDBY high (after bias settling) stops the ring and pump, isolates C1, holds the divider and
PFD in reset and releases VC_SET; the bias stays on and the band and N are kept. When STANDBY
falls the ring starts at once; WAKE cycles later C1 is reconnected and the pump enabled on the
same REF edge, and DIV_RSTN rises on that period's falling edge. No search runs: the loop relocks
on the held band. If no band was found before standby (a search was cut short, or N changed while
asleep), waking runs a full search; after a failed search it wakes into FAILED.

## Design review findings as built
| finding | as built |
|---|---|
| R9, a search that cannot succeed | DIV-domain flip-flops reset asynchronously. A dead ring fails the search (rule below); a target outside every band fails it by FAIL_TOL. FAILED is a resting state: nothing hangs and nothing retries by itself. |
| R13, N outside 16..24 | the whole 8-bit write is compared with 16..24 (48 is refused, not taken as 16); the old N is kept and the error bit set. |
| R17, the DIV-domain counter | 14 flip-flops on DIV (gate synchroniser and its delay, an 8-bit saturating count, a 3-bit activity divider), timed for a 7 ns period. Crossings: the gate into DIV through two flops; the delayed gate and the activity bit back into REF through two flops each; the count bus is read only while static. |
| R18, re-search after loss of lock | loss of lock excludes nothing; only a lock time-out after a search excludes the code closed on. |
| R19, a new N | every change of N starts a full search, lock status cleared from the write's edge to the new lock. |
| R20, PHERR asynchronous | two-flop synchroniser first; K and L count synchronised cycles. |
| R24, the last step | the faster of the two bracketing codes unless the slower is nearer by \|count − W\| at VC_SET by more than SLOWER_BY = 1 count. The window holds more of a band below VC_SET than above it: W·(ln f(VC_SET) − ln f(0.55 V)) less W·(ln f(1.25 V) − ln f(VC_SET)) is 0.3–0.7 counts at 1.71 V, 2.9–3.6 at 1.8 V and 5.4–11.0 at 1.89 V (model benches on the drawn ring: the drift run's, and at 1.8 V that of `make params` at tt; VC_SET follows VDD/2), so the nearer code by count is not the one with the most margin on both sides. SLOWER_BY is the least of these, rounded up: a larger lean moves the lock at slow, N = 18 from 1.033 to 0.592 V. With it the model's drift run holds every case it ran (Run records, "Drift after band search"). |
| R25, the dead-ring rule | the search's count has no time-out; the lock detector's count does (W + COUNT_LATE). The ring is called dead after DEAD cycles of a count without a change of the synchronised activity bit, which toggles every 4 DIV edges: at 140 MHz (the fastest DIV) it toggles every 28.6 ns, so REF sees every change; at 15.4 MHz (N = 24 on the slow corner's slowest band at the window's low end, 370 MHz, below anything a search meets at VC_SET) it toggles every 13 REF cycles (14 with sampling), under DEAD = 16. The rule holds while every band runs above 320 MHz at VC_SET. |

| R28, DIV stopped in lock | the activity flag feeds the lock detector; a late count is off W; with PHERR held low and DIV stopped, lock is lost 16 cycles later and the search fails as a dead ring. |
| R29, random DIV phase | the bench's random-phase cases draw the first DIV edge 1 to N VCO cycles after release from the seed and print it. |

## Registers
The port is synchronous to REF: set `wr_en`, `addr` and `wdata` for one REF cycle. `rdata` shows
the register at `addr` at once. The registers take writes from the third REF rising edge after
`rst_n` rises (the reset synchroniser); an earlier write is lost.

| addr | name | bits | access | reset |
|---|---|---|---|---|
| 0 | N | [4:0] modulus, 16..24 | read, write | 20 |
| 1 | OVERRIDE | [4] enable, [3:0] band code | read, write | 0 |
| 2 | STATUS | [7:4] band, [3] standby, [2] N refused, [1] search failed, [0] locked | read | 0 |
| 3 | STATE | [5:4] pump code, [3:0] sequencer state (table above) | read | 0x10 |

## Pins
| pin | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | REF, 50 MHz, the logic's clock |
| div | in | 1 | DIV from the divider, asynchronous, up to about 140 MHz |
| pherr | in | 1 | lock window flag, asynchronous |
| rst_n | in | 1 | reset, low active, asynchronous assertion, synchronised release |
| standby | in | 1 | high for standby, asynchronous |
| wr_en, addr, wdata | in | 1, 2, 8 | register write |
| rdata | out | 8 | register read |
| band | out | 4 | BAND[3:0], code 0 the fastest |
| pump | out | 2 | PUMP[1:0], pump-current code: 0 ×0.72, 1 ×1.00, 2 ×1.28, 3 ×1.55; registered, 1 after reset |
| n | out | 5 | N[4:0] |
| vco_en, cp_en, vc_set, c1_iso | out | 1 each | VCO_EN, CP_EN, VC_SET, C1_ISO |
| div_rstn | out | 1 | DIV_RSTN, changes on REF's falling edge |

## Constants
| name | value | meaning |
|---|---|---|
| W | 64 | count window, REF cycles (bit 0 and the last compares) |
| W_FIRST | 16 | count window of the first binary step (code 8), REF cycles |
| W_COARSE | 32 | count window of the second and third binary steps |
| COUNT_LATE | 32 | REF cycles past W after which a count pending while locked is off W |
| SETTLE | 8 | REF cycles from a band change to the count's gate, or of VC_SET preset; at least 4 |
| DEAD | 16 | REF cycles of a count without DIV activity that call the ring dead |
| FAIL_TOL | 12 | largest \|count − W\| of a kept code |
| SLOWER_BY | 1 | counts by which the slower of the last two codes must be nearer to be kept |
| K | 32 | REF cycles with PHERR low for lock |
| L | 4 | REF cycles with PHERR high for loss of lock |
| LOCK_TIMEOUT | 1024 | REF cycles from closing without lock |
| BIAS_SETTLE | 160 | REF cycles after reset before the search (the ring's filtered fixed share settles in about 3 µs) |
| WAKE | 8 | REF cycles from VCO_EN to closing on wake |
| N_MIN, N_MAX, N_RESET | 16, 24, 20 | N's range and its value after reset |
| COUNT_BITS | 8 | width of a count (saturates at 255) |
| ACTIVITY_BIT | 2 | bit of the DIV-domain divider that flags activity |

## Verification
`python3 tests/logic/run.py` (from the project's root) builds and runs both tests, prints each
case as it goes, and ends with `failures`, `checks` and `reset_unknowns`. It takes about 15 s.
`--params CORNER=FILE ...` names the parameter files; by default it takes
`tests/cases/params_<corner>.json` (generated from the model bench by
`tests/cases/make_params.py`); a missing or garbled file fails the run.

The bench is cocotb on Icarus, closed around the loop model's plant (`model/loop.py`): at each REF
rising edge it samples the logic's outputs, runs the plant for one period, drives DIV's edges and
sets PHERR at REF's falling edge. Each case counts its checks; a failed check does not stop it.

| case | what it checks | checks |
|---|---|---|
| cold lock, N = 16, 20, 24 at each corner | no failure, lock flag, the band the last step's pick of two by the plant's frequencies and the same as the model's copy of the search, phase error within 100 ps at the end, status, DIV_RSTN on the falling edge, N in range, lock clear outside tracking, the model's copy closes on the same pump code | 12 each |
| dead ring | the search fails within BIAS_SETTLE + SETTLE + DEAD + 16 cycles, stays failed, status, outputs, a rewrite of N retries and fails again | 12 |
| bands too slow, bands too fast | bands scaled ×0.6 (N = 24) and ×1.8 (N = 16): the search fails at code 0 or 15 | 9 each |
| cold lock, repair path | at each corner the first N whose measured bands make a short count let a slower code pass; where no corner's bands do (the parameter files of `make params` on the V→I at 105 × 5/0.75 µm: none), the typical bands scaled until the model's search takes the step (×0.900, N = 24): as cold lock, and the search compared the kept code with the next faster one | 14 |
| last step's lean | the typical bands scaled until the model's search ends on a pair whose slower code is nearer by SLOWER_BY counts (×0.860, counts 68 and 61: the faster, 3, kept), then by SLOWER_BY + 1 (×0.868, 69 and 61: the slower, 4, kept): the logic keeps the same code as the rule and the model's copy, locks, pins | 16 |
| bands far too slow | bands ×0.45 (N = 24): every count at DIV 15.8–29 MHz, the ring is never called dead, the search fails at code 0 | 9 |
| slow corner, N = 24, random DIV phase | six seeds: the first DIV edge drawn 1 to N VCO cycles after release, printed, all different; every search finds the last step's pick of two | 14 |
| DIV stopped, PHERR low | slow, N = 20, locked: DIV stops, PHERR held low: lock lost within 2W (16 cycles), a search runs and fails as a dead ring, status | 10 |
| DIV at 24.2 MHz, random DIV phase | bands scaled until code 8 runs 580 MHz at VC_SET (R25's rate): six seeds, first DIV edges drawn and printed, no search fails | 14 |
| loss of lock: VCTRL kick, frequency jump | lock lost, a full search with lock clear, the same code after the kick, nothing excluded, relock | 12, 11 |
| N written up and down | 20 → 24 → 16: search from the write's edge, lock clear until it ends, new band, relock; rewriting 16 starts nothing | 14 |
| N refused | 0, 15, 25, 31, 48: N kept, error bit, no search; an accepted write clears the bit | 21 |
| standby and wake | 100 µs asleep: outputs, band and N held; wake: ring at once, C1 and pump after WAKE, no search, relock | 14 |
| PHERR at REF's rising edge | PHERR moved 1 ps before, with or 1 ps after REF's edge: lock; bursts of L − 1 and 1 with both edges before, then after REF's edge keep it (locked before each burst); a burst of L loses it exactly two flops after first being sampled | 22 |
| band override | counts the code and closes on it without a search, at the model's pump code for that count; clearing it searches | 10 |
| pump code, every band | the override forces each band at N = 16, 20 and 24: PUMP against the model's code of the count the logic took, each count within one edge of the plant's, STATE read-back; eleven hand-worked codes of the model's rule at and one below a threshold | 25 |
| lock time-out | a pump too weak to lock: each retry closes on a new code, excluded codes, the search fails in the end, a new N clears the exclusions | 6 |

Results (RTL simulation, cocotb 2.1 on Icarus 13, each corner's parameter file from `make params`
on the drawn ring, `python3 tests/logic/run.py` on the pump code from the band's count and the
V→I at 105 × 5/0.75 µm): 350 checks, 0 failures, in about half a minute; the override's codes at
tt read 1 in every band at N = 16, 20 and 24. The reset test, in
plain Icarus with DIV stopped and with DIV running at 137 MHz, drives the logic unreset for three
cycles (its outputs are then unknown, which shows that the test sees an unknown bit), asserts
reset, and counts unknown output bits at every register address in reset and after release: 0.

The planted fault `tests/faults/logic_activity_divider.patch` moves the activity flag to bit 3;
the bench reports 1 failure of its 350 checks with it (bands far too slow: band 8 held where 0 is
the nearest end; the fault's copy in the CI run of commit 88504f8).

Yosys (`read_slang`, `synth -top pll_ctrl`): 1402 generic cells, 179 of them flip-flops, every one
with an asynchronous reset or set (the RTL with the pump code from the band's count, its 5 × 8 bit
product among them; 1099 and 164 before it).
