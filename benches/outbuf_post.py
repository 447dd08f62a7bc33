#!/usr/bin/env python3
"""Output buffer bench figures."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402
import numpy as np  # noqa: E402

T_SKIP = 6e-9      # reset release at 1.1 ns plus start-up: judge only whole later cycles
SETTLE_TOL = 0.05  # duty points between the record's halves; the samples spread about 0.2


def one(path, fin_hz):
    w = measure.read_wrdata(path)
    for k in ('time', 'v(clkout)', 'v(vdd)', 'id2', 'iob'):
        if k not in w:
            raise measure.MeasureError(f'{path}: no vector {k}')
    t = w['time']
    keep = t >= T_SKIP
    if keep.sum() < 100:
        raise measure.MeasureError(f'{path}: simulation ends before {T_SKIP * 1e9:.0f} ns')
    vdd = float(w['v(vdd)'][-1])
    t, v = t[keep], w['v(clkout)'][keep]
    duty = measure.duty_pct(t, v, 0.5 * vdd)
    # check settling: both halves of the record agree
    r = measure.crossings(t, v, 0.5 * vdd, 'rise')
    mid = r[len(r) // 2]
    early = measure.duty_pct(t[t <= mid], v[t <= mid], 0.5 * vdd)
    late = measure.duty_pct(t[t >= mid], v[t >= mid], 0.5 * vdd)
    if abs(late - early) > SETTLE_TOL:
        raise measure.MeasureError(f'{path}: duty {early:.3f}% then {late:.3f}%: not settled after '
                                   f'{T_SKIP * 1e9:.0f} ns')
    fout = measure.frequency(t, v, 0.5 * vdd)
    if abs(fout / (fin_hz / 2) - 1) > 0.01:
        raise measure.MeasureError(f'{path}: output at {fout / 1e6:.1f} MHz, not {fin_hz / 2e6:.0f} MHz')
    r = measure.crossings(t, v, 0.5 * vdd, 'rise')
    span = (t >= r[0]) & (t <= r[-1])
    p_d2 = vdd * np.trapezoid(w['id2'][keep][span], t[span]) / (r[-1] - r[0])
    p_ob = vdd * np.trapezoid(w['iob'][keep][span], t[span]) / (r[-1] - r[0])
    return duty, fout, p_d2, p_ob


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    res = []
    try:
        for fin in (1200, 1000, 800):
            res.append(one(os.path.join(run, f'duty_{fin}.txt'), fin * 1e6))
    except measure.MeasureError as e:
        print(f'outbuf_post: {e}', file=sys.stderr)
        return 1
    for duty, _, _, _ in res:
        print(f'duty_pct = {duty:.3f}')
    # one value a sample for each 3-sigma row
    for fout, (duty, _, _, _) in zip((600, 500, 400), res):
        print(f'duty_{fout}_pct = {duty:.3f}')
    for _, fout, _, _ in res:
        print(f'fout_mhz = {fout / 1e6:.2f}')
    for _, _, p_d2, p_ob in res:
        print(f'div2_power_uw = {p_d2 * 1e6:.1f}')
        print(f'outbuf_power_uw = {p_ob * 1e6:.1f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
