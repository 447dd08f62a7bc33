#!/usr/bin/env python3
"""Post-processing of the spur bench: reference spur at the oscillator for VCTRL = 0.5, 0.9, 1.3 V.

Reads, in $SIGNOFF_DIR, what benches/spur.sp writes:
  spur_a.txt, spur_b.txt  time, i(VH1..3): hold currents with DIV 40 ps ahead (a) and behind (b)
  spur_c.txt              time, VC1..3: VCTRL free, DIV at the zero-charge offset
  spur_d.txt, spur_e.txt  time, RO1..3: the ring's output at V - 20 mV (d) and V + 20 mV (e)

For each control voltage V (copy k = 1, 2, 3):
  - the charge into VCTRL over the period around the 30 ns REF edge in runs a and b; it must rise
    with DIV lag (else the pump is not steering, or a sign is swapped), and the zero-charge
    offset (the deck's own interpolation) is shown for the record;
  - the ripple A: the 50 MHz amplitude of VCTRL over the three whole reference periods from
    20 ns to 80 ns, after removing a least-squares line (the drift from any charge left per
    period; a drift is not a 50 MHz component);
  - Kvco = (f(V + 20 mV) - f(V - 20 mV)) / 40 mV from the ring's rising edges after the first
    three;
  - spur_dbc = 20 log10(Kvco A / (2 f_ref)) (narrow-band FM; measure.spur_dbc).
Prints spur_dbc for 0.5, 0.9, 1.3 V, then kvco_per_v (Kvco/f at V, band code 7) and ripple_uv
for the record. Exits non-zero when a file is missing or garbled or a figure can't be measured.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

F_REF = 50e6
VOLTS = [0.5, 0.9, 1.3]
DV = 0.02
Q_WINDOW = (25e-9, 45e-9)
RIPPLE_WINDOW = (20e-9, 80e-9)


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


def ripple(t, v, a, b):
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 100:
        raise m.MeasureError(f"VCTRL record has {np.count_nonzero(sel)} points in {a:.3g}..{b:.3g} s")
    ts, vs = t[sel], v[sel]
    p = np.polyfit(ts - ts[0], vs, 1)
    return m.fundamental_amplitude(ts, vs - np.polyval(p, ts - ts[0]), F_REF)


def ring_f(w, key):
    v = w[key]
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < 1.0:
        raise m.MeasureError(f"ring output {key} swings {hi - lo:.3f} V: not running")
    return m.frequency(w["time"], v, 0.5 * (lo + hi), skip_edges=3)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    files = {x: os.path.join(d, f"spur_{x}.txt") for x in "abcde"}
    try:
        w = {x: m.read_wrdata(p) for x, p in files.items()}
        for x in "ab":
            need(w[x], files[x], ["time", "i(VH1)", "i(VH2)", "i(VH3)"])
        need(w["c"], files["c"], ["time", "VC1", "VC2", "VC3"])
        for x in "de":
            need(w[x], files[x], ["time", "RO1", "RO2", "RO3"])
        rows = []
        for k, v in enumerate(VOLTS, start=1):
            qa = charge(w["a"], f"i(VH{k})", *Q_WINDOW, files["a"])
            qb = charge(w["b"], f"i(VH{k})", *Q_WINDOW, files["b"])
            if qb <= qa:
                raise m.MeasureError(f"V = {v}: charge {qa * 1e15:.3f} fC at DIV -40 ps and {qb * 1e15:.3f} fC "
                                     "at +40 ps does not rise with DIV lag")
            z = -40e-12 + 80e-12 * (-qa) / (qb - qa)
            a = ripple(w["c"]["time"], w["c"][f"VC{k}"], *RIPPLE_WINDOW)
            f_lo = ring_f(w["d"], f"RO{k}")
            f_hi = ring_f(w["e"], f"RO{k}")
            kvco = (f_hi - f_lo) / (2 * DV)
            if kvco <= 0:
                raise m.MeasureError(f"V = {v}: ring frequency {f_lo / 1e6:.2f} -> {f_hi / 1e6:.2f} MHz does "
                                     "not rise with VCTRL")
            rows.append((v, z, a, kvco, 0.5 * (f_lo + f_hi), m.spur_dbc(a, kvco, F_REF)))
    except m.MeasureError as e:
        fail(str(e))
    for v, z, a, kvco, f, s in rows:
        print(f"* VCTRL {v} V: zero-charge offset {z * 1e12:.1f} ps, ripple {a * 1e6:.2f} uV at 50 MHz, "
              f"f {f / 1e6:.1f} MHz, Kvco {kvco / 1e6:.1f} MHz/V")
    for r in rows:
        print(f"spur_dbc = {r[5]:.2f}")
    for r in rows:
        print(f"kvco_per_v = {r[3] / r[4]:.4f}")
    for r in rows:
        print(f"ripple_uv = {r[2] * 1e6:.3f}")


if __name__ == "__main__":
    main()
