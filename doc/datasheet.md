# muslin-clock datasheet

muslin-clock is a 400–600 MHz integer-N charge-pump PLL for a network-on-chip fabric clock on
SKY130 (sky130_fd_pr, 1.8 V core devices). You give it a 50 MHz reference and write N = 16..24;
it finds its oscillator band by itself, sets its pump current to the ring's process corner,
locks, and tells you when it is locked. CLKOUT = N × 25 MHz.

- Ring oscillator of three current-starved stages with a 4-bit capacitor bank (16 bands),
  drawn and extracted; a folding corrector shapes the pump current against the oscillator's
  gain across the control window (Lam and Razavi, "A 2.6-GHz/5.2-GHz Frequency Synthesizer in
  0.4-µm CMOS Technology", section IV.C), and a 2-bit pump code from the band search takes out
  the corner.
- Control logic in synthesisable SystemVerilog (REF domain plus a DIV-domain counter), taken
  through the kit's stock OpenROAD flow on sky130hd.
- Standby at 0.158 mA (tt) with the band held; relock in 1.002 µs at tt on transistors, at most
  1.06 µs in the model over N and the corners, both after a short standby with the rest of 100 µs
  applied as leakage at the lock voltage (Characteristics).

Every figure below names its run (`doc/runs.md`) and says what was simulated: **E** transistors
with the ring core extracted from its layout (C only) and every other block a schematic (kit
models, junction areas, estimated wire loads); **F** the settling run (ring and dividers as
stand-ins fitted at the corner to the extracted ring, every other block on transistors); **S**
transistors without the ring; **M** the Python loop and noise model on blocks measured at that
corner (ring extracted). What misses or is not built stands in `signoff/pending` and in the last
section.

## Block diagram
```
 REF_IN ─▶ refbuf ─▶ pfd ─UP/DN─▶ cp ─────────▶ VCTRL ─┬─▶ ringbias (V→I) ─▶ ring: 3 starved stages ─┬─▶ div2 ─▶ outbuf ─▶ CLKOUT
                 │    ▲          ▲ IPUMP               │                    + 4-bit MIM bank        │
                 │    │        icorr ◀── VCTRL, PUMP   lf: R + C1 ∥ C2, C1_ISO, VC_SET              │
                 │    └── DIV ◀── ctr (M, S) ◀── presc45 (4/5) ◀───────────────────────────────────┘
                 └──▶ lockwin ◀── UP, DN ─▶ PHERR
 bias: beta multiplier ─▶ 10 µA to cp, icorr, ringbias, lockwin
 pll_ctrl (logic): seq · bandsearch · lockdet · pumpsel · regs ─▶ BAND N PUMP VCO_EN CP_EN DIV_RSTN VC_SET C1_ISO
```

## Pins
The analog IP (`ip/pll.sp`) and the control logic (`rtl/pll_ctrl.sv`) sit side by side; the
logic's analog-facing pins wire straight to the IP's.

| pin | block | type | direction | voltage | load or drive | function |
|---|---|---|---|---|---|---|
| VDD, VSS | IP | supply | — | 1.71–1.89 V | 5.3 mA at tt (9.49 mW) | analog supply and ground |
| REF_IN | IP | digital | in | 0 / VDD | refbuf's input gate; benches drive it from 50 Ω, 200 ps edges | 50 MHz reference |
| CLKOUT | IP | digital | out | 0 / VDD | 100 fF | f_VCO / 2, 50% duty |
| DIV | IP | digital | out | 0 / VDD | the logic's `div` | divider output, f_REF in lock (up to about 137 MHz during a search) |
| PHERR | IP | digital | out | 0 / VDD | the logic's `pherr` | high when the PFD's pulse exceeded the window (about 0.6–0.9 ns) in the last REF cycle; asynchronous |
| BAND3..0, N4..0, PUMP1..0 | IP | digital | in | 0 / VDD | gates | band code (0 fastest), modulus N = 4·N[4:2] + N[1:0], pump code |
| VCO_EN, CP_EN, DIV_RSTN, VC_SET, C1_ISO | IP | digital | in | 0 / VDD | gates | ring enable, pump enable, divider and PFD reset (low resets), VCTRL held at mid-window, integrating capacitor isolated |
| ref_clk | logic | clock | in | sky130hd levels | one clock tree | the same 50 MHz reference: the logic's REF domain |
| rst_n | logic | digital | in | | synchronised inside | reset, low active |
| standby | logic | digital | in | | synchronised inside | high puts the PLL into standby |
| wr_en, addr[1:0], wdata[7:0], rdata[7:0] | logic | digital | in / out | | REF domain | register bus (below) |
| band, n, pump, vco_en, cp_en, div_rstn, vc_set, c1_iso | logic | digital | out | | to the IP's pins | the logic's controls |

## Registers
You write N and the logic searches the band and relocks; any other value is refused and sets the
error bit. Writes count from the third REF edge after `rst_n` rises.

| addr | name | bits | access | reset |
|---|---|---|---|---|
| 0 | N | [4:0] modulus, 16..24 | read, write | 20 |
| 1 | OVERRIDE | [4] enable, [3:0] band code (skips the search; the code is counted once at VC_SET for the pump code, about 80 REF cycles) | read, write | 0 |
| 2 | STATUS | [7:4] band, [3] standby, [2] N refused, [1] search failed, [0] locked | read | 0 |
| 3 | STATE | [5:4] pump code, [3:0] sequencer state | read | 0x10 |

## Conditions
| | |
|---|---|
| supply | 1.8 V ± 5%, one supply for the analog IP |
| temperature | −40 to 125 °C |
| corners signed off | tt (tt, 1.80 V, 27 °C); slow (ss, 1.71 V, 125 °C, R and C high); fast (ff, 1.89 V, −40 °C, R and C low); crossings (ss and ff at the other temperature and supply, sf, fs) run outside CI (`make corners`) |
| reference | 50 MHz from a 50 Ω source with 200 ps edges (as every bench drives it) |
| load | CLKOUT into 100 fF |
| logic | sky130hd, timed at the library's ss 100 °C 1.60 V and ff −40 °C 1.95 V with a 5% derate |

## Operating modes
| mode | what happens | time |
|---|---|---|
| cold start | bias settle (160 REF cycles), band search with VCTRL held at VC_SET (counts of 16, 32 and 32 REF cycles, then 64 for bit 0 and the two bracketing codes, the slower kept only when nearer by more than one count), pump code set from the kept band's count, loop closed, lock flag after 32 cycles with PHERR low | 8.26–10.88 µs to 100 ps (M, N = 16, 20, 24, all corners) |
| run | lock watched on PHERR through two flops; lost after 4 cycles with PHERR high, a count outside 64 ± 1 or not done within 96 cycles, or 16 cycles without DIV; a full search follows | — |
| N change | every accepted N starts a full search, lock cleared until it ends | about 5.6 µs of search (278–283 REF cycles), then lock |
| standby | `standby` high: ring stages, the ring's fixed share and the pump off (the pump's VDUM buffer at a twelfth), C1 isolated, divider and PFD in reset, band, pump code and N held; the bias and the ring's Vgs/R loop stay on and hold its filtered gates | 0.158 mA at tt (E) |
| wake | `standby` low: the ring on at once (within 0.13% of its frequency 20 ns after wake at tt), C1 reconnected and the pump on after 8 REF cycles, divider and PFD released together on REF's falling edge; the first DIV edge comes about 8 (N = 16) to 11 (N = 20, 24) VCO cycles later | relock to 100 ps in 1.002 µs on transistors at tt (E, logic acting) and at most 1.06 µs in the model over N and corners, after a short standby (Characteristics) |

## Characteristics
Minimum and maximum over the three sign-off corners, typical at tt, from the CI sign-off run of
commit 88504f8 (`bash .ci/run` on a clean clone; `doc/runs.md`) unless the row names another run.

| parameter | condition | min | typ | max | limit | kind, bench |
|---|---|---|---|---|---|---|
| CLKOUT range, lowest / highest | band 15 at 0.5 V / band 0 at 1.3 V | 187.1 / 662.4 MHz (slow) | 238.5 / 866.5 | 296.6 / 1127 (fast) | ≤ 400 / ≥ 600 | E, vco |
| band overlap, least adjacent pair | share of the band step | 77.1% (slow) | 187.2 | 337.3 | ≥ 25% | E, vco |
| lock: REF–DIV peak to peak | last 20 cycles after a 1 ns step, N = 20 | 0.27 ps (fast) | 2.12 | 5.08 (slow) | ≤ 20 ps | F, loop |
| lock: output frequency error | same | 0.0001% | 0.0006 | 0.0014 | ±0.1% | F, loop |
| loop bandwidth | both ends of every band, Kvco at the ends the ring's measured local slope | 1.42 MHz (slow) | 1.60–2.65 | 2.95 (slow) | 1.3–3.0 MHz | M, model |
| phase margin | same | 55.0° (slow) | 58.1–63.4 | 65.3 | ≥ 50° | M, model |
| loop bandwidth, lockable ends | both ends of each band's part that N = 16..24 locks, the pump code the logic sets there (band override) | 1.79 MHz (slow) | 1.92–2.55 | 2.67 (slow) | 1.3–3.0 MHz (project row) | M, model |
| phase margin, lockable ends | same | 57.2° (slow) | 58.7–62.2 | 63.8 | ≥ 50° (project row) | M, model |
| loop bandwidth / margin at ss 1.71 V −40 °C | both ends of every band | 1.47 MHz | — | 2.49 | 1.3–3.0 MHz, ≥ 50° (project rows): 58.5° | M, model |
| loop bandwidth / margin at ff 1.89 V 125 °C | both ends of every band | 1.19 MHz | — | 3.47 | 1.3–3.0 MHz, ≥ 50° (project rows): **not met**, 14 of 32 outside; margin 52.7° | M, model |
| integrated jitter | 10 kHz–25 MHz, N = 16, 20, 24, slow | 4.86 ps | — | 5.45 | ≤ 12 ps (stretch 9) | M, model |
| relock after 100 µs of standby | N = 16, 20, 24, the first DIV edge within one VCO period of the count measured at each N; the standby's leakage into C1 and VCTRL taken at the lock voltage, the ring's wake kick measured after 0.2 µs of standby; VCTRL's kick at entry and its drift while isolated left out | 0.72 µs (fast) | 0.76–0.96 | 1.06 (slow, N = 20) | ≤ 2 µs | M, model |
| relock after standby, on transistors | N = 20, the logic acting, tt; four REF cycles of standby, the rest of 100 µs applied as leakage charge at the lock voltage, without VCTRL's drift while isolated | — | 1.002 µs | 1.402 (slow, `make wake`, 3035fd2's circuits) | ≤ 2 µs (project row) | E, wake |
| cold lock | from reset through the band search | 8.26 µs (fast) | 9.64–10.40 | 10.88 (slow) | stretch ≤ 15 µs | M, model |
| static phase error | 0.5..1.3 V, 10 mismatch samples, the corner's pump code | −106.5 ps (slow) | −80.0…+32.9 | +65.2 (slow) | ±150 ps | S, pump |
| reference spur | 0.5, 0.9, 1.3 V | −87.1 dBc (fast, 0.5 V) | −81.0…−60.6 | −58.3 (fast, 1.3 V) | ≤ −35 dBc | E, spur |
| CLKOUT duty | 600 / 500 / 400 MHz, 10 samples | 49.78% | 49.78–50.40 | 50.95 (slow) | 48–52% | S, outbuf |
| prescaler headroom | over the ring's top | 121.9% (fast) | 140.8 | 153.6 | ≥ 10% | E, presc |
| supply drift at fixed code | supply ±5%, band 7, 0.9 V | 1.92% (tt) | 1.92 | 4.85 (slow) | ≤ 6% (project row) | E, vco |
| power | whole analog IP, locked | 7.83 mW (slow) | 9.49 | 12.86 (fast) | ≤ 14 mW at tt | E, loop |
| standby current | whole IP, standby pins | — | 0.158 mA | 0.172 (fast, design run before the fixed share's rebalance and the lock window's larger units) | ≤ 0.2 mA at tt (project row) | E, standby |
| lock window threshold | DIV leading and lagging, 50 MHz REF | 626 ps (slow) | 717–733 | 733 (tt) | 700 ± 15% (project row: 0 wrong PHERR); σ 23.5–29.2 ps under mismatch (`make lockwin-mc`) | S, lockwin |
| divider first-edge spread | six release phases | 0.83 | 0.83 | 0.83 VCO periods | ≤ 1 (project row) | E, divstart |
| logic: setup / hold slack | slow and fast Liberty, 5% derate | 2.346 / 0.184 ns | — | 5.547 / 0.396 | ≥ 0 | flow |
| logic: route / antenna violations | routed sky130hd | — | 0 / 0 | — | 0 | flow |

The 3-sigma rows of duty (600, 500, 400 MHz) and static phase error (0.5, 0.9, 1.3 V) are met at
every corner in the same run (worst 51.29% at 600 MHz; −124.4 ps at 0.5 V).

## Ring supply (vref, ringreg)
The reference and regulator that will feed the ring from VRING are built and judged on their own
bench (`benches/ringreg.sp`), with the drawn ring as their load (at its DC balance point for the
operating points, .ac and .noise: least load band 15 at 0.5 V, largest band 0 at 1.3 V); the ring
itself still runs from VDD in the top (see Not met or not built). Figures are schematic, from the
ringreg bench's design runs on commit 9803352's circuits (`signoff sim signoff/pll.toml ringreg`,
`doc/runs.md`).

| parameter | condition | tt | slow | fast | limit | kind |
|---|---|---|---|---|---|---|
| VRING | standby, least, largest load, running mean after wake | 1.497–1.499 V | 1.495–1.497 | 1.488–1.490 | 1.45–1.55 V (project row) | S |
| rejection VRING/VDD at 1 MHz | least and largest load | −42.3 dB worst | −40.4 | −43.4 | ≤ −36 dB (project row) | S |
| rejection at 2 / 3 / 5 / 10 / 30 MHz | worst load | −37.6 / −35.6 / −33.6 / −32.7 / −32.9 dB | −36.0 / −34.3 / −32.8 / −31.5 / −31.9 | −38.4 / −35.8 / −33.5 / −32.6 / −33.1 | targets −43 / −40 / −37 / −30 / −18 dB: not met at 2, 3, 5 MHz | S |
| loop phase margin | standby, least, largest load | 51.3–56.4° | 49.4–54.4 | 48.8–57.6 | ≥ 45° (project row) | S |
| noise at VRING | largest over 0.1–25 MHz | 9.85 nV/√Hz | 11.12 | 8.61 | ≤ 12 (project row) | S |
| quiescent current, standby | reference and regulator, no load | 30.5 µA | 33.6 | 28.7 | ≤ 40 µA (project row) | S |
| added current running | reference and regulator | 304 µA | 298 | 318 | — | S |
| line regulation | VDD 1.71–1.89 V | 0.12% | 0.19 | 0.10 | ≤ 0.3% (target) | S |
| VRING over −40..125 °C | fixed process | 3.9 mV | 3.8 | 3.4 | ≤ 15 mV (target) | S |
| dropout | 7 mA load | 78 mV | 111 | 87 | ≤ 150 mV at 1.71 V (target) | S |
| droop and recovery at wake | zero to full load | 50 mV, 92 ns | 51, 83 | 47, 77 | — | S |
| VRING's lowest point at wake | zero to full load (band 0, 1.3 V) | — | 1.444 V, 17 ns after VCO_EN rises (CI run of 2af89a1) | — | the window's 1.45 V is held by the level, not by this dip | S |
| power-up settling, VREF / VRING | supply ramp | 169 / 468 µs | 185 / 560 | 150 / 355 | — | S |

At the crossings (outside CI), VRING read 1.487–1.501 V and the phase margin at least 47.2°; the
standby current reached about 43 µA at ff 1.89 V 125 °C and 45 µA at fs 1.89 V 125 °C, the noise
12.5 nV/√Hz at ss 1.89 V 125 °C, and at fs 1.89 V 125 °C the line regulation 0.38% and the dropout
at 7 mA 391 mV. The output impedance peaks at 5.6–8 MHz at the least load (the target is no peak
under 10 MHz).

## Area
| part | area | how |
|---|---|---|
| ring core (stages, bank, switches, holds, buffer) | 77.9 × 71.6 µm = 5,577 µm² | drawn (`layout/ring.tcl`), DRC and LVS clean |
| control logic | 135 × 135 µm die = 18,225 µm², 1331 cells (13,065 µm² of cells) | routed by the flow |
| loop filter capacitors | about 11,930 µm² of MIM | from the capacitance, not drawn |
| ring supply: ringreg's output capacitor; its divider bypass over it | 1 nF of MOS capacitance, about 0.13 mm² of gate; 150 pF of MIM (83 plates of 30 × 30 µm) | from the devices, not drawn |
| the other analog blocks | not drawn | — |

## Plots
| plot | what | script | run |
|---|---|---|---|
| `doc/plots/tuning.png` | the ring's 16 bands over VCTRL at each corner | `benches/plot_tuning.py` | the model bench's staircase, CI run of fecf60a, E |
| `doc/plots/correction.png` | Icp·Kvco/f with a constant current and with the corrector, tt, band 7 | `benches/plot_correction.py` | the pump bench's first mismatch sample and the vco bench, CI run of fecf60a, E (drawn ring) |
| `doc/plots/lock_tt.png` | the whole transistor loop's lock from a 1 ns step beside the model | `benches/plot_lock.py` | `signoff sim … loop_whole --corner tt` (`make loop-whole`'s run), circuits of 3266588, E |
| `doc/plots/phase_noise_slow.png` | phase noise by source at slow, N = 20 | `benches/plot_noise.py` | the model bench of the CI run of fecf60a, M (5.25 ps, code 2, 0.740 V) |
| `doc/plots/wake_tt.png` | standby and wake on transistors with the logic acting | `benches/plot_wake.py` | `make wake`, 3035fd2's circuits, tt, E |
| `doc/plots/ring_layout.png` | the ring core's layout | `layout/plot_ring.py` | `make layout` |
| `doc/plots/logic_layout.png` | the routed logic | `flow/plot_logic.py` | `make flow-plot`, 88504f8 |

## Integration notes
- Supplies: one 1.8 V ± 5% supply for the analog IP; it draws 9.49 mW at tt while locked. The
  logic runs on the standard-cell supply.
- Reference: drive REF_IN from a 50 Ω source with edges of about 200 ps, and clock the logic's
  `ref_clk` from the same reference.
- Load: CLKOUT drives the fabric's 100 fF; DIV and PHERR go to the logic only.
- Start-up: hold `rst_n` low until the supply is up. The logic waits 3.2 µs for the bias and
  the loop reaches 100 ps 8.3–10.9 µs after reset (model; the lock flag follows 32 REF cycles of PHERR low).
- What the logic needs from your chip: the 50 MHz reference on `ref_clk`, a reset, the register
  bus in the REF domain (inputs 6 ns after REF, outputs read 6 ns before the next edge, as the
  flow's SDC budgets them), and nothing on the DIV domain: DIV is its own clock (up to about
  137 MHz during a search, timed at 7 ns).
- Jitter is an estimate from device noise and simulated sensitivities (ngspice has no periodic
  noise analysis): treat it as a design figure.

## Not met or not built
The first four stand in `signoff/pending` with their figures; the fifth is a limit of the benches;
the rest is work beyond the specification that is not finished:
- at ff, 1.89 V, 125 °C the loop's bandwidth at both ends of every band reads 1.19–3.47 MHz, 14 of
  32 outside 1.3–3.0 MHz (the fixed share's loop is off there; its margin holds, 52.7°); three
  attempts on the fixed share each broke the supply drift at slow (`doc/failures.md`);
- at the crossings (outside the sign-off corners) the supply drift at fixed code: 13.9% at ss,
  1.71 V, −40 °C, 18.4% at sf and 10.7% at fs against the project's 6% (`make corners`); the fixed
  share's supply compensation holds at the sign-off corners only;
- at ss, 1.89 V, 125 °C (inside the ranges, not a sign-off corner) the fixed share starves and the
  model's phase margin falls to 19.4° with a bandwidth up to 7.5 MHz: do not rely on the loop's
  dynamics there (three design attempts on the fixed share did not hold it; a regulated ring
  supply is the remaining step);
- under the kit's mismatch the lock window's threshold spreads with σ 23.5–29.2 ps (`make
  lockwin-mc`, 10 samples a corner, schematic) about corner means of 656 / 710 / 771 ps (slow /
  tt / fast), so at slow and fast PHERR may read wrong for phase errors within about 50 ps of
  the ±15% band around 700 ps (one of 30 samples did, at −810 ps); the lock detector only needs
  it far above the locked loop's ±150 ps;
- the wake on transistors is run through the band override (N = 20 at every corner, N = 16 at
  slow); a real search to lock is not simulated on transistors;
- the ring on its regulated supply: vref and ringreg are built (above), but the ring still runs
  from VDD. Four cuts of the drawn ring for VRING were tried and none kept: the first held the
  range but its frequency at fixed current moved +82% over temperature; the next ones hold
  temperature within about ±5% at fixed current but top out at 1088–1091 MHz at slow from 1.45 V
  against the 1260 MHz the range needs (`doc/failures.md`). Until it lands, the supply-ripple row,
  the regulator's share of the jitter, the level restorer and the rows re-run on VRING are not
  built, and the supply-noise figures of the design review (R35, R36) hold for the ring on VDD;
- the regulator misses some of its targets (not rows): rejection at 2, 3 and 5 MHz by 3–6 dB,
  the output impedance's peak under 10 MHz, and at hot, high-supply crossings the standby current
  (43–45 µA against 40), the line regulation and the dropout (above).
The ring's N3 is not held in standby; where the ring stops with N3 near mid-rail the whole IP
would draw about 0.183 mA at tt (still under 0.2).
