#!/usr/bin/env python3
"""Reference spur bench figures."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

F_REF = 50e6
VOLTS = [0.5, 0.9, 1.3]
DV = 0.02
Q_WINDOW = (25e-9, 45e-9)
Q_LATE = (45e-9, 65e-9)        # the period after: the same offset, so the same charge once settled
RIPPLE_START, RIPPLE_PERIODS = 60e-9, 3   # VCTRL released at 0: C2 and C1 share through R first
T_START = 3e-9                 # ring start-up before its periods are measured
F_TOL = 5e-4                   # ring frequency over four periods against one period earlier
Z_TOL = 1e-12                  # zero-charge offset: deck against post, and period against period
RIPPLE_TOL = 0.05              # largest over least ripple of the periods, less one
# Solver floor: the same circuit with its extracted elements in another order read periods 2.9 uV
# apart at 0.5 V; a spread under this is taken as the solver's and the largest period is reported.
RIPPLE_FLOOR = 5e-6


def fail(msg):
    print(f"spur_post: {msg}", file=sys.stderr)
    sys.exit(1)


def need(w, path, keys):
    for key in keys:
        if key not in w:
            raise m.MeasureError(f"{path}: no column {key}")


def charge(w, key, a, b, path):
    t = w["time"]
    if t[0] > a or t[-1] < b:
        raise m.MeasureError(f"{path}: the record does not cover {a:.3g}..{b:.3g} s")
    sel = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[sel], [b]))
    ii = np.interp(tt, t, w[key])
    if not np.all(np.isfinite(ii)):
        raise m.MeasureError(f"{path}: {key} is not finite")
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def deck_offsets(path):
    """The zero-charge offset that the deck applied in run c at each control voltage, from its log."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        raise m.MeasureError(f"{path}: no deck log")
    found = re.findall(r"spur: zero-charge offset at (\S+) V \(s\):\s+(\S+)", text)
    z = {}
    for v, x in found:
        try:
            v, x = float(v), float(x)
        except ValueError:
            raise m.MeasureError(f"{path}: zero-charge offset {x!r} at {v!r} V is not a number")
        if v in z:
            raise m.MeasureError(f"{path}: two zero-charge offsets at {v} V")
        z[v] = x
    missing = [v for v in VOLTS if v not in z]
    if missing:
        raise m.MeasureError(f"{path}: no zero-charge offset at {missing} V")
    return z


def ring_f(w, key):
    v = w[key]
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < 1.0:
        raise m.MeasureError(f"ring output {key} swings {hi - lo:.3f} V: not running")
    # the /2 and /4 loads make alternate periods unequal: four whole periods after the start
    f, drift, e0, _ = m.settled_frequency(w["time"], v, 0.5 * (lo + hi), w["time"][0], w["time"][-1],
                                          group=2, periods=4, skip_edges=2, drift_by="shift")
    if e0 < T_START:
        raise m.MeasureError(f"ring output {key}: the run ends before four whole periods after "
                             f"{T_START * 1e9:.0f} ns")
    if abs(drift) > F_TOL:
        raise m.MeasureError(f"ring output {key}: not settled: frequency over its last four periods moved "
                             f"{100 * drift:+.4f}% from one period earlier")
    return f


def one_voltage(d, v, z_deck):
    """Spur at one control voltage from its five runs: (v, z, ripple, Kvco, f, dBc, settling)."""
    files = {x: os.path.join(d, f"spur_{x}_{v}.txt") for x in "abcde"}
    w = {x: m.read_wrdata(p) for x, p in files.items()}
    for x in "ab":
        need(w[x], files[x], ["time", "i(VH)"])
    need(w["c"], files["c"], ["time", "VCTRL"])
    for x in "de":
        need(w[x], files[x], ["time", "VCO"])
    z = {}
    for win in (Q_WINDOW, Q_LATE):
        qa = charge(w["a"], "i(VH)", *win, files["a"])
        qb = charge(w["b"], "i(VH)", *win, files["b"])
        if qb <= qa:
            raise m.MeasureError(f"V = {v}: charge {qa * 1e15:.3f} fC at DIV -40 ps and {qb * 1e15:.3f} fC "
                                 "at +40 ps does not rise with DIV lag")
        z[win] = -40e-12 + 80e-12 * (-qa) / (qb - qa)
    z, z_late = z[Q_WINDOW], z[Q_LATE]
    if abs(z_late - z) > Z_TOL:
        raise m.MeasureError(f"V = {v}: not settled: zero-charge offset {z * 1e12:.2f} ps, then "
                             f"{z_late * 1e12:.2f} ps a period later")
    if abs(z - z_deck) > Z_TOL:
        raise m.MeasureError(f"V = {v}: the deck set DIV at {z_deck * 1e12:.2f} ps, the charges "
                             f"give {z * 1e12:.2f} ps")
    a, each = m.periodic_ripple(w["c"]["time"], w["c"]["VCTRL"], F_REF, RIPPLE_START, RIPPLE_PERIODS)
    spread = max(each) / min(each) - 1
    if spread > RIPPLE_TOL:
        if max(each) - min(each) > RIPPLE_FLOOR:
            raise m.MeasureError(f"V = {v}: not settled: ripple {a * 1e6:.2f} uV over the window, "
                                 f"{', '.join(f'{x * 1e6:.2f}' for x in each)} uV period by period")
        print(f"* VCTRL {v} V: periods {', '.join(f'{x * 1e6:.2f}' for x in each)} uV differ by under "
              f"{RIPPLE_FLOOR * 1e6:.0f} uV, the solver's floor: the largest is taken")
        a = max(each)
    f_lo = ring_f(w["d"], "VCO")
    f_hi = ring_f(w["e"], "VCO")
    kvco = (f_hi - f_lo) / (2 * DV)
    if kvco <= 0:
        raise m.MeasureError(f"V = {v}: ring frequency {f_lo / 1e6:.2f} -> {f_hi / 1e6:.2f} MHz does "
                             "not rise with VCTRL")
    return v, z, a, kvco, 0.5 * (f_lo + f_hi), m.spur_dbc(a, kvco, F_REF), (abs(z_late - z), spread)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        z_deck = deck_offsets(os.path.join(d, "run.log"))
        rows = [one_voltage(d, v, z_deck[v]) for v in VOLTS]
    except m.MeasureError as e:
        fail(str(e))
    for v, z, a, kvco, f, s, _ in rows:
        print(f"* VCTRL {v} V: zero-charge offset {z * 1e12:.1f} ps, ripple {a * 1e6:.2f} uV at 50 MHz, "
              f"f {f / 1e6:.1f} MHz, Kvco {kvco / 1e6:.1f} MHz/V")
    for r in rows:
        print(f"spur_dbc = {r[5]:.2f}")
    for r in rows:
        print(f"kvco_per_v = {r[3] / r[4]:.4f}")
    for r in rows:
        print(f"ripple_uv = {r[2] * 1e6:.3f}")
    print(f"settle_ps = {max(r[6][0] for r in rows) * 1e12:.3f}")
    print(f"ripple_spread_pct = {100 * max(r[6][1] for r in rows):.2f}")


if __name__ == "__main__":
    main()
