#!/usr/bin/env python3
"""Closed-loop bench: the whole transistor PLL at one corner, locked from a phase error.

Run by signoff as the command bench `loop` (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works
in $SIGNOFF_DIR). Two steps, as the architecture's "Corners, runs and CI time" sets them:

1. Oscillator preset. The ring, its bias and its real loads (prescaler and divide-by-2) at this
   corner: every band code at VCTRL = 0.9 V, then the code nearest the target (nearest of two in
   log frequency, as the band search ends) at five control voltages. The preset VCTRL is where
   that code's curve meets N x f_REF (log-linear interpolation between the bracketing points).
2. The whole PLL (ip/pll.sp with every block as transistors) from that band code and VCTRL. A
   short run with the pump off gives, at this corner, the first DIV edge after the divider and
   PFD leave reset and the reference buffer's delay; the loop run places its first reference
   edge so that DIV starts INITIAL_LAG behind REF, and runs until that phase error has settled. Figures over the last 20 reference cycles:
     tail_pp_ps    peak-to-peak REF-to-DIV phase error at the PFD's inputs
     fout_err_pct  CLKOUT frequency against N x 50 MHz / 2
     power_mw      average power from the 1.8 V supply (the whole analog IP)
   and, for the record: initial_err_ps, settle_us (from the first compared edge to the last time
   the phase error was more than 20 ps from its final value), vctrl_end_v, vctrl_preset_v, band,
   sim_wall_s.

LOOP_STANDINS (a comma list of block names) swaps blocks for the behavioural stand-ins of
benches/standins.sp; it is for closing the loop while designing, never set in a signed-off run,
and the run says so in its figures (standins = count).
Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure as m  # noqa: E402

F_REF = 50e6
N_DEFAULT = 20                 # 1000 MHz VCO, 500 MHz CLKOUT: the middle of the range
TAIL = 20                      # reference cycles the lock figures are taken over
V_POINTS = [0.5, 0.7, 0.9, 1.1, 1.3]
LF_C1_NODE = "xdut.xlf.c1t"    # the integrating capacitor's top plate inside lf
T_REL = 2e-9                   # divider and PFD leave reset
INITIAL_LAG = 0.3e-9           # the phase error the loop starts from (DIV lagging)
CELLS = ["bias", "refbuf", "pfd", "lockwin", "cp", "icorr", "lf", "ring", "presc45", "ctr",
         "div2", "outbuf"]


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/pll.toml loop)")
    return v


def split_subckts(text):
    """Subcircuit blocks of a netlist by name (each with its lines), and the lines outside them."""
    blocks, outside, cur, name = {}, [], None, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = line.split()[1].lower()
            cur = [line]
        elif low.startswith(".ends") and cur is not None:
            cur.append(line)
            blocks[name] = "\n".join(cur)
            cur = None
        elif cur is not None:
            cur.append(line)
        else:
            outside.append(line)
    if cur is not None:
        fail(f"subcircuit {name} has no .ends")
    return blocks, outside


def cells_netlist(standins):
    """The corner's cells as signoff gave them, with the listed blocks swapped for stand-ins."""
    text = open(env("SIGNOFF_NETLIST")).read()
    if not standins:
        return text
    blocks, outside = split_subckts(text)
    sb_blocks, sb_outside = split_subckts(open(os.path.join(HERE, "standins.sp")).read())
    out = [l for l in outside]
    for name, body in blocks.items():
        owner = name.split("_")[0] if name not in CELLS else name
        if owner in standins:
            continue
        out.append(body)
    out += [l for l in sb_outside if l.strip().lower().startswith(".param")]
    for s in standins:
        if s not in sb_blocks:
            fail(f"no stand-in for block {s!r} in benches/standins.sp")
        out.append(sb_blocks[s])
    return "\n".join(out)


def run_ngspice(deck_path, log_path):
    t0 = time.process_time()
    start = time.time()
    with open(log_path, "w") as log:
        r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M) or "simulation(s) aborted" in text:
        tail = "\n".join(text.splitlines()[-15:])
        fail(f"ngspice failed on {os.path.basename(deck_path)} (see {log_path}):\n{tail}")
    return time.time() - start


def wave(path):
    """A wrdata file's vectors by lower-case name. ngspice writes a breakpoint's time twice when an
    XSPICE stand-in is in the loop: the later of two equal times is kept; any other fall in time is
    still an error for measure."""
    w = {k.lower(): v for k, v in m.read_wrdata(path).items()}
    keep = np.append(w["time"][1:] != w["time"][:-1], True)
    return {k: v[keep] for k, v in w.items()}


def head(title, netlist_path):
    return [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {netlist_path}"]


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def sweep_ring(workdir, netlist_path, vdd, points):
    """VCO frequency at each (code, VCTRL): one deck, one transient per point."""
    lines = head("oscillator preset sweep", netlist_path)
    lines += [
        f"Vdd VDD 0 {vdd}",
        "xbias VDD 0 0 ib_cp ib_corr ib_ring ib_lw bias",
        "* the consumers' diodes that the ring does not use are stood in by resistors",
        "Rcp ib_cp 0 50k", "Rco ib_corr 0 50k", "Rlw ib_lw 0 50k",
        "Vc vc 0 0.9", "Rc vc vctrl 2k",
        "Vb3 b3 0 0", "Vb2 b2 0 0", "Vb1 b1 0 0", "Vb0 b0 0 0",
        f"Ven en 0 {vdd}",
        "xring VDD 0 vctrl ib_ring b3 b2 b1 b0 en vco ring",
        "* its loads in the PLL: the prescaler and the divide-by-2",
        f"Vrst rst 0 {vdd}",
        "xpre VDD 0 vco 0 rst pre presc45", "Cpre pre 0 5f",
        "xd2 VDD 0 vco rst o2 o2b div2", "Co2 o2 0 5f",
        ".options method=trap",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for i, (code, v) in enumerate(points):
        b = bits(code, 4)
        lines += [f"alter Vb3 dc = {b[0] * vdd}", f"alter Vb2 dc = {b[1] * vdd}",
                  f"alter Vb1 dc = {b[2] * vdd}", f"alter Vb0 dc = {b[3] * vdd}",
                  f"alter Vc dc = {v}",
                  "tran 10p 30n 0 10p",
                  f"wrdata sweep_{i}.txt v(vco)"]
    lines += [".endc", ".end"]
    deck = os.path.join(workdir, "sweep.sp")
    open(deck, "w").write("\n".join(lines) + "\n")
    run_ngspice(deck, os.path.join(workdir, "sweep.log"))
    freqs = []
    for i, (code, v) in enumerate(points):
        w = wave(os.path.join(workdir, f"sweep_{i}.txt"))
        t, x = w["time"], w["v(vco)"]
        keep = t > 10e-9                       # start-up settled
        freqs.append(m.frequency(t[keep], x[keep], vdd / 2))
    return freqs


def preset(workdir, netlist_path, vdd, n, ring_standin):
    target = n * F_REF
    if ring_standin:
        return 0, 0.9, {"f0": target}
    f09 = sweep_ring(workdir, netlist_path, vdd, [(c, 0.9) for c in range(16)])
    for c, f in enumerate(f09):
        print(f"preset_f09_mhz = {f / 1e6:.2f}")
    code = int(np.argmin([abs(math.log(f / target)) for f in f09]))
    fv = sweep_ring(workdir, netlist_path, vdd, [(code, v) for v in V_POINTS])
    lf = np.log(np.array(fv))
    if not np.all(np.diff(lf) > 0):
        fail(f"band {code}: frequency is not rising with VCTRL: {[round(f / 1e6, 1) for f in fv]} MHz")
    lt = math.log(target)
    if not lf[0] <= lt <= lf[-1]:
        fail(f"band {code} spans {fv[0] / 1e6:.1f}..{fv[-1] / 1e6:.1f} MHz over the window: "
             f"{target / 1e6:.0f} MHz is outside it")
    vstar = float(np.interp(lt, lf, V_POINTS))
    return code, vstar, {}


def pll_deck(workdir, netlist_path, vdd, n, code, vstar, sb, name, t_ref0, tstop, tmax, cp_en, probes):
    """The whole PLL from band code and preset VCTRL, the divider and PFD released at T_REL."""
    b = bits(code, 4)
    nb = bits(n, 5)
    lines = head(f"whole PLL, {name}", netlist_path)
    lines += [f".include {os.path.join(ROOT, 'ip', 'pll.sp')}"]
    if sb:
        lines += [f".param sb_f0={sb['f0']} sb_n={n}"]
    lines += [
        f"Vdd VDD 0 {vdd}",
        "* reference: 50 MHz from a 50 ohm source with 200 ps edges",
        f"Vref refs 0 PULSE(0 {vdd} {t_ref0:.5g} 200p 200p 9.8n 20n)",
        "Rref refs REF_IN 50",
        "* control inputs from the logic, each through 1 kOhm",
    ]
    ctl = {"BAND3": b[0], "BAND2": b[1], "BAND1": b[2], "BAND0": b[3],
           "N4": nb[0], "N3": nb[1], "N2": nb[2], "N1": nb[3], "N0": nb[4],
           "VCO_EN": 1, "CP_EN": cp_en, "VC_SET": 0, "C1_ISO": 0}
    for k, val in ctl.items():
        lines += [f"V{k} s{k} 0 {val * vdd}", f"R{k} s{k} {k} 1k"]
    lines += [
        "* divider and PFD released before the first reference edge",
        f"Vrst sDIV_RSTN 0 PWL(0 0 {T_REL:.4g} 0 {T_REL + 100e-12:.4g} {vdd})",
        "RDIV_RSTN sDIV_RSTN DIV_RSTN 1k",
        "xdut VDD 0 REF_IN CLKOUT DIV PHERR BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0 VCO_EN CP_EN",
        "+ DIV_RSTN VC_SET C1_ISO pll",
        "* loads: the fabric's 100 fF on CLKOUT, a logic input on DIV and PHERR",
        "Cclk CLKOUT 0 100f", "Cdiv DIV 0 5f", "Cph PHERR 0 5f",
        f".ic v(xdut.vctrl)={vstar:.4f} v({LF_C1_NODE})={vstar:.4f}",
        ".options method=trap",
        f".save {' '.join(probes)}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {tmax:.3g} {tstop:.4g} 0 {tmax:.3g}",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc", ".end",
    ]
    deck = os.path.join(workdir, f"{name}.sp")
    open(deck, "w").write("\n".join(lines) + "\n")
    return deck


def start_timing(workdir, netlist_path, vdd, n, code, vstar, sb, tmax):
    """First reference edge for the loop run, so that DIV starts INITIAL_LAG behind REF.

    The same PLL with the pump off (CP_EN low) and one reference edge at T_PROBE: the first DIV
    rising edge after release and the reference buffer's delay, at this corner. The loop run then
    puts its first reference edge where REF reaches the PFD INITIAL_LAG before that DIV edge.
    """
    t_probe = 6e-9
    deck = pll_deck(workdir, netlist_path, vdd, n, code, vstar, sb, "start", t_probe,
                    T_REL + 1 / F_REF + 8e-9, tmax, 0, ["v(xdut.ref)", "v(DIV)"])
    run_ngspice(deck, os.path.join(workdir, "start.log"))
    w = wave(os.path.join(workdir, "start.txt"))
    t = w["time"]
    ref = m.crossings(t, w["v(xdut.ref)"], vdd / 2, "rise")
    div = m.crossings(t, w["v(div)"], vdd / 2, "rise")
    div = div[div > T_REL + 0.5 / F_REF]
    if len(ref) < 1 or len(div) < 1:
        fail("the start-timing run shows no reference edge or no DIV edge after release")
    ref_delay = ref[0] - t_probe
    return div[0] - INITIAL_LAG - ref_delay, div[0] - T_REL, ref_delay


def figures(workdir, vdd, n):
    w = wave(os.path.join(workdir, "loop.txt"))
    t = w["time"]
    ref = m.crossings(t, w["v(xdut.ref)"], vdd / 2, "rise")
    div = m.crossings(t, w["v(div)"], vdd / 2, "rise")
    if len(div) < TAIL + 2:
        fail(f"only {len(div)} DIV edges: the divider or the ring did not run")
    ref = ref[(ref > div[0] - 10e-9) & (ref < t[-1] - 10e-9)]
    err = m.phase_errors(ref, div)
    clk = m.crossings(t, w["v(clkout)"], vdd / 2, "rise")
    t_tail = ref[-TAIL]
    clk_tail = clk[clk >= t_tail]
    n_clk = len(clk_tail) - 1
    fout_err = m.freq_error_pct(clk_tail, n * F_REF / 2, n_clk)
    sel = t >= t_tail
    p = -vdd * np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    away = np.abs(err - err[-1]) > 20e-12
    last_out = int(np.nonzero(away)[0][-1]) + 1 if away.any() else 0
    return {
        "tail_pp_ps": m.tail_pp(err, TAIL) * 1e12,
        "settle_us": (ref[min(last_out, len(ref) - 1)] - ref[0]) * 1e6,
        "fout_err_pct": fout_err,
        "power_mw": p * 1e3,
        "initial_err_ps": err[0] * 1e12,
        "vctrl_end_v": float(w["v(xdut.vctrl)"][-1]),
    }, err, ref


def main():
    workdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("LOOP_N", N_DEFAULT))
    tstop = float(os.environ.get("LOOP_TSTOP", "1.6e-6"))
    tmax = float(os.environ.get("LOOP_TMAX", "20e-12"))
    standins = [s for s in os.environ.get("LOOP_STANDINS", "").split(",") if s]
    if not 16 <= n <= 24:
        fail(f"N = {n} is outside 16..24")
    netlist_path = os.path.join(workdir, "cells_loop.spice")
    open(netlist_path, "w").write(cells_netlist(standins))
    code, vstar, sb = preset(workdir, netlist_path, vdd, n, "ring" in standins)
    print(f"band = {code}")
    print(f"vctrl_preset_v = {vstar:.4f}")
    t_ref0, latency, ref_delay = start_timing(workdir, netlist_path, vdd, n, code, vstar, sb, tmax)
    print(f"div_first_edge_ns = {latency * 1e9:.3f}")
    print(f"refbuf_delay_ps = {ref_delay * 1e12:.1f}")
    deck = pll_deck(workdir, netlist_path, vdd, n, code, vstar, sb, "loop", t_ref0, tstop, tmax, 1,
                    ["v(xdut.ref)", "v(DIV)", "v(CLKOUT)", "v(xdut.vctrl)", "i(Vdd)"])
    wall = run_ngspice(deck, os.path.join(workdir, "loop.log"))
    figs, err, ref = figures(workdir, vdd, n)
    np.savetxt(os.path.join(workdir, "phase_error.txt"), np.column_stack([ref, err]),
               header="ref_edge_s div_minus_ref_s")
    print(f"standins = {len(standins)}")
    print(f"n = {n}")
    print(f"sim_wall_s = {wall:.0f}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")


if __name__ == "__main__":
    main()
