#!/usr/bin/env python3
"""Prescaler bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

MOD_SKIP_OUT = 2      # output periods ignored at the chirp's start (reset release, settling)


def count_cycles(ck_rise, out_rise, latency=None):
    """Input rising edges in each output period.

    Each output edge is traced back to the input edge that caused it: the input edge
    nearest to (output edge - latency), the latency taken as the median delay from the
    last input edge before each of the first five output edges.  Under a chirp the
    output's delay is fixed in time but grows in input cycles, so counting raw input
    edges between output edges would add a false cycle where that delay passes a whole
    period; tracing back does not (a latency wrong by whole periods cancels in the
    differences).  Without a chirp (latency=0) this is the plain count.
    """
    ck_rise = np.asarray(ck_rise)
    out_rise = np.asarray(out_rise)
    if len(out_rise) < 2 or len(ck_rise) < 2:
        raise measure.MeasureError(f'need two output and two input edges, found {len(out_rise)} and {len(ck_rise)}')
    if latency is None:
        first = out_rise[:5]
        prev = np.searchsorted(ck_rise, first) - 1
        if prev.min() < 0:
            raise measure.MeasureError('an output edge comes before any input edge')
        delay = first - ck_rise[prev]
        # Unwrap delays that straddle an input edge before the median (0.003 and 0.997 of a period).
        period = float(np.median(np.diff(ck_rise)))
        delay = delay[0] + np.mod(delay - delay[0] + period / 2, period) - period / 2
        latency = float(np.median(delay))
    ref = out_rise - latency
    idx = np.searchsorted(ck_rise, ref)
    idx = np.clip(idx, 1, len(ck_rise) - 1)
    nearer = np.where(np.abs(ck_rise[idx - 1] - ref) <= np.abs(ck_rise[idx] - ref), idx - 1, idx)
    return np.diff(nearer)


def load(run, name, keys):
    w = measure.read_wrdata(os.path.join(run, name))
    for k in keys:
        if k not in w:
            raise measure.MeasureError(f'{name}: no vector {k}')
    return w


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    try:
        w = load(run, 'ring.txt', ('time', 'v(VCO)', 'v(VDD)'))
        vh = 0.5 * float(w['v(VDD)'][-1])
        t = w['time']
        keep = t > 2e-9
        fr = measure.frequency(t[keep], w['v(VCO)'][keep], vh, skip_edges=2)

        w = load(run, 'chirp.txt', ('time', 'v(ck4)', 'v(ck5)', 'v(o4)', 'v(o5)', 'v(vdd)'))
        t = w['time']
        fmax = []
        for ck, out, m in (('v(ck4)', 'v(o4)', 4), ('v(ck5)', 'v(o5)', 5)):
            ckr = measure.crossings(t, w[ck], vh, 'rise')
            outr = measure.crossings(t, w[out], vh, 'rise')[MOD_SKIP_OUT:]
            if len(outr) < 10:
                raise measure.MeasureError(f'chirp.txt: {out} has {len(outr)} edges: the /{m} never ran')
            n = count_cycles(ckr, outr)
            f_per = n / np.diff(outr)
            bad = np.nonzero(n != m)[0]
            if len(bad) == 0:
                fmax.append(float(f_per[-1]))       # correct over the whole chirp
            elif bad[0] == 0:
                raise measure.MeasureError(f'/{m} wrong in its first period, at {f_per[0] / 1e6:.0f} MHz')
            else:
                fmax.append(float(f_per[bad[0] - 1]))  # last correct period before the first wrong one
        f_ok = min(fmax)

        errs = []
        for nn in range(16, 25):
            w = load(run, f'mod_{nn}.txt', ('time', 'v(ckm)', 'v(div)', 'v(vdd)'))
            vhm = 0.5 * float(w['v(vdd)'][-1])
            ckr = measure.crossings(w['time'], w['v(ckm)'], vhm, 'rise')
            dvr = measure.crossings(w['time'], w['v(div)'], vhm, 'rise')
            if len(dvr) < 4:
                raise measure.MeasureError(f'mod_{nn}.txt: {len(dvr)} DIV edges, need 4 (three periods)')
            c = count_cycles(ckr, dvr[:4]) - nn
            errs.append(int(c[np.argmax(np.abs(c))]))
    except measure.MeasureError as e:
        print(f'presc_post: {e}', file=sys.stderr)
        return 1
    print(f'ring_fmax_mhz = {fr / 1e6:.1f}')
    print(f'presc_fmax_mhz = {f_ok / 1e6:.1f}')
    print(f'headroom_pct = {100 * (f_ok / fr - 1):.1f}')
    for e in errs:
        print(f'modulus_err = {e}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
