#!/usr/bin/env python3
"""Divider start bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

SWEEP_MIN = 5          # releases a phase sweep needs
GAP_MAX = 0.4          # widest gap between release phases a sweep may leave (VCO periods)
N_MAIN = 20            # the N whose releases sweep the VCO period
N_BITS = ('v(n4)', 'v(n3)', 'v(n2)', 'v(n1)', 'v(n0)')


def first_edges(t, rstn, div, vco, level):
    """One row per release of the reset: release time, first DIV edge, VCO period, phase.

    The release is the reset's rising crossing; its first DIV edge is the first rising
    crossing of DIV after it and before the reset falls again. The VCO period is the
    median over the periods between the two; the phase is how far the release comes
    after the last VCO rising edge before it, in periods.
    """
    rel = measure.crossings(t, rstn, level, 'rise')
    back = measure.crossings(t, rstn, level, 'fall')
    divr = measure.crossings(t, div, level, 'rise')
    vcor = measure.crossings(t, vco, level, 'rise')
    if len(rel) == 0:
        raise measure.MeasureError('the reset is never released')
    rows = []
    for k, r in enumerate(rel):
        later = back[back > r]
        end = later[0] if len(later) else t[-1]
        edges = divr[(divr > r) & (divr < end)]
        if len(edges) == 0:
            raise measure.MeasureError(f'release {k} at {r * 1e9:.3f} ns: no DIV edge before the reset falls again')
        first = edges[0]
        before = vcor[vcor <= r]
        during = vcor[(vcor > r) & (vcor <= first)]
        if len(before) == 0 or len(during) < 3:
            raise measure.MeasureError(f'release {k} at {r * 1e9:.3f} ns: the VCO is not running around it')
        period = float(np.median(np.diff(np.concatenate(([before[-1]], during)))))
        rows.append((r, first, period, (r - before[-1]) / period))
    return np.array(rows)


def widest_gap(phases):
    """Widest gap between phases on the unit circle (in periods)."""
    p = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(p) == 0:
        raise measure.MeasureError('no phases')
    gaps = np.diff(np.concatenate((p, [p[0] + 1.0])))
    return float(gaps.max())


def modulus_at(t, bits, times, level):
    """N read from the ratio bits (MSB first) at each time."""
    out = []
    for x in times:
        i = int(np.searchsorted(t, x))
        i = min(max(i, 0), len(t) - 1)
        out.append(sum((1 << (len(bits) - 1 - j)) for j, b in enumerate(bits) if b[i] > level))
    return np.array(out)


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    try:
        w = measure.read_wrdata(os.path.join(run, 'divstart.txt'))
        for k in ('time', 'v(vco)', 'v(div)', 'v(rstn)', 'v(vdd)') + N_BITS:
            if k not in w:
                raise measure.MeasureError(f'divstart.txt: no vector {k}')
        t = w['time']
        vh = 0.5 * float(w['v(vdd)'][-1])
        rows = first_edges(t, w['v(rstn)'], w['v(div)'], w['v(vco)'], vh)
        nn = modulus_at(t, [w[b] for b in N_BITS], rows[:, 0], vh)
        bad = [n for n in nn if not 16 <= n <= 24]
        if bad:
            raise measure.MeasureError(f'N read at a release is {bad[0]}, outside 16..24')
        cycles = (rows[:, 1] - rows[:, 0]) / rows[:, 2]
        main_sel = nn == N_MAIN
        if main_sel.sum() < SWEEP_MIN:
            raise measure.MeasureError(f'{main_sel.sum()} releases at N = {N_MAIN}, need {SWEEP_MIN}')
        gap = widest_gap(rows[main_sel, 3])
        if gap > GAP_MAX:
            raise measure.MeasureError(f'the releases at N = {N_MAIN} leave a gap of {gap:.2f} VCO '
                                       f'periods: they do not sweep the period')
    except measure.MeasureError as e:
        print(f'divstart_post: {e}', file=sys.stderr)
        return 1
    for (r, first, period, phase), n, c in zip(rows, nn, cycles):
        print(f'divstart: release at {r * 1e9:.3f} ns, N = {n}, phase {phase:.2f}, '
              f'VCO period {period * 1e12:.1f} ps')
        print(f'first_edge_ns = {(first - r) * 1e9:.3f}')
        print(f'first_edge_vco_cycles = {c:.3f}')
    print(f'release_gap_vco = {gap:.3f}')
    print(f'first_edge_spread_vco = {cycles[main_sel].max() - cycles[main_sel].min():.3f}')
    print(f'first_edge_mean_vco = {cycles[main_sel].mean():.3f}')
    print(f'first_edge_offset_vco = {cycles[main_sel].mean() - N_MAIN / 2:.3f}')
    for n in sorted(set(nn.tolist()) - {N_MAIN}):
        sel = nn == n
        print(f'first_edge_offset_n{n}_vco = {cycles[sel].mean() - n / 2:.3f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
