#!/usr/bin/env python3
"""Ring supply regulator bench figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

LOADS_AC = ('standby', 'least', 'largest')   # loop gain at each
LOADS_RUN = ('least', 'largest')              # rejection, output impedance and noise
PSRR_MHZ = (1, 2, 3, 5, 10, 30)
NOISE_BAND = (0.1e6, 25e6)
T_WAKE = 50e-9          # VCO_EN rises here in the wake run
T_MEAN = 100e-9         # VRING's running mean: the run's last 100 ns
SMOOTH = 10e-9          # the ring's ripple averaged out over 10 ns before the recovery test
REC_TOL = 5e-3          # recovered: the 10 ns mean within 5 mV of the running mean
VREF_TOL = 2e-3         # power-up: VREF within 2 mV, VRING within 5 mV of the run's end
VRING_TOL = 5e-3


class PostError(Exception):
    pass


def read(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames); a name twice is a complex vector."""
    try:
        names, data = m.read_columns(path)
    except m.MeasureError as e:
        raise PostError(str(e))
    if len(names) < 2:
        raise PostError(f'{path}: no vector names in the first line')
    if not np.all(np.isfinite(data)):
        raise PostError(f'{path}: values that are not finite')
    out = {names[0]: data[:, 0]}
    i = 1
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            out[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[names[i]] = data[:, i]
            i += 1
    if np.any(np.diff(out[names[0]]) <= 0):
        raise PostError(f'{path}: the scale does not rise')
    return out


def loop_gain(tv, ti):
    """Middlebrook: the loop gain from the voltage and current injections' gains."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(f, t):
    """Unity-gain frequency (the last fall through 0 dB) and the phase margin there."""
    mag = np.abs(t)
    if mag[0] <= 1:
        raise PostError('loop gain under 1 at the lowest frequency')
    down = np.where((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if len(down) == 0:
        raise PostError('loop gain never falls through 0 dB')
    k = down[-1]
    lf = np.log(f[k:k + 2])
    ldb = np.log(mag[k:k + 2])
    fu = float(np.exp(lf[0] + (0 - ldb[0]) * (lf[1] - lf[0]) / (ldb[1] - ldb[0])))
    # Phase at the crossing, interpolated on the complex gain (the lag's pole pair turns the
    # phase by nearly 180 deg between two points, which defeats an unwrap)
    tu = t[k] + (t[k + 1] - t[k]) * (np.log(fu) - lf[0]) / (lf[1] - lf[0])
    pm = 180 + np.degrees(np.angle(tu))
    return fu, pm if pm <= 180 else pm - 360


def at_freq(f, y, f0):
    if not f[0] <= f0 <= f[-1]:
        raise PostError(f'{f0 / 1e6:g} MHz outside the sweep')
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(y))))


def band_max(f, y, lo, hi):
    if f[0] > lo * 1.001 or f[-1] < hi * 0.999:
        raise PostError(f'the sweep does not span {lo / 1e6:g}-{hi / 1e6:g} MHz')
    keep = (f >= lo) & (f <= hi)
    return float(np.max(y[keep]))


def peak_freq(f, y):
    """Frequency of the largest value."""
    return float(f[int(np.argmax(y))])


def wake(t, v):
    """Droop below the standby level, recovery time after VCO_EN and the running mean."""
    if t[0] > 0.5 * T_WAKE or t[-1] < T_WAKE + 2 * T_MEAN:
        raise PostError('the wake run does not span standby and the running mean')
    pre = v[(t > 0.5 * T_WAKE) & (t < T_WAKE)].mean()
    after = t > T_WAKE
    droop = pre - float(np.min(v[after]))
    run = float(v[t > t[-1] - T_MEAN].mean())
    # Mean over 10 ns on a uniform grid
    tu = np.arange(T_WAKE, t[-1], 0.1e-9)
    vu = np.interp(tu, t, v)
    n = int(round(SMOOTH / 0.1e-9))
    vm = np.convolve(vu, np.ones(n) / n, mode='valid')
    tm = tu[n - 1:]
    out = np.where(np.abs(vm - run) > REC_TOL)[0]
    rec = float(tm[out[-1]] - T_WAKE) if len(out) else 0.0
    if len(out) and tm[out[-1]] > t[-1] - T_MEAN:
        raise PostError('VRING still moving in the last 100 ns of the wake run')
    return droop, rec, run


def settle(t, v, tol):
    """Time at which v last leaves tol of its value at the run's end."""
    out = np.where(np.abs(v - v[-1]) > tol)[0]
    if len(out) == 0:
        return 0.0
    if t[out[-1]] > t[0] + 0.9 * (t[-1] - t[0]):
        raise PostError('not settled in the run\'s last tenth')
    return float(t[out[-1] + 1])


def main():
    run = os.environ.get('SIGNOFF_DIR', '.')
    path = lambda name: os.path.join(run, name)  # noqa: E731
    lines = []
    try:
        for load in LOADS_AC:
            v = read(path(f'loopv_{load}.txt'))
            i = read(path(f'loopi_{load}.txt'))
            if not np.array_equal(v['frequency'], i['frequency']):
                raise PostError(f'{load}: the two injections were swept apart')
            fu, pm = crossover(v['frequency'], loop_gain(v['tv'], i['ti']))
            lines.append(f'pm_deg = {pm:.2f}')
            lines.append(f'ugf_mhz = {fu / 1e6:.3f}')
            lines.append(f'pm_{load}_deg = {pm:.2f}')
        for load in LOADS_RUN:
            p = read(path(f'psrr_{load}.txt'))
            mag = np.abs(p['vr'])
            for fm in PSRR_MHZ:
                lines.append(f'psrr_{fm}mhz_db = {20 * np.log10(at_freq(p["frequency"], mag, fm * 1e6)):.2f}')
            z = read(path(f'zout_{load}.txt'))
            zm = np.abs(z['zo'])
            lines.append(f'zout_peak_mhz = {peak_freq(z["frequency"], zm) / 1e6:.3f}')
            lines.append(f'zout_1mhz_ohm = {at_freq(z["frequency"], zm, 1e6):.4f}')
            nz = read(path(f'noise_{load}.txt'))
            nmax = band_max(nz['frequency'], nz['nv'], *NOISE_BAND)
            lines.append(f'noise_nv_max = {nmax * 1e9:.3f}')
        w = read(path('wake.txt'))
        droop, rec, vrun = wake(w['time'], w['v(vring)'])
        lines.append(f'droop_mv = {droop * 1e3:.2f}')
        lines.append(f'recovery_ns = {rec * 1e9:.1f}')
        lines.append(f'vring_v = {vrun:.4f}')
        pu = read(path('powerup.txt'))
        lines.append(f'vref_settle_us = {settle(pu["time"], pu["v(vref)"], VREF_TOL) * 1e6:.1f}')
        lines.append(f'vring_settle_us = {settle(pu["time"], pu["v(vring)"], VRING_TOL) * 1e6:.1f}')
    except PostError as e:
        print(f'ringreg_post: {e}', file=sys.stderr)
        return 1
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
