"""Oscillator bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

CODES = range(16)
CENTRES = (0.5, 0.9, 1.3)
LEVELS = list(CENTRES)


def fail(msg):
    print(f"vco_post: {msg}", file=sys.stderr)
    sys.exit(1)


def column(w, name, path):
    keys = [k for k in w if k.lower() == name]
    if not keys:
        raise measure.MeasureError(f"{path}: no vector {name}")
    return w[keys[0]]


def point(path, supply):
    """Frequency, drift and the edges used in one run's last periods."""
    return measure.ring_run(path, supply)


def kvco_over_f(freqs, volts=CENTRES):
    """Kvco/f at each control voltage: the slope of the parabola of ln f through the points
    (three runs a band instead of nine keep the drawn ring's bench within minutes)."""
    a = np.polyfit(np.asarray(volts), np.log(np.asarray(freqs, float)), 2)
    return [float(2 * a[0] * v + a[1]) for v in volts]


def vfmt(v):
    # the deck names its files by the control voltage as ngspice prints it
    return f"{v:.2f}"


def main():
    try:
        run, vdd = measure.run_env()
    except measure.MeasureError as err:
        fail(str(err))

    try:
        f, drifts = {}, []
        for c in CODES:
            for v in LEVELS:
                w, f[c, v], dr, e0, e1 = point(os.path.join(run, f"fo_c{c}_v{vfmt(v)}.txt"), vdd)
                drifts.append(dr)
                if (c, v) == (7, 0.9):
                    # ring power: supply current over the whole periods used
                    t, i = w["time"], column(w, "i(vring)", "fo_c7_v0.90.txt")
                    m = (t > e0) & (t < e1)
                    tt = np.concatenate(([e0], t[m], [e1]))
                    p_mw = -1e3 * vdd * np.trapezoid(np.interp(tt, t, i), tt) / (e1 - e0)
        f_lo = [f[c, 0.5] for c in CODES]
        f_hi = [f[c, 1.3] for c in CODES]
        overlap = measure.overlap_pct(f_lo, f_hi)
        _, f_m, dr_m, _, _ = point(os.path.join(run, "fo_vdd0.95.txt"), 0.95 * vdd)
        _, f_p, dr_p, _, _ = point(os.path.join(run, "fo_vdd1.05.txt"), 1.05 * vdd)
        drifts += [dr_m, dr_p]
    except measure.MeasureError as err:
        fail(str(err))

    for c in CODES:
        for v in LEVELS:
            print(f"f_mhz = {f[c, v] / 1e6:.2f}")
    kvco = {}
    for c in CODES:
        for vc, k in zip(CENTRES, kvco_over_f([f[c, v] for v in CENTRES])):
            kvco[c, vc] = k
            print(f"kvco_per_v = {k:.4f}")
    print(f"fout_min_mhz = {f[15, 0.5] / 2e6:.2f}")
    print(f"fout_max_mhz = {f[0, 1.3] / 2e6:.2f}")
    for o in overlap:
        print(f"overlap_pct = {o:.2f}")
    # the drift budget is a magnitude: the ring may rise or fall with the supply
    print(f"vdd_drift_pct = {100 * abs(f_p - f_m) / ((f_p + f_m) / 2):.3f}")
    print(f"ring_power_mw = {p_mw:.3f}")
    print(f"settle_pct = {100 * max(abs(d) for d in drifts):.4f}")

    with open(os.path.join(run, "f_table.txt"), "w") as out:
        out.write("# VCO frequency (MHz) by band code and VCTRL; Kvco/f (1/V) at 0.5, 0.9, 1.3 V\n")
        out.write("code " + " ".join(f"{vc:>8.2f}" for vc in CENTRES) + "   kvco/f@0.5 @0.9 @1.3\n")
        for c in CODES:
            out.write(f"{c:4d} " + " ".join(f"{f[c, vc] / 1e6:8.1f}" for vc in CENTRES)
                      + "   " + " ".join(f"{kvco[c, vc]:.3f}" for vc in CENTRES) + "\n")


if __name__ == "__main__":
    main()
