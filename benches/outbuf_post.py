#!/usr/bin/env python3
"""outbuf bench: duty cycle of CLKOUT (div2 + outbuf into 100 fF) and block power.

Reads duty_1200.txt, duty_1000.txt, duty_800.txt from $SIGNOFF_DIR (input clock in MHz)
and prints, over whole cycles after 6 ns:
  duty_pct = ...      at 600, 500 and 400 MHz output, in that order (every value is judged)
  duty_600_pct = ...  the 600 MHz value alone: signoff takes one value a sample for a 3-sigma
                      row, so the project's own 3-sigma row reads this name (see signoff/pending)
  fout_mhz = ...   the output frequency, to show the division by 2
  div2_power_uw, outbuf_power_uw = ...   average supply power at each frequency
Exits non-zero with a message when a file is missing or garbled, or the output is not
f_in / 2.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402
import numpy as np  # noqa: E402

T_SKIP = 6e-9      # reset release at 1.1 ns plus start-up: judge only whole later cycles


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
    print(f'duty_600_pct = {res[0][0]:.3f}')
    for _, fout, _, _ in res:
        print(f'fout_mhz = {fout / 1e6:.2f}')
    for _, _, p_d2, p_ob in res:
        print(f'div2_power_uw = {p_d2 * 1e6:.1f}')
        print(f'outbuf_power_uw = {p_ob * 1e6:.1f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
