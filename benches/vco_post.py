"""Oscillator bench figures from the waveforms benches/vco.sp wrote in $SIGNOFF_DIR.

Prints, one value a line: f_mhz (VCO frequency) for every band code and control voltage,
kvco_per_v (Kvco/f, from the points 20 mV either side) for every code at 0.5, 0.9 and 1.3 V,
fout_min_mhz (output, VCO/2, at code 15 and 0.5 V), fout_max_mhz (output at code 0 and
1.3 V), overlap_pct for each of the 15 adjacent band pairs, vdd_drift_pct (frequency change
from 0.95 to 1.05 of the supply, code 7, 0.9 V, against the mean of the two) and
ring_power_mw (ring and its buffer, code 7, 0.9 V). It also writes f_table.txt there.
Exits non-zero with a message when a waveform is missing or can't be measured.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

CODES = range(16)
CENTRES = (0.5, 0.9, 1.3)
DV = 0.02
SKIP = 3          # start-up edges left out of every frequency


def fail(msg):
    print(f"vco_post: {msg}", file=sys.stderr)
    sys.exit(1)


def vfmt(v):
    # the deck names its files by the control voltage as ngspice prints it
    return f"{v:.2f}"


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is missing or not a number")

    def freq(name, supply=vdd):
        w = measure.read_wrdata(os.path.join(run, name))
        if "time" not in w or "v(out)" not in {k.lower() for k in w}:
            raise measure.MeasureError(f"{name}: needs time and v(out)")
        vout = w[[k for k in w if k.lower() == "v(out)"][0]]
        return measure.frequency(w["time"], vout, supply / 2, skip_edges=SKIP)

    try:
        f = {}
        for c in CODES:
            for vc in CENTRES:
                for v in (vc - DV, vc, vc + DV):
                    f[c, round(v, 2)] = freq(f"fo_c{c}_v{vfmt(v)}.txt")
        f_lo = [f[c, 0.5] for c in CODES]
        f_hi = [f[c, 1.3] for c in CODES]
        overlap = measure.overlap_pct(f_lo, f_hi)
        f_m = freq("fo_vdd0.95.txt", 0.95 * vdd)
        f_p = freq("fo_vdd1.05.txt", 1.05 * vdd)
        pw = measure.read_wrdata(os.path.join(run, "pw_c7.txt"))
        ikey = [k for k in pw if k.lower() == "i(vring)"]
        okey = [k for k in pw if k.lower() == "v(out)"]
        if not ikey or not okey:
            raise measure.MeasureError("pw_c7.txt: needs v(out) and i(vring)")
        t, i = pw["time"], pw[ikey[0]]
        e = measure.crossings(t, pw[okey[0]], vdd / 2, "rise")[SKIP:]
        if len(e) < 3:
            raise measure.MeasureError("pw_c7.txt: fewer than three edges after start-up")
        m = (t >= e[0]) & (t <= e[-1])
        # supply current averaged over whole cycles (trapezoid over the non-uniform steps)
        i_avg = -np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])
        p_mw = 1e3 * vdd * i_avg
    except measure.MeasureError as err:
        fail(str(err))

    for c in CODES:
        for vc in CENTRES:
            for v in (vc - DV, vc, vc + DV):
                print(f"f_mhz = {f[c, round(v, 2)] / 1e6:.2f}")
    for c in CODES:
        for vc in CENTRES:
            k = (f[c, round(vc + DV, 2)] - f[c, round(vc - DV, 2)]) / (2 * DV) / f[c, round(vc, 2)]
            print(f"kvco_per_v = {k:.4f}")
    print(f"fout_min_mhz = {f[15, 0.5] / 2e6:.2f}")
    print(f"fout_max_mhz = {f[0, 1.3] / 2e6:.2f}")
    for o in overlap:
        print(f"overlap_pct = {o:.2f}")
    print(f"vdd_drift_pct = {100 * (f_p - f_m) / ((f_p + f_m) / 2):.3f}")
    print(f"ring_power_mw = {p_mw:.3f}")

    with open(os.path.join(run, "f_table.txt"), "w") as out:
        out.write("# VCO frequency (MHz) by band code and VCTRL; Kvco/f (1/V) at 0.5, 0.9, 1.3 V\n")
        out.write("code " + " ".join(f"{vc:>8.2f}" for vc in CENTRES) + "   kvco/f@0.5 @0.9 @1.3\n")
        for c in CODES:
            ks = [(f[c, round(vc + DV, 2)] - f[c, round(vc - DV, 2)]) / (2 * DV) / f[c, round(vc, 2)]
                  for vc in CENTRES]
            out.write(f"{c:4d} " + " ".join(f"{f[c, vc] / 1e6:8.1f}" for vc in CENTRES)
                      + "   " + " ".join(f"{k:.3f}" for k in ks) + "\n")


if __name__ == "__main__":
    main()
