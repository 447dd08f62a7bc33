#!/usr/bin/env python3
"""Pump bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

T_REF = 20e-9
T_FIRST = 10e-9           # first REF rising edge
PERIODS = {-100: 2, -40: 3, 0: 4, 40: 5, 100: 6}   # offset (ps) -> period measured
SETTLE = (1, 4)           # two periods at one offset: their charges agree once settled
# Periods 1 and 4 differ by the dummy node's memory of the offsets between them as well as by
# settling: 1.5 ps in one tt mismatch sample, 1% of the static phase error row.
SETTLE_TOL = 3e-12        # charge difference over the pump current, as a phase error (s)
VCTRLS = [("0.9", "09"), ("0.5", "05"), ("0.7", "07"), ("1.1", "11"), ("1.3", "13")]


def fail(msg):
    print(f"pump_post: {msg}", file=sys.stderr)
    sys.exit(1)


def charge_in(t, i, t_edge, path):
    """Charge over the period from 5 ns before a REF edge."""
    a, b = t_edge - 5e-9, t_edge + 15e-9
    if t[0] > a or t[-1] < b:
        raise m.MeasureError(f"{path}: the record does not cover {a:.3g}..{b:.3g} s")
    sel = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[sel], [b]))
    ii = np.interp(tt, t, i)
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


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
        offs.append(float(d[0] - r[0]))
        charges.append(charge_in(t, w["i(VCT)"], t_edge, path))
    offs = np.array(offs)
    q = np.array(charges)
    q_early = charge_in(t, w["i(VCT)"], T_FIRST + SETTLE[0] * T_REF, path)
    q_late = charge_in(t, w["i(VCT)"], T_FIRST + SETTLE[1] * T_REF, path)
    if np.any(np.diff(q) <= 0):
        raise m.MeasureError(f"{path}: charge does not rise with DIV lag: {q * 1e15} fC "
                             "(pump not steering, or a sign swapped)")
    spe = m.zero_crossing(offs, q)
    i_up = (q[4] - q[3]) / (offs[4] - offs[3])
    i_dn = (q[1] - q[0]) / (offs[1] - offs[0])
    settle = (q_late - q_early) / (0.5 * (i_up + i_dn))
    if abs(settle) > SETTLE_TOL:
        raise m.MeasureError(f"{path}: not settled: periods {SETTLE[0]} and {SETTLE[1]} at one offset differ "
                             f"by {(q_late - q_early) * 1e15:.4f} fC, {settle * 1e12:.2f} ps of phase error")
    return spe, 0.5 * (i_up + i_dn), i_up, i_dn, offs, q, settle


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
    # one value a sample for each 3-sigma row
    spe = {v: r[0] for v, r in res}
    print(f"spe_low_ps = {spe['0.5'] * 1e12:.2f}")
    print(f"spe_centre_ps = {spe['0.9'] * 1e12:.2f}")
    print(f"spe_high_ps = {spe['1.3'] * 1e12:.2f}")
    for v, r in res:
        print(f"icp_ua = {r[1] * 1e6:.3f}")
    for v, r in res:
        print(f"icp_r_v = {r[1] * r_filt:.4f}")
    print(f"settle_ps = {max(abs(r[6]) for _, r in res) * 1e12:.3f}")


if __name__ == "__main__":
    main()
