#!/usr/bin/env python3
"""Loop and model benches."""
import argparse
import hashlib
import importlib.util
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blocks  # noqa: E402
from blocks import BlockError, F_REF, bits  # noqa: E402
import measure as m  # noqa: E402  (model/measure.py, put on the path by blocks)
sys.path.insert(0, ROOT)
from model import bandsearch  # noqa: E402  (the logic's pump-code rule)

N_LOOP = 20                 # 1000 MHz VCO, 500 MHz CLKOUT: the middle of the range
N_REPORT = (16, 20, 24)
LIMITS = os.path.join(ROOT, "signoff", "pll.limits.toml")
TAIL = 20                   # reference cycles the lock figures are taken over
STEP_S = 1e-9               # reference phase step, REF later
LOCKED_CYCLES = 5           # compared edges before the step that judge the start
# The lead before the step: a loop's static error (the whole loop's -14 to -33 ps) is not the
# blocks' DC prediction (about 0): the first seven edges let the loop reach it, so that the step
# meets a loop in lock (the settling run at slow read 0.022% over its first five edges).
LEAD = 12
AFTER_STEP = 100            # compared edges after the step in the settling run (tt settles in 49; at slow
                            # the tail decays with about 34 edges, so 80 left its final value 20 ps short)
AFTER_STEP_WHOLE = 100      # and in the whole transistor loop: slow settles slowest (tail 0.6 ps)
COMPARE = 60                # edges after the step where the model is held to the run
SETTLED_S = 20e-12          # settle_us: the last edge further than this from the final value
OFFSET_S = 250e-12          # run 2's start: DIV late, well above the static phase error
JUDGED_S = 30e-12           # run 2: cycles this far from the static error have a sign to judge
CYCLES_2 = 10               # run 2's DIV periods
LOOP_TMAX = 20e-12          # the transistor loop's largest time step
CAL_PERIODS = 1             # DIV periods an open-loop start run counts over: N VCO cycles each
T_DIV = 30e-9               # first DIV edge of a transistor loop run: the ring has run 19 ns by release
LOOP_LW_OFFSETS = [250e-12 * k for k in range(1, 7)]   # lock window offsets the loop bench runs
DIV_GUESS = 11              # VCO cycles from release to the first DIV edge, before the calibration reads it
CAL_FREQ = 0.02             # start: frequency error the calibration accepts (%), the aim before the step
CAL_PHASE_S = 20e-12        # start: the first DIV edge against its calibration; the aim before the step
CAL_RUNS = 4                # open-loop runs at most
# The settling run's largest step: 50 ps left a 20 ps beat between the step grid and the stand-in's
# DIV edges at fast (tail 22.9 ps peak-to-peak, where the whole transistor loop gave 0.16 ps).
SETTLE_TMAX = 25e-12
STANDINS = ("ringbias", "ring", "presc45", "ctr", "div2", "outbuf")
CELLS = ("bias", "refbuf", "pfd", "lockwin", "cp", "icorr", "lf", "ringbias", "ring", "presc45",
         "ctr", "div2", "outbuf")


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(msg):
    print(f"loop: {msg}", file=sys.stderr, flush=True)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run this bench through signoff")
    return v


def model_modules():
    """The loop model, its parameter file and its noise budget, or None for what is missing."""
    sys.path.insert(0, ROOT)
    mods = {}
    for name in ("params", "loop", "noise"):
        try:
            mods[name] = importlib.import_module(f"model.{name}")
        except ImportError as e:
            say(f"model/{name}.py can't be imported: {e}")
            mods[name] = None
    path = os.path.join(HERE, "noise.py")
    mods["noise_bench"] = None
    if os.path.isfile(path):
        spec = importlib.util.spec_from_file_location("noise_bench", path)
        mods["noise_bench"] = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mods["noise_bench"])
    return mods


# ---- block measurements ------------------------------------------------------------

def log_interp(v, volts, freqs):
    """f at v: log f linear in VCTRL between points, the end segment extended."""
    volts, lf = np.asarray(volts), np.log(np.asarray(freqs))
    k = int(np.clip(np.searchsorted(volts, v) - 1, 0, len(volts) - 2))
    return float(np.exp(lf[k] + (lf[k + 1] - lf[k]) * (v - volts[k]) / (volts[k + 1] - volts[k])))


def lock_voltage(volts, freqs, target):
    """VCTRL at which the curve meets target, on the same interpolation."""
    lf, lt = np.log(np.asarray(freqs)), math.log(target)
    if not np.all(np.diff(lf) > 0):
        raise BlockError("the band's frequency does not rise with VCTRL")
    k = int(np.clip(np.searchsorted(lf, lt) - 1, 0, len(lf) - 2))
    return float(volts[k] + (lt - lf[k]) * (volts[k + 1] - volts[k]) / (lf[k + 1] - lf[k]))


def search_code(f_at_set, target):
    """The band search's choice: binary search on count >= W, then the nearer of two codes."""
    code = 0
    for bit in (8, 4, 2, 1):
        if f_at_set[code | bit] >= target:
            code |= bit
    if code < 15 and abs(f_at_set[code + 1] - target) < abs(f_at_set[code] - target):
        code += 1
    return code


def static_error(i_up, i_dn, leak, reset, period):
    """DIV - REF at which the pump's net charge a period is zero (positive: DIV late)."""
    q = (i_up - i_dn) * reset + leak * period
    return -q / i_dn if q > 0 else -q / i_up


def ring_for_loop(bench, vc_set, target, volts=blocks.RING_V):
    """What the loop's runs read of the ring: the band search's points (every code at VC_SET)
    and the chosen code's curve, at the loop's time step.

    The parameter file's other codes take the chosen code's shape through their own VC_SET
    point; nothing in the loop bench reads them.
    """
    probe = blocks.ring_staircase(bench, "ring_start", [(15, 0.5), (0, 0.5)],
                                  lambda c, v: blocks.f_floor(c, v, 3.0e8, 9.0e8),
                                  blocks.START_HOLD, LOOP_TMAX)
    f_low, f_high = probe["f"][(15, 0.5)], probe["f"][(0, 0.5)]
    floor = lambda c, v: blocks.f_floor(c, v, f_low, f_high)  # noqa: E731
    at_set = blocks.ring_staircase(bench, "ring_set", [(c, vc_set) for c in blocks.CODES],
                                   floor, 0.0, LOOP_TMAX)["f"]
    f_set = [at_set[(c, vc_set)] for c in blocks.CODES]
    code = search_code(f_set, target)
    curve = blocks.ring_staircase(bench, "ring_code", [(code, v) for v in volts], floor, 0.0,
                                  LOOP_TMAX)["f"]
    shape = [curve[(code, v)] for v in volts]
    at_code = log_interp(vc_set, volts, shape)
    rows = [[f * f_set[c] / at_code for f in shape] for c in blocks.CODES]
    rows[code] = shape
    return {"f_hz": rows, "start_s": probe["start_s"]}, code, f_set


def measure_blocks(bench, corner, temp, volts=blocks.RING_V, loop=False, n=N_LOOP):
    """Every block at the corner: the parameter file's keys, and what the runs need besides."""
    t0 = time.time()
    filt, vc_set = blocks.filt(bench)
    target = n * F_REF
    if loop:
        ring, code, f_set = ring_for_loop(bench, vc_set, target, volts)
    else:
        ring = blocks.ring(bench, volts)
        f_set = [log_interp(vc_set, volts, f) for f in ring["f_hz"]]
        code = search_code(f_set, target)
        kvco = {"kvco": ring["kvco"], "kvco_drift": ring["end_drift"]}
    pump = blocks.pump(bench)
    # the loop reads the reset pulse and REF's delay; the window's threshold only coarsely
    reset, (th_lag, th_lead), ref_delay = blocks.pfd_lockwin(bench, LOOP_LW_OFFSETS if loop else None)
    v_lock = lock_voltage(volts, ring["f_hz"][code], target)
    # the loop bench reads the first DIV edge off its own deck (calibrate_start); the model bench
    # measures it at each reported N, on that N's band at its lock voltage, for the relock
    first = None if loop else blocks.divider(bench, code, v_lock, n)
    by_n = {}
    if not loop:
        for k in N_REPORT:
            c = search_code(f_set, k * F_REF)
            by_n[str(k)] = first if k == n and c == code else \
                blocks.divider(bench, c, lock_voltage(volts, ring["f_hz"][c], k * F_REF), k)
    p = {
        "corner": corner, "vdd_v": bench.vdd, "temp_c": temp, "f_ref_hz": F_REF,
        "ring": {"v_v": list(volts), "f_hz": ring["f_hz"], "start_s": ring["start_s"]},
        "pump": pump,
        "pfd": {"reset_s": reset},
        "filter": filt,
        "vc_set_v": vc_set,
        "divider": {"first_edge_vco_cycles": first, **({"first_edge_by_n": by_n} if by_n else {})},
        "lockwin": {"threshold_s": (th_lag + th_lead) / 2},
    }
    # the pump code the logic sets after its search: from the kept band's count at VC_SET
    w = bandsearch.read_constants()["W"]
    count = bandsearch.count_at(f_set[code], n, F_REF, w)
    at = {"code": code, "v_lock": v_lock, "ref_delay": ref_delay, "th": (th_lag, th_lead),
          "count": count, "pump": bandsearch.pump_code(n, code, count, w),
          "seconds": time.time() - t0}
    if not loop:
        at.update(kvco)
    pv = pump["v_v"]
    g = pump["code_gain"][at["pump"]]
    at["static"] = static_error(*(float(np.interp(v_lock, pv, pump[k])) * s
                                  for k, s in (("i_up_a", g), ("i_dn_a", g), ("leak_a", 1.0))),
                                reset, 1 / F_REF)
    at["seconds"] = time.time() - t0
    say(f"blocks measured in {at['seconds'] / 60:.1f} min: code {code} (pump code {at['pump']}) for N = {n}, "
        f"lock at {v_lock:.4f} V, predicted static error {at['static'] * 1e12:.1f} ps")
    return p, at


def print_blocks(p, at):
    print(f"band = {at['code']}")
    print(f"pump_code = {at['pump']}")
    for g in p["pump"]["code_gain"]:
        print(f"pump_code_gain = {g:.4f}")
    print(f"vctrl_lock_v = {at['v_lock']:.4f}")
    print(f"vc_set_v = {p['vc_set_v']:.4f}")
    print(f"ring_start_ns = {p['ring']['start_s'] * 1e9:.1f}")
    print(f"pfd_reset_ps = {p['pfd']['reset_s'] * 1e12:.1f}")
    print(f"lockwin_threshold_ps = {at['th'][0] * 1e12:.1f}")
    print(f"lockwin_threshold_ps = {at['th'][1] * 1e12:.1f}")
    print(f"filter_r_kohm = {p['filter']['r_ohm'] / 1e3:.3f}")
    print(f"filter_c1_pf = {p['filter']['c1_f'] * 1e12:.3f}")
    print(f"filter_c2_pf = {p['filter']['c2_f'] * 1e12:.4f}")
    print(f"divider_first_edge_cycles = {p['divider']['first_edge_vco_cycles']:.3f}")
    for k, c in p["divider"].get("first_edge_by_n", {}).items():
        say(f"first DIV edge at N = {k}: {c:.3f} VCO cycles")
    print(f"static_error_ps = {at['static'] * 1e12:.2f}")
    print(f"blocks_minutes = {at['seconds'] / 60:.2f}")


# ---- netlists and decks ------------------------------------------------------------

def split_subckts(text):
    """Subcircuit blocks of a netlist by name, and the lines outside them."""
    found, outside, cur, name = {}, [], None, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, cur = line.split()[1].lower(), [line]
        elif low.startswith(".ends") and cur is not None:
            cur.append(line)
            found[name] = "\n".join(cur)
            cur = None
        elif cur is not None:
            cur.append(line)
        else:
            outside.append(line)
    if cur is not None:
        raise BlockError(f"subcircuit {name} has no .ends")
    return found, outside


def owner(name):
    """The block a subcircuit belongs to: its own name, or the block its name starts with."""
    return name if name in CELLS else name.split("_")[0]


def standin_netlist(cells_text, names, values):
    """The corner's cells with the listed blocks swapped for the stand-ins, fitted by values."""
    cells, outside = split_subckts(cells_text)
    sb_text = open(os.path.join(HERE, "standins.sp")).read()
    sb_text = re.sub(r"\n\+", " ", sb_text)
    sb, sb_outside = split_subckts(sb_text)
    out = list(outside) + [body for nm, body in cells.items() if owner(nm) not in names]
    params = " ".join(re.sub(r"^\.param\s+", "", l.strip(), flags=re.I)
                      for l in sb_outside if l.strip().lower().startswith(".param"))
    for key, val in values.items():
        params, count = re.subn(rf"\b{key}=\S+", f"{key}={val:.12g}", params)
        if count != 1:
            raise BlockError(f"benches/standins.sp has no parameter {key}")
    out.append(".param " + params)
    for nm in names:
        if nm not in sb:
            raise BlockError(f"benches/standins.sp has no stand-in for {nm}")
        out.append(sb[nm])
    return "\n".join(out) + "\n"


def ring_fit(p, code, n):
    """The ring stand-in's parameters: ln f against VCTRL at code, and the divider's."""
    v = list(p["ring"]["v_v"])
    f = p["ring"]["f_hz"][code]
    lo, hi = -0.2, p["vdd_v"] + 0.2
    pts = [(lo, log_interp(lo, v, f))] + list(zip(v, f)) + [(hi, log_interp(hi, v, f))]
    if len(pts) != 11:
        raise BlockError("the ring stand-in takes nine measured points")
    vals = {"sb_fnom": n * F_REF, "sb_n": n, "sb_duty": 4 / n}
    for k, (vv, ff) in enumerate(pts):
        vals[f"sb_v{k}"] = vv
        vals[f"sb_l{k}"] = math.log(ff)
    # tanh steepness for a 60 ps DIV edge (10-90%)
    slope = 2 * math.pi * math.sin(math.pi * 4 / n) * F_REF
    vals["sb_diva"] = 2.2 / (slope * 60e-12)
    return vals


def ref_pwl(edges, vdd, t_end):
    """The reference: a rising edge at each given time (200 ps), falling half a period later."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t - 100e-12, 0.0), (t + 100e-12, vdd),
                (t + 0.5 / F_REF - 100e-12, vdd), (t + 0.5 / F_REF + 100e-12, 0.0)]
    pts.append((t_end + 1e-9, 0.0))
    return blocks.pwl(pts)


def pll_deck(bench, name, title, cells_path, code, n, pump, v_lock, ref_edges, t_rel, tstop, tmax,
             probes, ics=(), cp_en=1, logic=None):
    """The whole PLL from lock. With logic (logic_lines' arguments), the logic drives the pins:
    its wrapper holds them at this deck's levels until the hand-over, then passes its outputs."""
    vdd = bench.vdd
    b, nb, pc = bits(code, 4), bits(n, 5), bits(pump, 2)
    body = [f".include {os.path.join(ROOT, 'ip', 'pll.sp')}", f"Vdd VDD 0 {vdd}",
            "* reference: 50 MHz from a 50 ohm source with 200 ps edges",
            f"Vref refs 0 {ref_pwl(ref_edges, vdd, tstop)}", "Rref refs REF_IN 50",
            "* the logic's outputs, each through 1 kOhm"]
    ctl = {"BAND3": b[0], "BAND2": b[1], "BAND1": b[2], "BAND0": b[3],
           "N4": nb[0], "N3": nb[1], "N2": nb[2], "N1": nb[3], "N0": nb[4],
           "VCO_EN": 1, "CP_EN": cp_en, "VC_SET": 0, "C1_ISO": 0, "PUMP1": pc[0], "PUMP0": pc[1]}
    if logic:
        body += logic_lines(vdd, dict(ctl, DIV_RSTN=0), **logic)
        body += [f"R{k} s{k} {k} 1k" for k in WAKE_PINS]
    else:
        for k, val in ctl.items():
            body += [f"V{k} s{k} 0 {val * vdd}", f"R{k} s{k} {k} 1k"]
        body += [f"Vrst sDIV_RSTN 0 PWL(0 0 {t_rel - 50e-12:.6g} 0 {t_rel + 50e-12:.6g} {vdd})",
                 "RDIV_RSTN sDIV_RSTN DIV_RSTN 1k"]
    body += [
        "xdut VDD 0 REF_IN CLKOUT DIV PHERR BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0 VCO_EN CP_EN",
        "+ DIV_RSTN VC_SET C1_ISO PUMP1 PUMP0 pll",
        "* loads: the fabric's 100 fF on CLKOUT, a logic input on DIV and PHERR",
        "Cclk CLKOUT 0 100f", "Cdiv DIV 0 5f", "Cph PHERR 0 5f",
        ".ic " + " ".join([f"v(xdut.vctrl)={v_lock:.5f}", f"v(xdut.xlf.c1t)={v_lock:.5f}"] + list(ics)),
        ".options method=trap klu",
    ]
    bench.netlist_saved = bench.netlist
    bench.netlist = cells_path
    try:
        control = [f"save {' '.join(probes)}", f"tran {tmax / 4:.3g} {tstop:.6g} 0 {tmax:.3g}",
                   f"wrdata {name}.txt {' '.join(probes)}"]
        if logic:
            # ngspice lowers trtol to 1 when an XSPICE device is present: keep the start's 7
            control.insert(0, "set xtrtol=7")
        bench.run(name, title, body, control, benign=COSIM_WAIT if logic else None)
    finally:
        bench.netlist = bench.netlist_saved
    return bench.wave(f"{name}.txt")


# ---- the settling run and the model comparison -----------------------------------------

def step_schedule(t0, n_edges, k_step):
    return [t0 + k / F_REF + (STEP_S if k >= k_step else 0.0) for k in range(n_edges)]


def step_figures(w, vdd, ref_sched, k_step, n):
    """Phase errors at the PFD per REF edge from the step on, and the lock figures."""
    t = w["time"]
    ref = m.crossings(t, w["v(xdut.ref)"], vdd / 2, "rise")
    div = m.crossings(t, w["v(div)"], vdd / 2, "rise")
    ref = ref[ref > ref_sched[0] - 2e-9]
    if len(ref) != len(ref_sched):
        raise m.MeasureError(f"{len(ref)} REF edges at the PFD for {len(ref_sched)} sent")
    ref = ref[ref < t[-1] - 2e-9]
    err = m.phase_errors(ref, div)
    e = err[k_step:]
    final = float(np.mean(e[-TAIL:]))
    away = np.nonzero(np.abs(e - final) > SETTLED_S)[0]
    settle = (ref[k_step + away[-1] + 1] - ref[k_step]) if len(away) else 0.0
    pre = err[k_step - LOCKED_CYCLES:k_step]
    figs = {"tail_pp_ps": m.tail_pp(e, TAIL) * 1e12, "settle_us": settle * 1e6,
            "step_start_ps": e[0] * 1e12, "pre_step_ps": float(err[k_step - 1]) * 1e12,
            "final_ps": final * 1e12,
            "pre_step_phase_ps": float(np.max(np.abs(pre - final))) * 1e12,
            "pre_step_freq_pct": pre_step_freq_pct(pre)}
    return figs, ref, err, e


def pre_step_freq_pct(pre):
    """The VCO's frequency error over the edges before the step, from DIV's drift against REF."""
    if len(pre) < 2:
        raise m.MeasureError("fewer than two edges before the step")
    return -100.0 * float(pre[-1] - pre[0]) / ((len(pre) - 1) / F_REF)


def fout_err_from_phase(w, t_a, t_b, n):
    """Output frequency over [t_a, t_b] from the stand-in's output phase, against N f_REF / 2."""
    ph = np.interp([t_a, t_b], w["time"], w["v(clkout)"])
    return 100.0 * (ph[1] - ph[0]) / (t_b - t_a) / (n * F_REF / 2)


def model_error(e_run, e_model, step, compare=COMPARE):
    """Largest difference of the two trajectories over the first compare edges, each with its
    final value (mean of its last TAIL edges) removed, as a share of the step (%)."""
    e_run, e_model = np.asarray(e_run, float), np.asarray(e_model, float)
    if len(e_run) < max(compare, TAIL) or len(e_model) != len(e_run):
        raise m.MeasureError(f"trajectories of {len(e_run)} and {len(e_model)} edges: "
                             f"{max(compare, TAIL)} or more of each, as many in both, needed")
    if not np.all(np.isfinite(e_model)):
        raise m.MeasureError("the model's trajectory has an edge it did not compare")
    a = e_run - np.mean(e_run[-TAIL:])
    b = e_model - np.mean(e_model[-TAIL:])
    return 100.0 * float(np.max(np.abs(a[:compare] - b[:compare]))) / abs(step)


def settling_run(bench, p, at, n):
    """Run 1: transistors but for the ring and dividers, fitted stand-ins, from lock, 1 ns step."""
    code, v_lock = at["code"], at["v_lock"]
    t0 = 10e-9
    k_step = LEAD
    sched = step_schedule(t0, k_step + AFTER_STEP + 1, k_step)
    names = STANDINS + tuple(x for x in os.environ.get("LOOP_STANDINS", "").split(",") if x)
    vals = ring_fit(p, code, n)
    vals["sb_ph0"] = (t0 + at["ref_delay"] + at["static"]) * n * F_REF
    vals["sb_cvc"] = p["filter"]["vctrl_load_f"]
    cells_path = os.path.join(bench.workdir, "cells_settle.spice")
    with open(cells_path, "w") as f:
        f.write(standin_netlist(open(bench.netlist).read(), names, vals))
    tstop = sched[-1] + 2.5e-9
    say(f"settling run: stand-ins for {', '.join(names)}; code {code}, {v_lock:.4f} V, "
        f"N = {n}, {tstop * 1e6:.2f} us")
    start = time.time()
    w = pll_deck(bench, "settle", "settling run, oscillator and dividers fitted", cells_path,
                 code, n, at["pump"], v_lock, sched, 2e-9, tstop, SETTLE_TMAX,
                 ["v(xdut.ref)", "v(DIV)", "v(CLKOUT)", "v(xdut.vctrl)", "v(xdut.xlf.c1t)"],
                 ics=["v(xdut.xring.ph)=0"])
    wall = time.time() - start
    figs, ref, err, e = step_figures(w, bench.vdd, sched, k_step, n)
    figs["fout_err_pct"] = fout_err_from_phase(w, ref[-TAIL - 1], ref[-1], n)
    figs["vctrl_end_v"] = float(w["v(xdut.vctrl)"][-1])
    figs["wall_min"] = wall / 60
    figs["standins"] = len(names)
    return figs, ref, err, e


# ---- the start in lock: open-loop runs on the loop's own deck ---------------------------

def open_loop_run(bench, p, at, n, v, t_rel, name):
    """The whole PLL with the pump off, VCTRL held at v: the VCO's frequency error over
    CAL_PERIODS DIV periods (%) and the first DIV edge after release."""
    t_first = t_rel + (p["divider"]["first_edge_vco_cycles"] or DIV_GUESS) / (n * F_REF)
    tstop = t_first + (CAL_PERIODS + 0.5) / F_REF
    sched = [t_first - at["static"] - at["ref_delay"] + k / F_REF for k in range(CAL_PERIODS + 1)]
    w = pll_deck(bench, name, "whole PLL on transistors, pump off, start calibration",
                 bench.netlist, at["code"], n, at["pump"], v, sched, t_rel, tstop, LOOP_TMAX,
                 ["v(DIV)", "v(xdut.vctrl)"], ics=["v(xdut.xring.n1)=0"], cp_en=0)
    div = m.crossings(w["time"], w["v(div)"], bench.vdd / 2, "rise")
    div = div[div > t_rel]
    if len(div) < CAL_PERIODS + 1:
        raise m.MeasureError(f"open-loop run at {v:.5f} V: {len(div)} DIV edges after release, "
                             f"{CAL_PERIODS + 1} due")
    period = (div[CAL_PERIODS] - div[0]) / CAL_PERIODS
    drift = float(w["v(xdut.vctrl)"][-1] - w["v(xdut.vctrl)"][0])
    return 100.0 * (1.0 / (period * F_REF) - 1.0), float(div[0]), drift


def calibrate_start(bench, p, at, n, t_rel):
    """Lock voltage and first DIV edge of the deck that runs: open-loop runs with the pump off
    at the loop's time step, the voltage corrected by the measured frequency error (the model's
    local gain, then a secant), until within half of CAL_FREQ."""
    # the table's local gain for the first correction
    from model import loop as model_loop
    pg = dict(p, divider={"first_edge_vco_cycles": DIV_GUESS})
    gain = model_loop.kvco(pg, at["code"], at["v_lock"]) / model_loop.f_vco(pg, at["code"], at["v_lock"])
    start = time.time()
    runs = []
    v = at["v_lock"]
    for k in range(CAL_RUNS):
        ferr, first, drift = open_loop_run(bench, p, at, n, v, t_rel, f"cal{k}")
        runs.append((v, ferr, first))
        say(f"start calibration {k}: VCTRL {v:.5f} V, frequency error {ferr:+.4f}%, first DIV "
            f"edge {first * 1e9:.4f} ns, VCTRL moved {drift * 1e6:.0f} uV")
        if abs(ferr) < CAL_FREQ / 2:
            break
        if len(runs) == 1:
            v = v - ferr / 100.0 / gain
        else:
            (va, ea, _), (vb, eb, _) = runs[-2], runs[-1]
            v = vb - eb * (vb - va) / (eb - ea)
    best = min(runs, key=lambda r: abs(r[1]))
    if abs(best[1]) > CAL_FREQ:
        raise m.MeasureError(f"the start calibration left {best[1]:+.4f}% of frequency error "
                             f"after {len(runs)} runs, over {CAL_FREQ}%")
    return {"v": best[0], "freq_pct": best[1], "first_div": best[2], "runs": len(runs),
            "t_rel": t_rel, "first_cycles": (best[2] - t_rel) * n * F_REF,
            "table_v": at["v_lock"], "minutes": (time.time() - start) / 60}


def print_calibration(cal):
    print(f"cal_runs = {cal['runs']}")
    print(f"cal_vctrl_v = {cal['v']:.5f}")
    print(f"cal_shift_mv = {(cal['v'] - cal['table_v']) * 1e3:.3f}")
    print(f"cal_freq_pct = {cal['freq_pct']:.5f}")
    print(f"cal_minutes = {cal['minutes']:.2f}")


# ---- run 2: ten reference cycles on transistors ----------------------------------------

def count_errors(vco, div, n):
    """VCO rising edges in each DIV period, less N."""
    out = []
    for a, b in zip(div[:-1], div[1:]):
        out.append(int(np.count_nonzero((vco >= a) & (vco < b))) - n)
    return out


def pulse_widths(t, x, lvl, a, b):
    r = m.crossings(t, x, lvl, "rise")
    f = m.crossings(t, x, lvl, "fall")
    total = 0.0
    for tr in r[(r >= a) & (r < b)]:
        nxt = f[f > tr]
        if not len(nxt):
            raise m.MeasureError("a PFD output rose and did not fall back")
        total += nxt[0] - tr
    return total


def correction_check(t, up, dn, c1, lvl, ref, offsets, i_up, i_dn):
    """Whether the pump's charge and C1's move reduce the offset from the static error.

    Each compared cycle whose offset (DIV - REF less the static error) exceeds JUDGED_S must
    give a net pump charge of its sign; over the leading cycles of the first cycle's sign, C1
    must move that way. Returns the verdict, the judged cycles' charge (C) and C1's move (V).
    """
    judged = np.abs(offsets) > JUDGED_S
    if not judged[0]:
        raise m.MeasureError(f"the first compared cycle is {offsets[0] * 1e12:.0f} ps from the "
                             "static error: no sign to judge")
    ok, q_all = True, 0.0
    for k in np.nonzero(judged)[0]:
        a = ref[k] - 2e-9
        b = ref[k + 1] - 2e-9 if k + 1 < len(ref) else t[-1]
        q = i_up * pulse_widths(t, up, lvl, a, b) - i_dn * pulse_widths(t, dn, lvl, a, b)
        ok &= bool(np.sign(q) == np.sign(offsets[k]))
        q_all += q
    run = 1
    while run < len(offsets) and judged[run] and np.sign(offsets[run]) == np.sign(offsets[0]):
        run += 1
    t_b = ref[run] - 1e-9 if run < len(ref) else t[-1]
    dv = float(np.interp(t_b, t, c1) - np.interp(ref[0] - 1e-9, t, c1))
    ok &= bool(np.sign(dv) == np.sign(offsets[0]))
    return ok, q_all, dv


def run_two(bench, p, at, n, cal):
    """Run 2: the whole PLL on transistors, started in lock with DIV late by OFFSET_S."""
    vdd, code = bench.vdd, at["code"]
    t_rel = cal["t_rel"]
    v_lock, t_div = cal["v"], cal["first_div"]
    t_ref = t_div - OFFSET_S - at["ref_delay"]
    sched = [t_ref + k / F_REF for k in range(CYCLES_2 + 1)]
    tstop = t_div + CYCLES_2 / F_REF + 2e-9
    say(f"ten cycles on transistors: release at {t_rel * 1e9:.2f} ns, {tstop * 1e9:.0f} ns")
    start = time.time()
    w = pll_deck(bench, "ten", "whole PLL on transistors, ten reference cycles",
                 bench.netlist, code, n, at["pump"], v_lock, sched, t_rel, tstop, LOOP_TMAX,
                 ["v(xdut.ref)", "v(DIV)", "v(xdut.vco)", "v(xdut.up)", "v(xdut.dn)",
                  "v(xdut.vctrl)", "v(xdut.xlf.c1t)", "i(Vdd)"],
                 ics=["v(xdut.xring.n1)=0"])
    wall = time.time() - start
    t = w["time"]
    lvl = vdd / 2
    ref = m.crossings(t, w["v(xdut.ref)"], lvl, "rise")
    div = m.crossings(t, w["v(div)"], lvl, "rise")
    vco = m.crossings(t, w["v(xdut.vco)"], lvl, "rise")
    div = div[div > t_rel]
    if len(div) < CYCLES_2 + 1:
        raise m.MeasureError(f"{len(div)} DIV edges after release, {CYCLES_2 + 1} due")
    counts = count_errors(vco, div[:CYCLES_2 + 1], n)
    err = m.phase_errors(ref[ref > t_rel], div)
    g = p["pump"]["code_gain"][at["pump"]]
    i_up = float(np.interp(v_lock, p["pump"]["v_v"], p["pump"]["i_up_a"])) * g
    i_dn = float(np.interp(v_lock, p["pump"]["v_v"], p["pump"]["i_dn_a"])) * g
    ok, q, dv = correction_check(t, w["v(xdut.up)"], w["v(xdut.dn)"], w["v(xdut.xlf.c1t)"], lvl,
                                 ref[ref > t_rel][:len(err)], err - at["static"], i_up, i_dn)
    sel = t >= div[0]
    power = -vdd * np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return {"count_err": counts, "correction_sign_ok": int(ok), "power_mw": power * 1e3,
            "start_offset_ps": err[0] * 1e12, "end_offset_ps": err[-1] * 1e12,
            "start_phase_err_ps": (err[0] - OFFSET_S) * 1e12,
            "net_charge_fc": q * 1e15, "c1_move_uv": dv * 1e6, "wall_min": wall / 60}


# ---- the whole transistor loop (make target) -----------------------------------------

def whole_run(bench, p, at, n, cal):
    """The whole PLL on transistors from lock, the 1 ns step, AFTER_STEP_WHOLE edges after it."""
    code = at["code"]
    k_step = LEAD
    t_rel = cal["t_rel"]
    v_lock = cal["v"]
    t0 = cal["first_div"] - at["static"] - at["ref_delay"]
    sched = step_schedule(t0, k_step + AFTER_STEP_WHOLE + 1, k_step)
    tstop = sched[-1] + 2.5e-9
    say(f"whole transistor loop: code {code}, {v_lock:.5f} V, N = {n}, {tstop * 1e6:.2f} us")
    start = time.time()
    w = pll_deck(bench, "whole", "whole PLL on transistors, reference phase step", bench.netlist,
                 code, n, at["pump"], v_lock, sched, t_rel, tstop, LOOP_TMAX,
                 ["v(xdut.ref)", "v(DIV)", "v(CLKOUT)", "v(xdut.vctrl)", "i(Vdd)"],
                 ics=["v(xdut.xring.n1)=0"])
    wall = time.time() - start
    figs, ref, err, e = step_figures(w, bench.vdd, sched, k_step, n)
    t = w["time"]
    clk = m.crossings(t, w["v(clkout)"], bench.vdd / 2, "rise")
    clk = clk[clk >= ref[-TAIL - 1]]
    figs["fout_err_pct"] = m.freq_error_pct(clk, n * F_REF / 2, len(clk) - 1)
    sel = t >= ref[-TAIL - 1]
    figs["power_mw"] = -bench.vdd * np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * 1e3
    figs["vctrl_end_v"] = float(w["v(xdut.vctrl)"][-1])
    figs["wall_min"] = wall / 60
    return figs, ref, err, e


# ---- standby and wake with the logic acting (form wake) -----------------------------------

# REF edge at which the logic goes to sleep; the edges before it run in lock. Six, not the settling
# run's twelve: the phase error after 100 us of standby is 0.9-1.8 ns whatever the loop's last
# picoseconds before it, and five compared edges still read the loop's state before standby.
WAKE_EDGE = 6
SYNC_EDGES = 2              # STANDBY passes two flip-flops: it acts on the third REF rising edge
STANDBY_SETUP = 2e-9        # STANDBY changes this long before a REF edge
ASLEEP_CYCLES = 4           # REF cycles asleep in the run
STANDBY_S = 100e-6          # the standby the run stands for: the rest of it goes in as charge
INJECT_GUARD = 4e-9         # that charge goes in this far inside the asleep cycles, over 1 ns ramps
# Run after STANDBY falls, a corner: the transistors relocked 0.86 / 1.40 / 0.80 us after it
# (make wake at 3035fd2; 0.78 us at tt since), and TAIL edges within RELOCK_S must follow. Slow's
# first error after wake moves by up to a VCO cycle with the ring's phase at release (0.89 and
# 1.75 ns seen). tt's 1.45 us holds 0.93 us (the V->I at twice its gate kicks VCTRL harder at
# standby, and the loop undershot 157 ps after wake) plus TAIL edges and a margin.
WAKE_RUN_S = {"tt": 1.45e-6, "slow": 1.9e-6, "fast": 1.35e-6}
WAKE_RUN_OTHER_S = 1.6e-6   # at a corner without its own figure
RELOCK_S = 100e-12          # wake_relock_us: to a phase error within this, as the model's relock
HAND_AFTER = 3e-9           # the logic takes the pins this long after the start's release
# The wrapper's output vector, most significant bit first (benches/wake_ctl.sv).
WAKE_PINS = ("BAND3", "BAND2", "BAND1", "BAND0", "N4", "N3", "N2", "N1", "N0", "PUMP1", "PUMP0",
             "VCO_EN", "CP_EN", "DIV_RSTN", "VC_SET", "C1_ISO")
STATES = {0: "BIASING", 1: "SEARCHING", 2: "PRESETTING", 3: "CLOSING", 4: "TRACKING",
          5: "FAILED", 6: "ASLEEP", 7: "WAKING"}
# Icarus's shim says this when SPICE's next step ends before a time the logic has reached (after
# a step cut short for the logic's own timed output, here DIV_RSTN's start release): the logic
# waits for SPICE to catch up. The output itself is checked by d_cosim's own warnings (COSIM_LATE).
COSIM_WAIT = r"Error: time reversal \([-+.\de]+->[-+.\de]+\) in Icarus Shim VPI!"
COSIM_LATE = re.compile(r"output scheduled with impossible delay|requested output in the past")
LOG_STATE = re.compile(r"wake_ctl: (-?[\d.]+) ns state (\d+) locked (\d+)")
LOG_TRACK = re.compile(r"wake_ctl: tracking at (-?[\d.]+) ns on REF from here: ([a-z_ \d]+)")


def build_logic(workdir, code, held=0, t_rel=0.0, t_hand=0.0, n=N_LOOP, count=64):
    """rtl/ and the bench's wrapper compiled for Icarus into the run folder: N at n, the band override
    at code, counted at VC_SET as count DIV edges over W, the pins held at the bits of held
    (WAKE_PINS' order) with DIV_RSTN released at t_rel, and the logic's outputs passed from t_hand. The file is named by a hash of the
    sources and parameters, so two builds in one folder never share a file."""
    rtl = os.path.join(ROOT, "rtl")
    srcs = [os.path.join(rtl, "ctrl_pkg.sv")]
    srcs += sorted(os.path.join(rtl, f) for f in os.listdir(rtl)
                   if f.endswith(".sv") and f != "ctrl_pkg.sv")
    srcs.append(os.path.join(HERE, "wake_ctl.sv"))
    params = [f"-Pwake_ctl.BAND={code}", f"-Pwake_ctl.N_DIV={n}", f"-Pwake_ctl.COUNT={count}",
              f"-Pwake_ctl.HELD={held}",
              f"-Pwake_ctl.T_REL={t_rel * 1e9:.3f}", f"-Pwake_ctl.T_HAND={t_hand * 1e9:.3f}"]
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.split("\n")[0]
    h = hashlib.sha256("\n".join([version] + params).encode())
    for src in srcs:
        h.update(os.path.basename(src).encode() + b"\n" + open(src, "rb").read())
    path = os.path.join(workdir, f"wake_ctl_{h.hexdigest()[:12]}.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "wake_ctl"] + params + ["-o", path] + srcs,
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(path):
        raise BlockError("iverilog failed on the logic:\n" + (r.stderr + r.stdout)[-2000:])
    if r.stderr.strip():
        say(f"iverilog: {r.stderr.strip()}")
    return path


def held_bits(levels):
    """The wrapper's HELD: each pin's starting level, WAKE_PINS' first the most significant bit."""
    return sum(int(levels[k]) << (len(WAKE_PINS) - 1 - i) for i, k in enumerate(WAKE_PINS))


def logic_lines(vdd, levels, vvp, standby, inject):
    """The logic on Icarus between the PLL's pins, and the standby's charge sources. A pin that
    starts high takes an inverting bridge: ngspice starts every digital output at 0, and the
    wrapper sends each bit relative to its starting level. The compiled logic is named without
    its folder, so the deck runs in the folder that holds it: ngspice lowers the case of a
    .model line, sim_args too, so a path with capitals (a CI run's temporary folder) is lost."""
    lines = ["* the logic: rtl/ on Icarus, its ports packed by benches/wake_ctl.sv",
             f"Vstb STANDBY 0 {standby}",
             "aadc [REF_IN DIV PHERR STANDBY] [d_ref d_div d_pherr d_stb] wake_adc",
             f".model wake_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
             "rise_delay=1e-12 fall_delay=1e-12",
             "actl [d_ref d_div d_pherr d_stb] [" + " ".join(f"d_{k}" for k in WAKE_PINS) + "] wake_ctl",
             f'.model wake_ctl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"] '
             "delay=1e-12",
             f".model wake_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
             f".model wake_dac_inv dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p"]
    lines += [f"adac{k} [d_{k}] [s{k}] {'wake_dac_inv' if levels[k] else 'wake_dac'}" for k in WAKE_PINS]
    lines.append("* the rest of the standby's leakage, as charge while asleep")
    lines += [f"I{name} 0 {node} {pwl}" for name, node, pwl in inject]
    return lines


def charge_pwl(a, b, q):
    """A current pulse from a to b with 1 ns ramps that carries charge q."""
    i = q / (b - a - 1e-9)
    return blocks.pwl([(0.0, 0.0), (a, 0.0), (a + 1e-9, i), (b - 1e-9, i), (b, 0.0)])


def logic_record(text, t_hand):
    """The wrapper's lines: its outputs on reaching tracking, and (time, state, locked) at each change."""
    if "wake_ctl: started" not in text:
        raise m.MeasureError("the logic did not run: no line from its wrapper in the log")
    mt = LOG_TRACK.search(text)
    if not mt:
        raise m.MeasureError("the logic never reached tracking on its fast clock")
    t_track = float(mt.group(1)) * 1e-9
    if t_track >= t_hand:
        raise m.MeasureError(f"the logic reached tracking at {t_track * 1e9:.2f} ns, after the "
                             f"hand-over at {t_hand * 1e9:.2f} ns")
    outs = {k: int(v) for k, v in re.findall(r"([a-z][a-z_0-9]*) (\d+)", mt.group(2))}
    events = [(float(t) * 1e-9, int(st), int(lk)) for t, st, lk in LOG_STATE.findall(text)]
    return outs, events


def state_changes(events, t_from):
    """(time, state) at each change of state from t_from on, the state held at t_from first."""
    before = [e for e in events if e[0] <= t_from]
    if not before:
        raise m.MeasureError("the logic reported no state before the hand-over")
    out = [(t_from, before[-1][1])]
    for t, st, _ in events:
        if t > t_from and st != out[-1][1]:
            out.append((t, st))
    return out


def edges_between(edges, a, b):
    return int(np.count_nonzero((edges > a) & (edges <= b)))


def first_after(edges, t, what):
    e = edges[edges > t]
    if not len(e):
        raise m.MeasureError(f"no {what} after {t * 1e9:.2f} ns")
    return float(e[0])


def vco_cycles(vco, t_a, t_b):
    """VCO cycles from t_a to t_b at the ring's frequency over the edges just before t_b."""
    e = vco[(vco > t_a - 3e-9) & (vco < t_b)]
    if len(e) < 4:
        raise m.MeasureError(f"the ring was not running around {t_a * 1e9:.2f} ns")
    return float((t_b - t_a) * (len(e) - 1) / (e[-1] - e[0]))


def wake_run(bench, p, at, n, cal, corner, run_s=None):
    """The whole PLL on transistors from lock into standby and out again, the logic acting."""
    vdd, code, T = bench.vdd, at["code"], 1 / F_REF
    t_rel, v_lock = cal["t_rel"], cal["v"]
    t0 = cal["first_div"] - at["static"] - at["ref_delay"]
    t_hand = t_rel + HAND_AFTER
    if t_hand > t0 - 2e-9:
        raise m.MeasureError(f"the hand-over at {t_hand * 1e9:.2f} ns is not before the first REF "
                             f"edge at {t0 * 1e9:.2f} ns")
    t_on = t0 + (WAKE_EDGE - SYNC_EDGES) * T - STANDBY_SETUP
    t_off = t_on + ASLEEP_CYCLES * T
    tstop = t_off + (run_s or WAKE_RUN_S.get(corner, WAKE_RUN_OTHER_S))
    sched = [t0 + k * T for k in range(int((tstop - t0) / T) + 1)]
    # the rest of the standby's leakage: C1's (filter bench) and VCTRL's with the pump off (pump bench)
    rest = STANDBY_S - ASLEEP_CYCLES * T
    q_c1 = p["filter"]["c1_iso_leak_a"] * rest
    q_vc = float(np.interp(v_lock, p["pump"]["v_v"], p["pump"]["off_leak_a"])) * rest
    inj = (sched[WAKE_EDGE] + INJECT_GUARD, sched[WAKE_EDGE + ASLEEP_CYCLES] - INJECT_GUARD)
    droop_c1 = q_c1 / p["filter"]["c1_f"]
    drift_vc = q_vc / p["filter"]["c2_f"]
    b, nb, pc = bits(code, 4), bits(n, 5), bits(at["pump"], 2)
    levels = dict(zip(WAKE_PINS, b + nb + pc + [1, 1, 0, 0, 0]))
    # DIV_RSTN rises as the start's source does: the bridge ramps 100 ps from 1 ps after the event
    vvp = build_logic(os.path.abspath(bench.workdir), code, held_bits(levels),
                      t_rel - 50e-12 - 1e-12, t_hand, n, at["count"])
    say(f"standby and wake: code {code}, {v_lock:.5f} V, N = {n}; STANDBY from {t_on * 1e9:.1f} to "
        f"{t_off * 1e9:.1f} ns, {tstop * 1e6:.2f} us; the rest of {STANDBY_S * 1e6:.0f} us of standby "
        f"as charge: C1 {droop_c1 * 1e3:+.3f} mV, VCTRL {drift_vc * 1e3:+.3f} mV; logic {vvp}")
    standby = blocks.pwl([(0.0, 0.0), (t_on - 50e-12, 0.0), (t_on + 50e-12, vdd),
                          (t_off - 50e-12, vdd), (t_off + 50e-12, 0.0)])
    logic = {"vvp": vvp, "standby": standby,
             "inject": [("c1", "xdut.xlf.c1t", charge_pwl(*inj, q_c1)),
                        ("vc", "xdut.vctrl", charge_pwl(*inj, q_vc))]}
    probes = ["v(REF_IN)", "v(xdut.ref)", "v(DIV)", "v(xdut.vco)", "v(xdut.up)", "v(xdut.dn)",
              "v(xdut.vctrl)", "v(xdut.xlf.c1t)", "v(STANDBY)", "v(VCO_EN)", "v(CP_EN)",
              "v(C1_ISO)", "v(DIV_RSTN)", "v(xdut.xcp.vdum)"]
    if os.path.exists(os.path.join(bench.workdir, "wake_ctl.txt")):
        os.remove(os.path.join(bench.workdir, "wake_ctl.txt"))
    start = time.time()
    w = pll_deck(bench, "wake", "whole PLL on transistors, standby and wake with the logic acting",
                 bench.netlist, code, n, at["pump"], v_lock, sched, t_rel, tstop, LOOP_TMAX, probes,
                 ics=["v(xdut.xring.n1)=0"], logic=logic)
    wall = time.time() - start
    log = open(os.path.join(bench.workdir, "wake.log"), errors="replace").read()
    late = COSIM_LATE.search(log)
    if late:
        raise m.MeasureError(f"d_cosim: the logic's output came late ({late.group(0)}): see wake.log")
    record = os.path.join(bench.workdir, "wake_ctl.txt")
    if not os.path.isfile(record):
        raise m.MeasureError("the logic did not run: its wrapper wrote no wake_ctl.txt")
    outs, events = logic_record(open(record).read(), t_hand)
    want = {"band": code, "n": n, "pump": at["pump"], "vco_en": 1, "cp_en": 1,
            "div_rstn": 1, "vc_set": 0, "c1_iso": 0}
    wrong = {k: (outs.get(k), v) for k, v in want.items() if outs.get(k) != v}
    if wrong:
        raise m.MeasureError("the logic's outputs at the hand-over are not the run's presets: " +
                             ", ".join(f"{k} {g} (preset {v})" for k, (g, v) in wrong.items()))
    seq = state_changes(events, t_hand)
    names = " -> ".join(f"{STATES.get(st, st)} ({st}) at {t * 1e9:.2f} ns" for t, st in seq)
    say(f"the logic: {names}")
    if [st for _, st in seq] != [4, 6, 7, 4]:
        raise m.MeasureError(f"the logic went {names}, where TRACKING, ASLEEP, WAKING, TRACKING was due")
    t_asleep, t_waking, t_track = seq[1][0], seq[2][0], seq[3][0]
    locks = [t for t, st, lk in events if t > t_track and lk == 1]
    figs = {"wall_min": wall / 60, "c1_droop_mv": droop_c1 * 1e3, "vctrl_drift_mv": drift_vc * 1e3,
            "cosim_waits": len(re.findall(COSIM_WAIT, log))}
    if locks:
        figs["logic_locked_us"] = (locks[0] - t_off) * 1e6
        say(f"the logic's lock flag rose {figs['logic_locked_us']:.3f} us after STANDBY fell")
    else:
        say("the logic's lock flag did not rise within the run (K = 32 REF cycles of PHERR low)")

    t, lvl = w["time"], vdd / 2
    rise = lambda k: m.crossings(t, w[k], lvl, "rise")  # noqa: E731
    fall = lambda k: m.crossings(t, w[k], lvl, "fall")  # noqa: E731
    ref_in, ref_in_f, ref = rise("v(ref_in)"), fall("v(ref_in)"), rise("v(xdut.ref)")
    div, vco = rise("v(div)"), rise("v(xdut.vco)")
    stb_on, stb_off = first_after(rise("v(standby)"), 0.0, "STANDBY rise"), first_after(
        fall("v(standby)"), 0.0, "STANDBY fall")
    figs["asleep_ref_edges"] = edges_between(ref_in, stb_on, t_asleep + 0.5e-9)
    figs["wake_ref_edges"] = edges_between(ref_in, stb_off, t_waking + 0.5e-9)
    figs["waking_ref_cycles"] = edges_between(ref_in, t_waking + 0.5e-9, t_track + 0.5e-9)
    # the pins: the logic acts on them
    ven_off = first_after(fall("v(vco_en)"), t_hand, "VCO_EN fall (the logic did not act)")
    ven_on = first_after(rise("v(vco_en)"), ven_off, "VCO_EN rise")
    cp_on = first_after(rise("v(cp_en)"), ven_on, "CP_EN rise")
    iso_off = first_after(fall("v(c1_iso)"), ven_on, "C1_ISO fall")
    rst_off = first_after(fall("v(div_rstn)"), t_hand, "DIV_RSTN fall")
    rel = first_after(rise("v(div_rstn)"), rst_off, "DIV_RSTN release on wake")
    rel0 = first_after(rise("v(div_rstn)"), 0.0, "DIV_RSTN release at the start")
    figs["vco_en_asleep_ns"] = (ven_on - ven_off) * 1e9
    figs["waking_ns"] = (cp_on - ven_on) * 1e9
    figs["c1_reconnect_ns"] = (iso_off - ven_on) * 1e9
    figs["release_ref_fall_ps"] = (rel - float(ref_in_f[ref_in_f < rel][-1])) * 1e12
    # the PFD: held in reset while DIV_RSTN is low, first compare on the first REF edge after release
    ups, dns = rise("v(xdut.up)"), rise("v(xdut.dn)")
    figs["pfd_pulses_in_reset"] = (edges_between(ups, rst_off + 1e-9, rel) +
                                   edges_between(dns, rst_off + 1e-9, rel))
    ref_w = ref[(ref > rel) & (ref < t[-1] - 2e-9)]
    up1 = first_after(ups, rel, "UP pulse after the release")
    k_up = int(np.argmin(np.abs(ref_w - up1)))
    if abs(ref_w[k_up] - up1) > 1e-9:
        raise m.MeasureError(f"the first UP pulse after the release, at {up1 * 1e9:.2f} ns, is on no REF edge")
    figs["pfd_first_ref_edge"] = k_up + 1
    # the pump's VDUM buffer, at a twelfth in standby, against VCTRL up to the first UP pulse after wake
    vdum = w["v(xdut.xcp.vdum)"] - w["v(xdut.vctrl)"]
    figs["vdum_sleep_mv"] = float(np.interp(cp_on - 1e-9, t, vdum)) * 1e3
    figs["vdum_first_up_mv"] = float(np.interp(up1, t, vdum)) * 1e3
    figs["vdum_locked_mv"] = float(np.interp(ven_off - 1e-9, t, vdum)) * 1e3
    # the first DIV edge: VCO cycles from the release, against the start's on the same deck
    d1, d0 = first_after(div, rel, "DIV edge after the wake's release"), first_after(div, rel0, "DIV edge")
    figs["wake_first_div_cycles"] = vco_cycles(vco, rel, d1)
    figs["start_first_div_cycles"] = vco_cycles(vco, rel0, d0)
    figs["first_div_shift_cycles"] = figs["wake_first_div_cycles"] - figs["start_first_div_cycles"]
    # the start against its calibration: the same deck until the hand-over
    figs["start_div_err_ps"] = (d0 - cal["first_div"]) * 1e12
    if abs(d0 - cal["first_div"]) > CAL_PHASE_S:
        raise m.MeasureError(f"the run's first DIV edge is {figs['start_div_err_ps']:.1f} ps from its "
                             "calibration's: the start is not the calibrated one")
    # phase error at the PFD: in lock before standby, and the pull-in after wake
    ref_pre = ref[(ref > rel0) & (ref < t_asleep - 1e-9)]
    if len(ref_pre) < LOCKED_CYCLES:
        raise m.MeasureError(f"{len(ref_pre)} compared REF edges before standby, {LOCKED_CYCLES} needed")
    err_pre = m.phase_errors(ref_pre, div[div < t_asleep])
    err = m.phase_errors(ref_w, div[div > rel])
    if len(err) < TAIL:
        raise m.MeasureError(f"{len(err)} compared edges after wake, {TAIL} needed")
    # the loop's own static error before standby: the tail after wake is still closing on it
    pre = err_pre[-LOCKED_CYCLES:]
    figs["pre_standby_ps"] = float(np.mean(pre)) * 1e12
    figs["pre_standby_pp_ps"] = float(np.ptp(pre)) * 1e12
    figs["pre_standby_freq_pct"] = pre_step_freq_pct(pre)
    figs["wake_first_err_ps"] = float(err[0]) * 1e12
    figs["wake_err_peak_ps"] = float(np.max(np.abs(err))) * 1e12
    figs["wake_end_ps"] = float(err[-1]) * 1e12
    figs["wake_tail_ps"] = float(err[-1] - np.mean(pre)) * 1e12
    bad = np.nonzero(np.abs(err) > RELOCK_S)[0]
    k_in = int(bad[-1]) + 1 if len(bad) else 0
    if len(err) - k_in < TAIL:
        raise m.MeasureError(f"the phase error is within {RELOCK_S * 1e12:.0f} ps for only "
                             f"{len(err) - k_in} edges at the run's end, {TAIL} needed: no relock seen")
    figs["wake_relock_us"] = (ref_w[k_in] - stb_off) * 1e6
    vc, c1 = w["v(xdut.vctrl)"], w["v(xdut.xlf.c1t)"]
    figs["vctrl_pre_standby_v"] = float(np.interp(ven_off - 1e-9, t, vc))
    figs["c1_pre_standby_v"] = float(np.interp(ven_off - 1e-9, t, c1))
    figs["c1_at_wake_v"] = float(np.interp(iso_off - 1e-9, t, c1))
    figs["vctrl_at_release_v"] = float(np.interp(rel, t, vc))
    figs["vctrl_end_v"] = float(vc[-1])
    np.savetxt(os.path.join(bench.workdir, "wake_phase.txt"), np.column_stack([ref_w, err]),
               header=f"ref_edge_s div_minus_ref_s (STANDBY fell at {stb_off:.6e} s)")
    return figs


WAKE_FIGURES = ("cosim_waits", "asleep_ref_edges", "wake_ref_edges", "waking_ref_cycles",
                "pfd_pulses_in_reset", "pfd_first_ref_edge")


def bench_wake(n=N_LOOP, run_s=None):
    t_start = time.time()
    bench, corner, temp = corner_bench()
    mods = model_modules()
    p, at = measure_blocks(bench, corner, temp, loop=True, n=n)
    cal = calibrate_start(bench, p, at, n, T_DIV - DIV_GUESS / (n * F_REF))
    p["divider"]["first_edge_vco_cycles"] = cal["first_cycles"]
    print_blocks(p, at)
    print(f"n = {n}")
    print_calibration(cal)
    print("form = wake")
    figs = wake_run(bench, p, at, n, cal, corner, run_s)
    for k in WAKE_FIGURES:
        print(f"{k} = {figs[k]}")
    for k in ("vco_en_asleep_ns", "waking_ns", "c1_reconnect_ns", "release_ref_fall_ps",
              "start_div_err_ps", "wake_first_div_cycles", "start_first_div_cycles",
              "first_div_shift_cycles", "pre_standby_ps", "pre_standby_pp_ps",
              "pre_standby_freq_pct", "c1_droop_mv", "vctrl_drift_mv", "vctrl_pre_standby_v",
              "c1_pre_standby_v", "c1_at_wake_v", "vctrl_at_release_v", "vctrl_end_v",
              "wake_first_err_ps", "wake_err_peak_ps", "wake_end_ps", "wake_tail_ps",
              "wake_relock_us", "logic_locked_us", "vdum_locked_mv", "vdum_sleep_mv",
              "vdum_first_up_mv"):
        if k in figs:
            print(f"{k} = {figs[k]:.4f}")
    say(f"before standby: the loop at {figs['pre_standby_ps']:.1f} ps, {figs['pre_standby_pp_ps']:.1f} ps "
        f"peak to peak over {LOCKED_CYCLES} edges (the start aims within {CAL_PHASE_S * 1e12:.0f}, not "
        f"enforced), frequency {figs['pre_standby_freq_pct']:+.4f}% (aim {CAL_FREQ}%); its first DIV edge "
        f"{figs['start_div_err_ps']:+.1f} ps from the calibration's")
    print(f"wake_run_minutes = {figs['wall_min']:.2f}")
    if mods["loop"] is None:
        fail("the loop model (model/loop.py) is missing: no model relock to hold the run to")
    print(f"model_relock_us = {mods['loop'].relock_us(p, n):.4f}")
    # the model with this run's own first DIV edge after wake, for a like-for-like comparison
    same = dict(p, divider=dict(p["divider"], first_edge_vco_cycles=figs["wake_first_div_cycles"]))
    print(f"model_relock_same_edge_us = {mods['loop'].relock_at_us(same, n):.4f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")


# ---- the benches ---------------------------------------------------------------------

def corner_bench():
    workdir = env("SIGNOFF_DIR")
    bench = blocks.Bench(workdir, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                         float(env("SIGNOFF_VDD")))
    return bench, env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))


def bench_model():
    t_start = time.time()
    bench, corner, temp = corner_bench()
    mods = model_modules()
    if mods["params"] is None or mods["loop"] is None:
        fail("the loop model (model/params.py, model/loop.py) is missing: no model figures")
    mp, ml = mods["params"], mods["loop"]
    p, at = measure_blocks(bench, corner, temp)
    print_blocks(p, at)
    path = os.path.join(bench.workdir, "params.json")

    # the ring's Kvco at the window's ends, every band: the model's slope there
    say(f"Kvco at {mp.WINDOW_V[0]} and {mp.WINDOW_V[1]} V of every band: kvco_meas_mhz_v from the "
        f"ring's f at VCTRL -+ {blocks.KVCO_DV * 1e3:.0f} mV in its staircase ({blocks.KVCO_CYCLES - 1} "
        f"periods a side or more, over {blocks.KVCO_SPAN * 1e9:.0f} ns at least), which the model takes; "
        "kvco_table_mhz_v the slope its table's points alone give")
    table = ml.Tables(mp.check(p))
    kv = at["kvco"]
    for (code, v), (k_meas, f_lo, f_hi) in sorted(kv.items(), key=lambda x: (x[0][1], x[0][0])):
        k_table = table.kvco(code, v)
        print(f"kvco_meas_mhz_v = {k_meas / 1e6:.3f}")
        print(f"kvco_table_mhz_v = {k_table / 1e6:.3f}")
        say(f"code {code} at {v} V: measured {k_meas / 1e6:.2f} MHz/V ({f_lo / 1e6:.3f} and "
            f"{f_hi / 1e6:.3f} MHz), table {k_table / 1e6:.2f} MHz/V ({(k_table / k_meas - 1) * 100:+.1f}%)")
    say(f"Kvco steps: largest period change within a step {at['kvco_drift'] * 100:.4f}%")
    p["ring"]["kvco_ends_hz_v"] = [[kv[(c, v)][0] for v in mp.WINDOW_V] for c in blocks.CODES]
    mp.save(p, path)
    say(f"wrote {path}")

    # bandwidth and margin at both window ends of every band, at the code each band gets at VC_SET
    say("pump code by band, for a lock at VC_SET: " + " ".join(str(ml.pump_code(p, c)) for c in range(16)))
    for v in mp.WINDOW_V:
        for code in range(16):
            bw, pm = ml.bandwidth_pm(p, code, v)
            print(f"bw_mhz = {bw / 1e6:.4f}")
            print(f"pm_deg = {pm:.3f}")
    # and at both ends of each band's part that N = 16..24 locks, at the code the logic sets there
    for code, n, v in ml.lock_points(p):
        pc = ml.logic_pump_code(p, code, n)
        bw, pm = ml.bandwidth_pm(p, code, v, pump=pc)
        print(f"bw_lock_mhz = {bw / 1e6:.4f}")
        print(f"pm_lock_deg = {pm:.3f}")
        say(f"band {code} locked at N = {n} ({v:.3f} V), pump code {pc}: {bw / 1e6:.3f} MHz, {pm:.2f} deg")
    if away_from_corner(corner, temp, bench.vdd):
        say(f"{corner} at {bench.vdd} V and {temp} C is away from its corner's own supply and "
            "temperature: only the stability rows read this run, so the wake kick, relock, cold lock "
            "and jitter are not run")
        print(f"minutes = {(time.time() - t_start) / 60:.2f}")
        return

    # the ring's wake kick at the loop's lock: the model's relock takes it
    kick = blocks.wake_kick(bench, at["code"], at["v_lock"])
    p["ring"].update(wake_kick=kick["a"], wake_tau_s=kick["tau_s"], wake_floor=kick["floor"])
    print(f"wake_kick_pct = {kick['first'] * 100:.4f}")
    print(f"wake_kick_fit_pct = {kick['a'] * 100:.4f}")
    print(f"wake_kick_tau_us = {kick['tau_s'] * 1e6:.4f}")
    print(f"wake_floor_pct = {kick['floor'] * 100:.4f}")
    print(f"wake_err_end_pct = {kick['end'] * 100:.4f}")
    mp.save(p, path)
    t = time.time()
    for n in N_REPORT:
        print(f"relock_us = {ml.relock_us(p, n):.4f}")
    for n in N_REPORT:
        print(f"coldlock_us = {ml.coldlock_us(p, n):.4f}")
    say(f"relock and cold lock: {time.time() - t:.0f} s")
    judged = jitter_corners()
    if corner not in judged:
        say(f"jitter is judged at {', '.join(judged)} only: the noise budget is not run at {corner}")
        print(f"minutes = {(time.time() - t_start) / 60:.2f}")
        return
    missing = [k for k in ("noise", "noise_bench") if mods[k] is None or
               not hasattr(mods[k], "jitter" if k == "noise" else "measure")]
    if missing:
        fail("the noise budget is missing (benches/noise.py measure, model/noise.py jitter): "
             "no jitter figure, so this run is not complete")
    t = time.time()
    try:
        p["noise"] = mods["noise_bench"].measure(os.path.join(bench.workdir, "noise"), bench.header,
                                                 bench.netlist, bench.vdd, p, at["code"],
                                                 at["v_lock"], at["pump"])
    except Exception as e:  # noqa: BLE001  (the noise bench's own errors, and any crash)
        fail(f"the noise bench failed: {type(e).__name__}: {e}")
    mp.save(p, path)
    print(f"noise_minutes = {(time.time() - t) / 60:.2f}")
    say(f"noise measured in {(time.time() - t) / 60:.1f} min; wrote {path} with it")
    nf = p["noise"]["filter"]
    say("filter noise check on one deck (the filter at the lock voltage, its own C2): the resistor's "
        ".noise (filter_noise_nv_rthz) against 4kTR of its share of the fitted R, split from the gate "
        "by their drops, through the fitted C1 and C2 (filter_4ktr_nv_rthz), at " +
        " and ".join(f"{x / 1e3:.0f} kHz" for x in nf["f_check_hz"]))
    for s_n, s_r, ratio in zip(nf["s_noise_v2_hz"], nf["s_4ktr_v2_hz"], nf["ratio"]):
        print(f"filter_noise_nv_rthz = {math.sqrt(s_n) * 1e9:.4f}")
        print(f"filter_4ktr_nv_rthz = {math.sqrt(s_r) * 1e9:.4f}")
        print(f"filter_noise_ratio = {ratio:.4f}")
    for n in N_REPORT:
        code = search_code([ml.f_vco(p, c, p["vc_set_v"]) for c in range(16)], n * F_REF)
        v = ml.lock_vctrl(p, code, n)
        j = mods["noise"].jitter(p, code, v, n)
        print(f"jitter_ps = {j['total']:.4f}")
        say(f"jitter at N = {n} (code {code}, {v:.3f} V): " +
            ", ".join(f"{k} {x:.3f}" for k, x in j.items()) + " ps")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")


def locked_limits():
    """The specification's locked limits file, read."""
    import tomllib
    with open(LIMITS, "rb") as f:
        return tomllib.load(f)


def away_from_corner(corner, temp, vdd):
    """Whether this run sits away from its corner's own supply or temperature (a row's `at`)."""
    own = next(((float(c["vdd"]), float(c["temp"])) for c in locked_limits().get("corner", [])
                if c["name"] == corner), None)
    return own is not None and (abs(vdd - own[0]) > 1e-6 or abs(temp - own[1]) > 1e-6)


def jitter_corners():
    """The corners at which the specification's jitter rows judge model.jitter_ps."""
    rows = locked_limits().get("spec", [])
    corners = {c for r in rows if r.get("figure") == "model.jitter_ps" for c in r.get("corners", [])}
    if not corners:
        fail(f"{LIMITS} has no jitter row with corners: the noise budget can't be placed")
    return sorted(corners)


def save_phase(bench, ref, err, name="phase_error.txt"):
    np.savetxt(os.path.join(bench.workdir, name), np.column_stack([ref, err]),
               header="ref_edge_s div_minus_ref_s")


def compare_model(mods, p, at, e, n, compare=COMPARE):
    if mods["params"] is None or mods["loop"] is None:
        say("the loop model is missing: no model_err_pct")
        return None
    # the model from its own lock, on its own curve
    v0 = mods["loop"].lock_vctrl(p, at["code"], n)
    em = mods["loop"].step_response(p, at["code"], v0, n, STEP_S, len(e))
    return model_error(e, em, STEP_S, compare), em


def bench_loop(form):
    t_start = time.time()
    bench, corner, temp = corner_bench()
    mods = model_modules()
    p, at = measure_blocks(bench, corner, temp, loop=True)
    n = N_LOOP
    cal = None
    if form == "settle":
        p["divider"]["first_edge_vco_cycles"] = blocks.divider(bench, at["code"], at["v_lock"], n)
    else:
        cal = calibrate_start(bench, p, at, n, T_DIV - DIV_GUESS / (n * F_REF))
        p["divider"]["first_edge_vco_cycles"] = cal["first_cycles"]
    print_blocks(p, at)
    print(f"n = {n}")
    if cal is not None:
        print_calibration(cal)
    if form == "whole":
        figs, ref, err, e = whole_run(bench, p, at, n, cal)
        print("form = whole")
        say("every figure from the whole transistor loop (form whole)")
    else:
        figs, ref, err, e = settling_run(bench, p, at, n)
        print("form = 2" if form == "two-run" else "form = 1")
        say("tail_pp_ps, fout_err_pct, settle_us and model_err_pct from the settling run "
            "(oscillator and dividers fitted); count_err, correction_sign_ok and power_mw from "
            "ten reference cycles on transistors")
    save_phase(bench, ref, err)
    for k in ("tail_pp_ps", "fout_err_pct", "settle_us", "step_start_ps", "pre_step_ps",
              "final_ps", "pre_step_phase_ps", "pre_step_freq_pct", "vctrl_end_v"):
        print(f"{k} = {figs[k]:.4f}")
    say(f"before the step: phase {figs['pre_step_phase_ps']:.1f} ps from the run's final value "
        f"(the start aims within {CAL_PHASE_S * 1e12:.0f}, not enforced), frequency "
        f"{figs['pre_step_freq_pct']:+.4f}% (aim {CAL_FREQ}%)")
    print(f"run1_minutes = {figs['wall_min']:.2f}")
    cmp = compare_model(mods, p, at, e, n)
    if cmp is not None:
        print(f"model_err_pct = {cmp[0]:.3f}")
        np.savetxt(os.path.join(bench.workdir, "model_step.txt"),
                   np.column_stack([ref[len(err) - len(e):], e, cmp[1]]),
                   header="ref_edge_s run_div_minus_ref_s model_div_minus_ref_s")
    if form == "whole":
        print(f"power_mw = {figs['power_mw']:.4f}")
    elif form == "settle":
        print(f"standins = {figs['standins']}")
        say("the settling run alone (form settle): no figure of run 2")
    else:
        two = run_two(bench, p, at, n, cal)
        for c in two["count_err"]:
            print(f"count_err = {c}")
        for k in ("correction_sign_ok", "power_mw", "start_offset_ps", "end_offset_ps",
                  "start_phase_err_ps", "net_charge_fc", "c1_move_uv"):
            print(f"{k} = {two[k]}" if k == "correction_sign_ok" else f"{k} = {two[k]:.4f}")
        print(f"run2_minutes = {two['wall_min']:.2f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")
    if cmp is None:
        fail("no model comparison: this run is not complete")


def main():
    ap = argparse.ArgumentParser(description="loop and model benches")
    ap.add_argument("bench", choices=("model", "loop"))
    ap.add_argument("--form", choices=("two-run", "whole", "settle", "wake"), default="two-run")
    ap.add_argument("--n", type=int, default=N_LOOP, help="the wake form's N (16..24)")
    ap.add_argument("--run-us", type=float, help="the wake form's run after wake, us")
    a = ap.parse_args()
    if not 16 <= a.n <= 24:
        ap.error(f"N = {a.n} is outside 16..24")
    if a.n != N_LOOP and a.form != "wake":
        ap.error("--n serves the wake form only")
    try:
        if a.bench == "model":
            bench_model()
        elif a.form == "wake":
            bench_wake(a.n, a.run_us * 1e-6 if a.run_us else None)
        else:
            bench_loop(a.form)
    except (BlockError, m.MeasureError) as e:
        fail(str(e))


if __name__ == "__main__":
    main()
