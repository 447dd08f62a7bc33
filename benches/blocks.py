"""Block measurements for the loop model."""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

F_REF = 50e6
RING_V = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
CODES = list(range(16))
PUMP_V = RING_V
RING_SETTLE = 6e-9          # after each VCTRL or band step (the V->I settles with 1-1.5 ns)
# At 0.5 V the V->I is nearly off and settles with about 3.5 ns at ss -40 C (the steps down to
# 0.5 V moved 0.22% within the step there against RING_STEADY, the Kvco steps at 0.51 V 0.029%
# against KVCO_STEADY): the staircases' bottom steps wait longer.
LOW_HOLD = 6e-9
WAKE_OFF = 0.15e-6          # the wake kick's run: VCO_EN falls here (the ring runs from its op)
WAKE_ON = 0.35e-6           # and rises here
# The kick decays with 0.37-0.41 us: 1.3 us holds three time constants and ends before ringbias
# closes its filters (2.16-2.33 us after VCO_EN rises), which the model's relock does not take.
WAKE_AFTER = 1.3e-6
RING_CYCLES = 9             # cycles a step at its floor frequency (nine edges counted)
RING_STEADY = 0.002         # last four periods against the four before them
START_HOLD = 250e-9         # first step, from VCO_EN's release: the ring's start-up
LOOP_TMAX = 20e-12          # the loop deck's largest time step
# Kvco at the window's ends: the ring's f at each end -+ KVCO_DV, in its staircase, the end's f
# their geometric mean; 20 mV moves f by 0.2-1.4%. Each side is read over 16 periods and 16 ns at
# least, in whole blocks of eight periods (the fastest bands' 8 ns read 0.010-0.014% apart between
# halves of a settled step). The first side a code reaches follows a 90 mV step or a band change
# and settles 20 ns, the second 16 ns: at 10 ns the period still moved 0.024-0.034% (ff 125 C and
# fast, codes 0 and 3 at 1.29-1.31 V). A side may move by a tenth of the two sides' own frequency
# difference (about 5% of error in Kvco), and need not hold better than 0.02%: at the top of the
# fastest band at ff 125 C a tail still moved 0.020-0.031% after 16 ns, where 20 mV moves f 0.4%.
KVCO_DV = 0.01
KVCO_CYCLES = 17
KVCO_SPAN = 16e-9
KVCO_ENTRY = 20e-9
KVCO_SETTLE = 16e-9
KVCO_STEADY = 2e-4
KVCO_SHARE = 0.1
F_LOAD = 1e6                # the V->I's gate read where its real part is negligible
# The lock window's threshold by ratio timing reads 609-777 ps at the corners and crossings (lockwin
# bench): 50 ps steps from 400 to 1000 ps, and two beyond, bracket it with room on both sides.
LOCKWIN_OFFSETS = [400e-12 + 50e-12 * k for k in range(13)] + [1.1e-9, 1.3e-9]
DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"


class BlockError(Exception):
    """A block measurement that failed or can't be read."""


def log(msg):
    print(f"blocks: {msg}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def f_floor(code, v, f_low, f_high):
    """A frequency below band code's at v, from the probe's codes 15 and 0 at 0.5 V.

    A band's period grows nearly linearly with its code (the bank's capacitance), and every
    band runs at least 12% faster at 1.3 V than at 0.5 V. 15% is kept in hand: the probe reads
    the ring just after its start, up to 7% fast at the fast corner.
    """
    period = 1 / f_high + code * (1 / f_low - 1 / f_high) / 15
    return 0.85 / period * (1 + 0.12 * (v - 0.5) / 0.8)


class Bench:
    """Decks of one corner: the corner's header and cells, a run folder, the supply."""

    def __init__(self, workdir, header, netlist, vdd):
        self.workdir, self.header, self.netlist, self.vdd = workdir, header, netlist, vdd
        self.minutes = {}

    def deck(self, name, title, body, control):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += body
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += control + [".endc", ".end"]
        path = os.path.join(self.workdir, f"{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        return path

    def run(self, name, title, body, control, benign=None):
        """Run a deck; benign, a pattern of whole log lines that are not errors of the run."""
        path = self.deck(name, title, body, control)
        log_path = os.path.join(self.workdir, f"{name}.log")
        start = time.time()
        with open(log_path, "w") as out:
            rc = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                cwd=self.workdir).returncode
        wall = time.time() - start
        self.minutes[name] = self.minutes.get(name, 0.0) + wall / 60
        text = open(log_path, errors="replace").read()
        if benign:
            text = "\n".join(l for l in text.splitlines() if not re.fullmatch(benign, l.strip()))
        if (rc != 0 or re.search(r"^\s*(Error|error)\b", text, re.M)
                or "simulation(s) aborted" in text or "Timestep too small" in text):
            tail = "\n".join(text.splitlines()[-12:])
            raise BlockError(f"ngspice failed on {name}.sp (see {log_path}):\n{tail}")
        log(f"{name}: {wall:.0f} s")
        return text

    def wave(self, name):
        w = {k.lower(): v for k, v in m.read_wrdata(os.path.join(self.workdir, name)).items()}
        keep = np.append(w["time"][1:] != w["time"][:-1], True) if "time" in w else None
        return {k: v[keep] for k, v in w.items()} if keep is not None else w

    def bias_lines(self, keep):
        """The bias block; each branch not in keep feeds a diode like its consumer's input."""
        lines = ["Vpd pd 0 0", "xbias VDD 0 pd ib_cp ib_corr ib_ring ib_lw bias"]
        for b in ("ib_cp", "ib_corr", "ib_ring", "ib_lw"):
            if b not in keep:
                lines.append(f"XD{b} {b} {b} 0 0 {DIODE}")
        return lines


def pwl(points):
    # full precision: corners rounded to 1 ps stalled the time step on a staircase at slow
    return "PWL(" + " ".join(f"{t:.10g} {v:.6g}" for t, v in points) + ")"


def ring_schedule(points, floor, start_hold=0.0, cycles=RING_CYCLES, settle=RING_SETTLE, low_hold=0.0):
    """Steps (code, VCTRL, start, end) for (code, VCTRL) points, each long enough to count;
    low_hold more at the window's bottom. A point (code, VCTRL, cycles, settle) sets its own."""
    steps, t = [], 0.0
    for pt in points:
        code, v = pt[:2]
        n, st = pt[2:4] if len(pt) > 2 else (cycles, settle)
        hold = st + n / floor(code, v) + (low_hold if v < RING_V[0] + 0.05 else 0.0)
        if not steps:
            hold += start_hold
        steps.append((code, v, t, t + hold))
        t += hold
    return steps


def snake(codes, volts):
    """Each code's VCTRL staircase, rising and falling in turn, so VCTRL moves one point a step."""
    out = []
    for i, code in enumerate(codes):
        out += [(code, v) for v in (volts if i % 2 == 0 else reversed(volts))]
    return out


def staircase(steps, value, vdd, edge=20e-12, skew=0.0):
    """PWL points holding value(step) over each step, with short edges between steps.

    Sources that switch together are skewed a few ps apart, so no two share a breakpoint.
    """
    pts = [(0.0, value(steps[0]))]
    for prev, cur in zip(steps, steps[1:]):
        if value(cur) != value(prev):
            pts += [(cur[2] + skew, value(prev)), (cur[2] + skew + edge, value(cur))]
    # end past the run: a source breakpoint on the last time point stalls the time step
    pts.append((steps[-1][3] + 1e-9, value(steps[-1])))
    return pwl(pts)


def step_frequency(t, x, level, start, end, cycles=RING_CYCLES, settle=RING_SETTLE):
    """Frequency over the last cycles - 1 periods of one step, and how far its period moved.

    The prescaler and the divide-by-2 load the ring differently from cycle to cycle (periods
    alternate by about 1%), so the two halves compared are whole blocks of four cycles.
    """
    e = m.crossings(t, x, level, "rise")
    e = e[(e > start + settle) & (e < end)]
    if len(e) < cycles:
        raise m.MeasureError(f"{len(e)} rising edges in the step from {start * 1e9:.1f} ns, "
                             f"{cycles} needed: the ring did not run or the step is short")
    e, n = e[-cycles:], cycles - 1
    drift = abs((e[n] - e[n // 2]) / (e[n // 2] - e[0]) - 1.0)
    return n / (e[n] - e[0]), drift


def start_time(t, x, level, t_enable, t_end, f_final):
    """From VCO_EN's release to the first edge from which every four cycles are within 1% of
    the final period (four, for the loads' cycle-to-cycle pattern)."""
    e = m.crossings(t, x, level, "rise")
    e = e[(e > t_enable) & (e < t_end)]
    if len(e) < 12:
        raise m.MeasureError("the ring did not start after VCO_EN rose")
    p4 = (e[4:] - e[:-4]) / 4
    bad = np.nonzero(np.abs(p4 * f_final - 1.0) > 0.01)[0]
    if len(bad) and bad[-1] >= len(p4) - 4:
        raise m.MeasureError("the ring was not running at frequency by the end of its start step")
    first = int(bad[-1]) + 1 if len(bad) else 0
    return e[first] - t_enable


def ring(bench, volts=RING_V):
    """f(code, VCTRL) for every code, Kvco at the window's ends, and the start-up time, on
    staircase transients.

    A probe (codes 15 and 0 at 0.5 V, from VCO_EN's release) gives the start-up time and the
    frequencies that size each step; the fast codes and the slow ones then run as two
    staircases. Each window end is read as two points KVCO_DV either side of it, over more
    periods: their difference is the local slope there, their geometric mean the end's f. All run
    at the loop deck's largest step and with its loads, since a frequency read from a transient
    depends on the step (30 steps a cycle read 0.24% slow against 50).
    Returns f_hz (code, VCTRL), kvco (code, end) -> (Kvco, f below, f above), start_s and the
    largest drift within an end's step.
    """
    probe = ring_staircase(bench, "ring_start", [(15, 0.5), (0, 0.5)],
                           lambda c, v: f_floor(c, v, 3.0e8, 9.0e8), START_HOLD, LOOP_TMAX)
    f_low, f_high = probe["f"][(15, 0.5)], probe["f"][(0, 0.5)]
    floor = lambda c, v: f_floor(c, v, f_low, f_high)  # noqa: E731
    ends = (volts[0], volts[-1])
    sides = {v: (round(v - KVCO_DV, 6), round(v + KVCO_DV, 6)) for v in ends}
    order = []
    for v in volts:
        order += [(x, True) for x in sides[v]] if v in ends else [(v, False)]
    f, drifts, drift = {}, {}, 0.0
    for codes in (CODES[:6], CODES[6:]):
        steps = []
        for i, code in enumerate(codes):
            seq = order if i % 2 == 0 else order[::-1]
            for k, (v, end) in enumerate(seq):
                first = end and not (k > 0 and seq[k - 1][1])
                n = max(KVCO_CYCLES, 1 + 8 * math.ceil(KVCO_SPAN * floor(code, v) / 8))
                steps.append((code, v, n, KVCO_ENTRY if first else KVCO_SETTLE, None)
                             if end else (code, v, RING_CYCLES, RING_SETTLE, RING_STEADY))
        run = ring_staircase(bench, f"ring_{codes[0]}", steps, floor, 0.0, LOOP_TMAX,
                             low_hold=LOW_HOLD)
        f.update(run["f"])
        drifts.update(run["drifts"])
        drift = max(drift, run["end_drift"])
    kvco, table = {}, []
    for c in CODES:
        row = []
        for v in volts:
            if v in ends:
                lo, hi = f[(c, sides[v][0])], f[(c, sides[v][1])]
                limit = max(KVCO_STEADY, KVCO_SHARE * abs(hi - lo) / math.sqrt(lo * hi))
                for x in sides[v]:
                    if drifts[(c, x)] > limit:
                        raise BlockError(f"ring: code {c} at {x} V: the period moved "
                                         f"{drifts[(c, x)] * 100:.4f}% within the step, over "
                                         f"{limit * 100:.4f}%: not settled for its Kvco")
                kvco[(c, v)] = ((hi - lo) / (2 * KVCO_DV), lo, hi)
                row.append(math.sqrt(lo * hi))
            else:
                row.append(f[(c, v)])
        table.append(row)
    return {"f_hz": table, "start_s": probe["start_s"], "kvco": kvco, "end_drift": drift}


def ring_staircase(bench, name, points, floor, start_hold, tmax, cycles=RING_CYCLES,
                   settle=RING_SETTLE, steady=RING_STEADY, low_hold=0.0):
    """One staircase transient; a step that starts the ring is not held to its steadiness: the
    ring's bias still drifts by up to 1% for hundreds of ns after VCO_EN rises (slow, fast).
    The ring drives the loop deck's loads: the prescaler at /4 into the counter's clock input
    (DIV_RSTN released through 1 kOhm as at the pin), the divide-by-2 into the output buffer and 100 fF.
    A point (code, VCTRL, cycles, settle, steadiness) sets its own; steadiness None leaves the step
    to its caller, whose drift it reports in drifts and end_drift.
    """
    vdd = bench.vdd
    steps = ring_schedule(points, floor, start_hold, cycles, settle, low_hold)
    # each step's cycles, settle and steadiness: its own where the point gives them
    own = [pt[2:5] if len(pt) > 2 else (cycles, settle, steady) for pt in points]
    t_en = 2e-9
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_ring",))
    # 500 Ohm: the V->I's gate (about 2 pF) settles in about 1 ns of each step
    body += [f"Vvc vcs 0 {staircase(steps, lambda s: s[1], vdd)}", "Rvc vcs VCTRL 500"]
    for k, bit in enumerate(("b3", "b2", "b1", "b0")):
        body.append(f"V{bit} {bit} 0 "
                    f"{staircase(steps, lambda s, k=k: bits(s[0], 4)[k] * vdd, vdd, skew=(k + 1) * 5e-12)}")
    body += [
        (f"Ven VCO_EN 0 PWL(0 0 {t_en - 50e-12:.4g} 0 {t_en + 50e-12:.4g} {vdd})" if start_hold
         else f"Ven VCO_EN 0 {vdd}"),
        "xringbias VDD 0 VCTRL ib_ring VCO_EN sum ringbias",
        "xring VDD 0 sum b3 b2 b1 b0 VCO_EN vco ring",
        "* next stages as in the loop deck: the prescaler into the counter, the output buffer into 100 fF",
        f"Vrn srn 0 PWL(0 0 {0.95e-9:.4g} 0 {1.05e-9:.4g} {vdd})", "Rrn srn rn 1k",
        "* the counter's clock inverters stand in for the counter: at N = 20 (S = 0) it holds MC",
        "* at /4, and the whole counter read 0.00004% apart at five times the run time (slow, code 0)",
        "xpre VDD 0 vco 0 rn pre presc45",
        "xck VDD 0 pre ckb ctr_inv2", "xcki VDD 0 ckb cki ctr_inv2", "Cwck pre 0 0.5f",
        "xdiv2 VDD 0 vco VCO_EN d2 d2b div2",
        "xobuf VDD 0 d2 clkout outbuf",
        "Cwvco vco 0 5f", "Cwo2 d2 0 3f", "Cclk clkout 0 100f",
        ".options method=trap klu",
    ]
    if not start_hold:
        body.append(".ic v(xring.n1)=0")
    tstop = steps[-1][3]
    control = ["save v(vco)", f"tran {tmax / 4:.3g} {tstop:.6g} 0 {tmax:.3g}",
               f"wrdata {name}.txt v(vco)"]
    log(f"ring: {len(points)} points, {tstop * 1e9:.0f} ns, step {tmax * 1e12:.0f} ps")
    bench.run(name, "ring tuning staircase", body, control)
    w = bench.wave(f"{name}.txt")
    f, drifts, worst, worst_own = {}, {}, 0.0, 0.0
    for (code, v, a, b), (n, st, ok) in zip(steps, own):
        fr, drift = step_frequency(w["time"], w["v(vco)"], vdd / 2, a + (start_hold if a == 0 else 0), b,
                                   n, st)
        drifts[(code, v)] = drift
        if ok is not None and drift > ok and not start_hold:
            raise BlockError(f"ring: code {code} at {v} V: the period moved {drift * 100:.3f}% "
                             "within the step: not settled")
        worst = max(worst, drift)
        if ok is None:
            worst_own = max(worst_own, drift)
        f[(code, v)] = fr
    out = {"f": f, "drift": worst, "end_drift": worst_own, "drifts": drifts}
    if start_hold:
        code0, v0 = points[0]
        out["start_s"] = start_time(w["time"], w["v(vco)"], vdd / 2, t_en, steps[0][3],
                                    f[(code0, v0)])
        log(f"ring: start-up {out['start_s'] * 1e9:.1f} ns at code {code0}, {v0} V")
    log(f"ring: largest period change within a step {worst * 100:.3f}%")
    return out


def wake_kick(bench, code, v, t_off=WAKE_OFF, t_on=WAKE_ON, t_after=WAKE_AFTER):
    """The ring's frequency after VCO_EN rises against before standby, at (code, VCTRL), with
    the loads of the ring's table: (first group's error, fitted amplitude, time constant, floor)
    as fractions and seconds, counted from VCO_EN's rise."""
    import kick as sp
    vdd = bench.vdd
    tstop = t_on + t_after
    b = bits(code, 4)
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_ring",))
    body += [f"Vvc vcs 0 {v}", "Rvc vcs VCTRL 500"]
    body += [f"V{n} {n} 0 {x * vdd}" for n, x in zip(("b3", "b2", "b1", "b0"), b)]
    body += [
        f"Ven VCO_EN 0 PWL(0 {vdd} {t_off:.6g} {vdd} {t_off + 100e-12:.6g} 0 {t_on:.6g} 0 "
        f"{t_on + 100e-12:.6g} {vdd})",
        "xringbias VDD 0 VCTRL ib_ring VCO_EN sum ringbias",
        "xring VDD 0 sum b3 b2 b1 b0 VCO_EN vco ring",
        f"Vrn srn 0 {vdd}", "Rrn srn rn 1k",
        "xpre VDD 0 vco 0 rn pre presc45",
        "xck VDD 0 pre ckb ctr_inv2", "xcki VDD 0 ckb cki ctr_inv2", "Cwck pre 0 0.5f",
        "xdiv2 VDD 0 vco VCO_EN d2 d2b div2",
        "xobuf VDD 0 d2 clkout outbuf",
        "Cwvco vco 0 5f", "Cwo2 d2 0 3f", "Cclk clkout 0 100f",
        ".options method=trap klu", ".ic v(xring.n1)=0",
    ]
    control = ["save v(vco)", f"tran {LOOP_TMAX / 4:.3g} {tstop:.6g} 0 {LOOP_TMAX:.3g}",
               "wrdata wake.txt v(vco)"]
    log(f"wake kick: code {code} at {v:.3f} V, standby {t_off * 1e6:.2f}..{t_on * 1e6:.2f} us, "
        f"{t_after * 1e6:.1f} us after wake")
    bench.run("wake", "ring's wake kick", body, control)
    w = bench.wave("wake.txt")
    try:
        f0, tw, err, ripple = sp.wake_figures(w["time"], w["v(vco)"], vdd, t_off, t_on)
        keep = tw >= sp.KICK_FROM
        tw, err = tw[keep], err[keep]
        fit = tw <= sp.FIT_TO
        a, tau, c = sp.kick_fit(tw[fit], err[fit])
    except m.MeasureError as e:
        raise BlockError(f"wake kick: {e}")
    end = float(np.mean(err[tw > tw[-1] - 0.2e-6]))
    log(f"wake kick: before standby {f0 / 1e6:.2f} MHz; first group {tw[0] * 1e9:.0f} ns after "
        f"wake {err[0] * 100:+.4f}%, fit {a * 100:+.4f}% x exp(-t / {tau * 1e6:.3f} us) "
        f"{c * 100:+.4f}%, last 0.2 us {end * 100:+.4f}%")
    return {"first": float(err[0]), "a": a, "tau_s": tau, "floor": c, "end": end, "f_hz": f0}


def pump(bench, volts=PUMP_V):
    """UP and DN currents with the corrector, leakage, and leakage in standby (DC sweeps)."""
    vdd = bench.vdd
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_cp", "ib_corr"))
    body += [
        "Vup UP 0 0", f"Vupb UPB 0 {vdd}", "Vdn DN 0 0", f"Vdnb DNB 0 {vdd}",
        f"Ven EN 0 {vdd}", "Viso iso 0 0", "Vset set 0 0",
        "VCT VCTRL 0 0.9",
        "xcp VDD 0 UP UPB DN DNB IPUMP ib_cp EN VCTRL cp",
    ] + pump_lines(vdd, 1) + [
        "xcorr VDD 0 VCTRL ib_corr EN PUMP1 PUMP0 IPUMP icorr",
        "xlf VDD 0 VCTRL iso set lf",
        "CwIP IPUMP 0 3f",
    ]
    sweep = f"dc VCT {volts[0]} {volts[-1] + 1e-6} {volts[1] - volts[0]:.6g}"
    control = [sweep, "wrdata pump_leak.txt i(VCT)",
               f"alter Vup dc = {vdd}", "alter Vupb dc = 0", sweep, "wrdata pump_up.txt i(VCT)",
               "alter Vup dc = 0", f"alter Vupb dc = {vdd}",
               f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0", sweep, "wrdata pump_dn.txt i(VCT)",
               "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}",
               "alter Ven dc = 0", f"alter Viso dc = {vdd}", sweep, "wrdata pump_off.txt i(VCT)",
               f"alter Ven dc = {vdd}", "alter Viso dc = 0"]
    # UP and DN together at every pump code: the code's gain on both
    for code in range(4):
        p1, p0 = bits(code, 2)
        control += [f"alter Vpump1 dc = {p1 * vdd}", f"alter Vpump0 dc = {p0 * vdd}",
                    f"alter Vup dc = {vdd}", "alter Vupb dc = 0", sweep,
                    f"wrdata pump_up{code}.txt i(VCT)",
                    "alter Vup dc = 0", f"alter Vupb dc = {vdd}",
                    f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0", sweep,
                    f"wrdata pump_dn{code}.txt i(VCT)",
                    "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}"]
    log(f"pump: DC sweeps at {len(volts)} VCTRL points, four pump codes")
    bench.run("pump", "pump currents against VCTRL", body, control)
    cur = {}
    for name in ("leak", "up", "dn", "off") + tuple(f"{d}{k}" for k in range(4) for d in ("up", "dn")):
        w = bench.wave(f"pump_{name}.txt")
        x = w.get("v-sweep", w.get("v(v-sweep)"))
        i = w["i(vct)"]
        if x is None or len(i) != len(volts) or not np.allclose(x, volts, atol=1e-4):
            raise BlockError(f"pump_{name}.txt: the sweep is not the {len(volts)} VCTRL points")
        cur[name] = i
    i_up = cur["up"] - cur["leak"]
    i_dn = cur["leak"] - cur["dn"]
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise BlockError("pump: an UP or DN current is not positive: the pump does not steer")
    return {"v_v": list(volts), "i_up_a": i_up.tolist(), "i_dn_a": i_dn.tolist(),
            "leak_a": cur["leak"].tolist(), "off_leak_a": cur["off"].tolist(),
            "code_gain": code_gains(cur, volts)}


def code_gains(cur, volts):
    """Each pump code's UP + DN against code 1's, averaged over the window."""
    base = (cur["up1"] - cur["leak"]) + (cur["leak"] - cur["dn1"])
    gains = []
    for k in range(4):
        ratio = ((cur[f"up{k}"] - cur["leak"]) + (cur["leak"] - cur[f"dn{k}"])) / base
        if np.any(ratio <= 0):
            raise BlockError(f"pump code {k}: a current is not positive")
        spread = float(ratio.max() / ratio.min() - 1)
        log(f"pump: code {k} gain {ratio.mean():.4f} (spread {spread * 100:.2f}% over "
            f"{volts[0]}..{volts[-1]} V)")
        gains.append(float(ratio.mean()))
    return gains


def pump_lines(vdd, code):
    """The logic's PUMP1, PUMP0 at a pump code, as sources."""
    p1, p0 = bits(code, 2)
    return [f"Vpump1 PUMP1 0 {p1 * vdd}", f"Vpump0 PUMP0 0 {p0 * vdd}"]


def filter_fit(w_lo, y_lo, w_hi, y_hi, rounds=20):
    """R, C1, C2 of (R + 1/sC1) || 1/sC2 from its admittance at a low and a high frequency.

    At w_lo the admittance is j w (C1 + C2); at w_hi it is j w C2 plus the series branch,
    nearly 1/R. Each round solves the high point for R and C2 with C1 from the last round.
    """
    if not (w_lo > 0 and w_hi > 10 * w_lo):
        raise m.MeasureError("the filter fit needs two frequencies a decade or more apart")
    c_tot = y_lo.imag / w_lo
    g = y_hi.real
    if c_tot <= 0 or g <= 0:
        raise m.MeasureError(f"admittances {y_lo}, {y_hi} are not an RC filter's")
    c2 = y_hi.imag / w_hi
    c1 = c_tot - c2
    for _ in range(rounds):
        x = 1 / (w_hi * c1)
        disc = 1 - 4 * g * g * x * x
        if disc <= 0:
            raise m.MeasureError("the filter fit found no series resistance")
        r = (1 + math.sqrt(disc)) / (2 * g)
        ys = 1 / complex(r, -x)
        c2 = (y_hi.imag - ys.imag) / w_hi
        c1 = c_tot - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise m.MeasureError(f"the filter fit gave R {r}, C1 {c1}, C2 {c2}")
    return r, c1, c2


def filt(bench, v_ac=0.9, f_lo=1e3, f_hi=50e6):
    """The filter's R, C1, C2 (.ac), VCTRL under VC_SET and C1's leakage while isolated (.op)."""
    vdd = bench.vdd
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_cp", "ib_corr", "ib_ring"))
    body += [
        f"Vac VCTRL 0 dc {v_ac} ac 1",
        "* the ring's V->I on VCTRL, on a source of its own: its gate joins C2 in the loop",
        f"Vacl vcl 0 dc {v_ac} ac 1", f"Venl enl 0 {vdd}",
        "xrbl VDD 0 vcl ib_ring enl suml ringbias",
        "xrgl VDD 0 suml 0 0 0 0 enl vcol ring",
        "Viso iso 0 0", "Vset set 0 0",
        "xlf VDD 0 VCTRL iso set lf",
        "* VC_SET and isolation checks: the same filter with the pump off on its VCTRL",
        "Viso2 iso2 0 0", f"Vset2 set2 0 {vdd}",
        "xlf2 VDD 0 vc2 iso2 set2 lf",
        "Vup UP 0 0", f"Vupb UPB 0 {vdd}", "Vdn DN 0 0", f"Vdnb DNB 0 {vdd}", "Ven EN 0 0",
        "xcp VDD 0 UP UPB DN DNB IPUMP ib_cp EN vc2 cp",
        "xcorr VDD 0 vc2 ib_corr EN PUMP1 PUMP0 IPUMP icorr",
        *pump_lines(vdd, 1),
        f"Viso3 iso3 0 {vdd}", "Vset3 set3 0 0",
        f"Vvc3 vc3 0 {v_ac}",
        "xlf3 VDD 0 vc3 iso3 set3 lf",
        f"Vc1 xlf3.c1t 0 {v_ac}",
    ]
    control = [f"ac lin 1 {f_lo} {f_lo}", "wrdata filt_lo.txt i(Vac)",
               f"ac lin 1 {f_hi} {f_hi}", "wrdata filt_hi.txt i(Vac)",
               f"ac lin 1 {F_LOAD} {F_LOAD}", "wrdata filt_load.txt i(Vacl)",
               "op", "wrdata filt_op.txt v(vc2) i(Vc1)"]
    log("filter: admittance at two frequencies, VC_SET level, isolated leakage")
    bench.run("filter", "loop filter at the corner", body, control)
    y = [-ac_value(os.path.join(bench.workdir, f"filt_{k}.txt")) for k in ("lo", "hi")]
    r, c1, c2 = filter_fit(2 * math.pi * f_lo, y[0], 2 * math.pi * f_hi, y[1])
    c_load = -ac_value(os.path.join(bench.workdir, "filt_load.txt")).imag / (2 * math.pi * F_LOAD)
    if not 0 < c_load < 10e-12:
        raise m.MeasureError(f"the ring's load on VCTRL read {c_load:.3g} F")
    log(f"filter: C2 {c2 * 1e12:.3f} pF, the ring's V->I adds {c_load * 1e12:.3f} pF")
    w = bench.wave("filt_op.txt")
    vc_set = float(w["v(vc2)"][0])
    c1_leak = float(w["i(vc1)"][0])
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2 + c_load, "c2_filter_f": c2,
            "vctrl_load_f": c_load, "c1_iso_leak_a": c1_leak}, vc_set


def ac_value(path):
    """The one complex value of an .ac record: wrdata writes it as two columns of one name."""
    if not os.path.exists(path):
        raise m.MeasureError(f"{path}: no such record (did the simulation run?)")
    lines = [l.split() for l in open(path) if l.strip()]
    if len(lines) != 2 or len(lines[0]) != 3 or len(lines[1]) != 3 or lines[0][1] != lines[0][2]:
        raise m.MeasureError(f"{path}: not one frequency with one complex vector")
    try:
        return complex(float(lines[1][1]), float(lines[1][2]))
    except ValueError:
        raise m.MeasureError(f"{path}: not numbers: {' '.join(lines[1])}")


def ac_values(path):
    """The complex values of an .ac record at one frequency, one for each vector written."""
    if not os.path.exists(path):
        raise m.MeasureError(f"{path}: no such record (did the simulation run?)")
    lines = [l.split() for l in open(path) if l.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) % 2 == 0 or len(lines[0]) < 3:
        raise m.MeasureError(f"{path}: not one frequency with complex vectors")
    names, row = lines[0][1:], lines[1][1:]
    if any(names[k] != names[k + 1] for k in range(0, len(names), 2)):
        raise m.MeasureError(f"{path}: the columns are not real and imaginary pairs")
    try:
        return [complex(float(row[k]), float(row[k + 1])) for k in range(0, len(row), 2)]
    except ValueError:
        raise m.MeasureError(f"{path}: not numbers: {' '.join(lines[1])}")


def pfd_lockwin(bench, lw_offsets=None):
    """The PFD's reset pulse, the lock window's threshold both ways, and the reference
    buffer's delay (REF at the PFD after the source's edge), on one transient."""
    vdd = bench.vdd
    period = 1 / F_REF
    t0 = 5e-9
    lw = LOCKWIN_OFFSETS if lw_offsets is None else lw_offsets
    offsets = [0.0, 0.0] + lw + [0.0] + [-o for o in lw]
    ref_pts, div_pts = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, off in enumerate(offsets):
        for pts, t in ((ref_pts, t0 + k * period), (div_pts, t0 + k * period + off + 0.7e-12)):
            pts += [(t - 100e-12, 0.0), (t + 100e-12, vdd),
                    (t + period / 2 - 100e-12, vdd), (t + period / 2 + 100e-12, 0.0)]
    tstop = t0 + len(offsets) * period
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_cp", "ib_corr", "ib_lw"))
    body += [
        f"Vref rs 0 {pwl(ref_pts)}", "Rref rs REF_IN 50", "xrb VDD 0 REF_IN REF refbuf",
        f"Vdiv ds 0 {pwl(div_pts)}", "Rdiv ds DIV_IN 50",
        "* a second reference buffer stands in for the counter's output stage",
        "xdb VDD 0 DIV_IN DIV refbuf",
        f"Vrn RSTN 0 PWL(0 0 2.9n 0 3.1n {vdd})",
        "xpfd VDD 0 REF DIV RSTN UP UPB DN DNB pfd",
        "xlw VDD 0 REF UP DN ib_lw PHERR lockwin", "Cph PHERR 0 3f",
        f"Ven EN 0 {vdd}", "Vvc vcs 0 0.9", "Rvc vcs VCTRL 10k", "Cvc VCTRL 0 24p",
        "xcp VDD 0 UP UPB DN DNB IPUMP ib_cp EN VCTRL cp",
        "xcorr VDD 0 VCTRL ib_corr EN PUMP1 PUMP0 IPUMP icorr",
        *pump_lines(vdd, 1),
        "CwUP UP 0 2f", "CwDN DN 0 2f", "CwREF REF 0 4f", "CwIP IPUMP 0 3f",
        ".options method=trap klu",
    ]
    control = ["save v(REF) v(DIV) v(UP) v(DN) v(PHERR)", f"tran 5p {tstop:.6g} 0 50p",
               "wrdata pfdlw.txt v(REF) v(DIV) v(UP) v(DN) v(PHERR)"]
    log(f"pfd and lock window: {len(offsets)} reference cycles")
    bench.run("pfdlw", "PFD reset pulse and lock window threshold", body, control)
    w = bench.wave("pfdlw.txt")
    return pfd_lockwin_figures(w, vdd, offsets, t0, period)


def pfd_lockwin_figures(w, vdd, offsets, t0, period):
    t = w["time"]
    lvl = vdd / 2
    ref = m.crossings(t, w["v(ref)"], lvl, "rise")
    div = m.crossings(t, w["v(div)"], lvl, "rise")
    ref = ref[ref > t0 - period / 4]
    if len(ref) < len(offsets):
        raise m.MeasureError(f"{len(ref)} REF edges for {len(offsets)} scheduled cycles")
    ref = ref[:len(offsets)]
    off = m.phase_errors(ref, div)
    # reset pulse: UP and DN both high, in the zero-offset cycles after the first
    overlaps = []
    for k in (1, 2 + (len(offsets) - 3) // 2):
        a, b = ref[k] - 0.5e-9, ref[k] + 3e-9
        ups = [_pulse(t, w[s], lvl, a, b) for s in ("v(up)", "v(dn)")]
        overlaps.append(min(ups[0][1], ups[1][1]) - max(ups[0][0], ups[1][0]))
    reset = float(np.mean(overlaps))
    if not 50e-12 < reset < 2e-9:
        raise m.MeasureError(f"PFD reset pulse {reset * 1e12:.0f} ps is not a reset pulse")
    ph = np.interp(ref + 0.75 * period, t, w["v(pherr)"]) > lvl
    sides = []
    for sign in (1, -1):
        sel = sign * off > 100e-12
        a, p = sign * off[sel], ph[sel]
        if not p.any() or p.all():
            raise m.MeasureError(f"lock window: PHERR {'high' if p.all() else 'low'} at every "
                                 f"{'lagging' if sign > 0 else 'leading'} offset: not bracketed")
        hi = a[p].min()
        lo = a[~p & (a < hi)]
        sides.append((hi + (lo.max() if len(lo) else hi)) / 2)
    ref_delay = float(np.mean(ref - (t0 + period * np.arange(len(ref)))))
    return reset, sides, ref_delay


def _pulse(t, x, lvl, a, b):
    r = m.crossings(t, x, lvl, "rise")
    f = m.crossings(t, x, lvl, "fall")
    r = r[(r > a) & (r < b)]
    if len(r) != 1:
        raise m.MeasureError(f"{len(r)} rising edges of a PFD output where one was due")
    f = f[(f > r[0]) & (f < b)]
    if len(f) < 1:
        raise m.MeasureError("a PFD output rose and did not fall back")
    return r[0], f[0]


def divider(bench, code, v, n):
    """VCO cycles from DIV_RSTN's release at the pll's pin to the first DIV rising edge."""
    vdd = bench.vdd
    t_rel = 6e-9
    b = bits(code, 4)
    nb = bits(n, 5)
    tstop = t_rel + (n + 12) / (0.9 * n * F_REF)
    body = [f"Vdd VDD 0 {vdd}"] + bench.bias_lines(keep=("ib_ring",))
    body += [f"Vvc vcs 0 {v}", "Rvc vcs VCTRL 5k", f"Ven VCO_EN 0 {vdd}"]
    body += [f"Vb{3 - k} b{3 - k} 0 {b[k] * vdd}" for k in range(4)]
    body += [f"Vn{4 - k} n{4 - k} 0 {nb[k] * vdd}" for k in range(5)]
    body += [
        "xringbias VDD 0 VCTRL ib_ring VCO_EN sum ringbias",
        "xring VDD 0 sum b3 b2 b1 b0 VCO_EN vco ring",
        "xdiv2 VDD 0 vco VCO_EN d2 d2b div2", "Cd2 d2 0 2f", "Cd2b d2b 0 2f",
        "* DIV_RSTN from the logic through 1 kOhm, as at the pll's pin",
        f"Vrs rs 0 PWL(0 0 {t_rel - 50e-12:.4g} 0 {t_rel + 50e-12:.4g} {vdd})",
        "Rrs rs DIV_RSTN 1k", "Cwrs DIV_RSTN 0 5f",
        "xpre VDD 0 vco MC DIV_RSTN PRE presc45",
        "xctr VDD 0 PRE n4 n3 n2 n1 n0 DIV_RSTN MC DIV ctr",
        "Cwvco vco 0 5f", "Cwdiv DIV 0 6f",
        ".ic v(xring.n1)=0",
        ".options method=trap klu",
    ]
    # the loop deck's step: the loop's own start calibration reads its first edge at it too
    control = ["save v(vco) v(DIV) v(DIV_RSTN)",
               f"tran {LOOP_TMAX / 4:.3g} {tstop:.6g} 0 {LOOP_TMAX:.3g}",
               "wrdata divider.txt v(vco) v(DIV) v(DIV_RSTN)"]
    log(f"divider: first edge after release, N = {n}, code {code}, {v:.3f} V")
    bench.run("divider", "divider first edge after reset", body, control)
    w = bench.wave("divider.txt")
    return first_edge_cycles(w, vdd)


def first_edge_cycles(w, vdd):
    t = w["time"]
    rel = m.crossings(t, w["v(div_rstn)"], vdd / 2, "rise")
    if len(rel) != 1:
        raise m.MeasureError(f"DIV_RSTN rose {len(rel)} times")
    div = m.crossings(t, w["v(div)"], vdd / 2, "rise")
    div = div[div > rel[0]]
    if len(div) < 1:
        raise m.MeasureError("no DIV edge after DIV_RSTN's release")
    vco = m.crossings(t, w["v(vco)"], vdd / 2, "rise")
    vco = vco[(vco > rel[0] - 3e-9) & (vco < div[0])]
    if len(vco) < 4:
        raise m.MeasureError("the ring was not running around the release")
    f = (len(vco) - 1) / (vco[-1] - vco[0])
    return float((div[0] - rel[0]) * f)
