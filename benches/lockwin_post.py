"""Lock window bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

T_NOM = 700e-12      # the cell's stated threshold
BAND = 0.15          # offsets within 15% of it are not judged
T_RELEASE = 20e-9    # RSTN rises here in the deck
READ_AT = 0.75       # PHERR read 3/4 of a period after each REF edge
N_CYCLES = 112       # whole cycles the deck's schedule holds after the release


def fail(msg):
    print(f"lockwin_post: {msg}", file=sys.stderr)
    sys.exit(1)


def analyse(w):
    w = {k.lower(): v for k, v in w.items()}
    for name in ('time', 'v(vdd)', 'v(ref)', 'v(div)', 'v(pherr)'):
        if name not in w:
            raise measure.MeasureError(f"lockwin.txt has no vector {name!r}")
    t = w['time']
    level = float(np.median(w['v(vdd)'])) / 2
    if not 0.7 < level < 1.0:
        raise measure.MeasureError(f"supply {2 * level:.3g} V is not a 1.8 V supply")
    ref = measure.crossings(t, w['v(ref)'], level, 'rise')
    div = measure.crossings(t, w['v(div)'], level, 'rise')
    ref = ref[ref > T_RELEASE]
    if len(ref) < 10:
        raise measure.MeasureError(f"only {len(ref)} REF edges after the release")
    period = float(np.median(np.diff(ref)))
    ref = ref[ref + period < t[-1]]           # each judged cycle is whole
    if len(ref) < N_CYCLES:
        raise measure.MeasureError(f"{len(ref)} whole reference cycles after the release, the "
                                   f"schedule has {N_CYCLES}: the run stopped early")
    off = measure.phase_errors(ref, div)
    ph_v = np.interp(ref + READ_AT * period, t, w['v(pherr)'])
    ph = ph_v > level
    # PHERR transitions: count per cycle and distance from REF rising edges
    ch = np.sort(np.concatenate([measure.crossings(t, w['v(pherr)'], level, 'rise'),
                                 measure.crossings(t, w['v(pherr)'], level, 'fall')]))
    ch = ch[(ch > ref[0]) & (ch < ref[-1] + period)]
    per_cycle = np.histogram(ch, bins=np.append(ref, ref[-1] + period))[0]
    all_ref = measure.crossings(t, w['v(ref)'], level, 'rise')
    margin = min((np.min(np.abs(all_ref - c)) for c in ch), default=period)

    thresholds = []
    for sign, name in ((1, 'DIV lagging'), (-1, 'DIV leading')):
        sel = sign * off > 0
        a, p = sign * off[sel], ph[sel]
        if not p.any() or p.all():
            raise measure.MeasureError(f"{name}: PHERR is {'high' if p.all() else 'low'} at every "
                                       f"offset {a.min() * 1e12:.0f}..{a.max() * 1e12:.0f} ps: "
                                       "threshold not bracketed")
        hi = a[p].min()
        below = a[~p & (a < hi)]
        lo = below.max() if len(below) else 0.0
        thresholds.append((lo + hi) / 2)

    # errors, one per scheduled offset (cycles grouped by offset to the nearest 5 ps)
    key = np.round(off / 5e-12).astype(int)
    errors = 0
    for k in np.unique(key):
        m = key == k
        a = abs(k * 5e-12)
        if abs(a - T_NOM) <= BAND * T_NOM:
            continue
        if np.any(ph[m] != (a > T_NOM)):
            errors += 1
            print(f"lockwin_post: offset {k * 5} ps read PHERR {ph[m].astype(int).tolist()}",
                  file=sys.stderr)
    return thresholds, errors, int(per_cycle.max()), margin


def main():
    d = os.environ.get('SIGNOFF_DIR')
    if not d:
        fail("SIGNOFF_DIR is not set: run under signoff, or set it to the run folder")
    try:
        w = measure.read_wrdata(os.path.join(d, 'lockwin.txt'))
        thresholds, errors, changes, margin = analyse(w)
    except measure.MeasureError as e:
        fail(str(e))
    for th in thresholds:
        print(f"threshold_ps = {th * 1e12:.1f}")
    print(f"errors = {errors}")
    print(f"pherr_changes_max = {changes}")
    print(f"pherr_ref_margin_ns = {margin * 1e9:.2f}")


if __name__ == '__main__':
    main()
