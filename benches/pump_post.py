#!/usr/bin/env python3
"""Post-processing of the pump bench: static phase error and pump current at each control voltage.

Reads, in $SIGNOFF_DIR, pump_r.txt (the filter resistor's copy, ohm) and pump_VV.txt for
VCTRL = 0.9, 0.5, 0.7, 1.1, 1.3 V (time, i(VCT), v(REF), v(DIV), v(UP), v(DN)), as
benches/pump.sp writes them. In each file the DIV edge is offset from the REF edge by
-100, -40, 0, +40, +100 ps, one reference period each after two settling periods.

For each offset's period: the offset actually seen at the PFD's inputs (DIV minus REF
rising edge at VDD/2) and the net charge into VCTRL over a period from 5 ns before the REF edge
(the integral of i(VCT), which the held VCTRL source absorbs). The static phase error is the
offset of zero net charge, by linear interpolation between the bracketing offsets
(measure.zero_crossing). The pump current is taken from the slopes of charge against offset
away from the kink at zero: UP current from the two positive offsets, DN current from the two
negative ones; icp_ua is their mean.

Prints spe_ps at 0.9, 0.5, 0.7, 1.1, 1.3 V, then spe_centre_ps (the 0.9 V value again, alone,
for a 3-sigma statistic, which takes one value a sample), then icp_ua and icp_r_v (pump
current x the filter resistor's copy) for each control voltage, 0.9 V first. Exits non-zero when a file is missing or garbled or a figure can't be
measured.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

T_REF = 20e-9
T_FIRST = 10e-9           # first REF rising edge
PERIODS = {-100: 2, -40: 3, 0: 4, 40: 5, 100: 6}   # offset (ps) -> period measured
VCTRLS = [("0.9", "09"), ("0.5", "05"), ("0.7", "07"), ("1.1", "11"), ("1.3", "13")]


def fail(msg):
    print(f"pump_post: {msg}", file=sys.stderr)
    sys.exit(1)


def one_voltage(path):
    w = m.read_wrdata(path)
    for key in ("time", "i(VCT)", "v(REF)", "v(DIV)"):
        if key not in w:
            raise m.MeasureError(f"{path}: no column {key}")
    t = w["time"]
    vdd = float(np.max(w["v(REF)"]))
    if not 1.5 < vdd < 2.0:
        raise m.MeasureError(f"{path}: REF swings to {vdd:.3f} V, not a 1.8 V clock")
    ref = m.crossings(t, w["v(REF)"], vdd / 2, "rise")
    div = m.crossings(t, w["v(DIV)"], vdd / 2, "rise")
    offs, charges = [], []
    for nominal, k in sorted(PERIODS.items()):
        t_edge = T_FIRST + k * T_REF
        r = ref[np.abs(ref - t_edge) < 1e-9]
        d = div[np.abs(div - t_edge) < 1e-9]
        if len(r) != 1 or len(d) != 1:
            raise m.MeasureError(f"{path}: period {k} has {len(r)} REF and {len(d)} DIV edges near {t_edge:.3g} s")
        a, b = t_edge - 5e-9, t_edge + 15e-9
        if t[0] > a or t[-1] < b:
            raise m.MeasureError(f"{path}: the record does not cover {a:.3g}..{b:.3g} s")
        sel = (t >= a) & (t <= b)
        tt = np.concatenate(([a], t[sel], [b]))
        ii = np.interp(tt, t, w["i(VCT)"])
        offs.append(float(d[0] - r[0]))
        charges.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    offs = np.array(offs)
    q = np.array(charges)
    if np.any(np.diff(q) <= 0):
        raise m.MeasureError(f"{path}: charge does not rise with DIV lag: {q * 1e15} fC "
                             "(pump not steering, or a sign swapped)")
    spe = m.zero_crossing(offs, q)
    i_up = (q[4] - q[3]) / (offs[4] - offs[3])
    i_dn = (q[1] - q[0]) / (offs[1] - offs[0])
    return spe, 0.5 * (i_up + i_dn), i_up, i_dn, offs, q


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rw = m.read_wrdata(os.path.join(d, "pump_r.txt"))
        if "rfilt" not in rw:
            raise m.MeasureError("pump_r.txt: no column rfilt")
        r_filt = float(rw["rfilt"][-1])
        if not 10e3 < r_filt < 40e3:
            raise m.MeasureError(f"pump_r.txt: filter resistor {r_filt:.4g} ohm is not near 20 kOhm")
        res = [(v, one_voltage(os.path.join(d, f"pump_{n}.txt"))) for v, n in VCTRLS]
    except m.MeasureError as e:
        fail(str(e))
    for v, r in res:
        print(f"* VCTRL {v} V: offsets {np.round(r[4] * 1e12, 1).tolist()} ps, charge "
              f"{np.round(r[5] * 1e15, 3).tolist()} fC, I_up {r[2] * 1e6:.2f} uA, I_dn {r[3] * 1e6:.2f} uA")
    print(f"* filter resistor copy: {r_filt:.1f} ohm")
    for v, r in res:
        print(f"spe_ps = {r[0] * 1e12:.2f}")
    # the window's centre once more, alone: a 3-sigma statistic takes one value a sample
    print(f"spe_centre_ps = {res[0][1][0] * 1e12:.2f}")
    for v, r in res:
        print(f"icp_ua = {r[1] * 1e6:.3f}")
    for v, r in res:
        print(f"icp_r_v = {r[1] * r_filt:.4f}")


if __name__ == "__main__":
    main()
