"""Measurements on simulated waveforms."""
import math
import os

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that can't be measured."""


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, 'time' (or the scale) first.
    """
    header, data = read_columns(path)
    return {name: data[:, i] for i, name in enumerate(header)}


def read_columns(path):
    """The vector names and the rows of a `wrdata` file, as a list and a 2-D array."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            if not line.strip():
                continue
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a row of numbers: {line.strip()[:60]!r}")
    if not header or any(_is_number(h) for h in header):
        raise MeasureError(f"{path}: no vector names in the first line (set wr_vecnames)")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    widths = {len(r) for r in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns under {len(header)} names "
                           "(set wr_singlescale)")
    return header, np.array(rows)


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _check_wave(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip_edges=0):
    """Mean frequency (Hz) from the rising edges after the first skip_edges."""
    e = crossings(t, v, level, "rise")[skip_edges:]
    if len(e) < 2:
        raise MeasureError(f"frequency needs two rising edges after {skip_edges} skipped; found {len(e)}")
    return (len(e) - 1) / (e[-1] - e[0])


def duty_pct(t, v, level, skip_edges=0):
    """Mean duty cycle (%) over whole cycles from a rising edge to a rising edge."""
    r = crossings(t, v, level, "rise")[skip_edges:]
    f = crossings(t, v, level, "fall")
    if len(r) < 2:
        raise MeasureError(f"duty needs two rising edges after {skip_edges} skipped; found {len(r)}")
    f = f[(f > r[0]) & (f < r[-1])]
    if len(f) != len(r) - 1:
        raise MeasureError(f"{len(f)} falling edges between {len(r)} rising edges: not a clean clock")
    return 100.0 * float(np.sum(f - r[:-1]) / (r[-1] - r[0]))


def phase_errors(ref_edges, div_edges):
    """DIV edge minus REF edge (s), for each REF edge, pairing each with the nearest DIV edge.

    Positive: DIV lags REF. A REF edge with no DIV edge within half its period is an error.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(ref) < 2 or len(div) < 1:
        raise MeasureError(f"phase error needs two REF edges and a DIV edge; found {len(ref)} and {len(div)}")
    period = float(np.median(np.diff(ref)))
    k = np.clip(np.searchsorted(div, ref), 1, len(div) - 1) if len(div) > 1 else np.zeros(len(ref), int)
    cand = np.stack([div[np.maximum(k - 1, 0)], div[k]])
    pick = np.argmin(np.abs(cand - ref), axis=0)
    err = cand[pick, np.arange(len(ref))] - ref
    if np.any(np.abs(err) > period / 2):
        bad = int(np.argmax(np.abs(err) > period / 2))
        raise MeasureError(f"REF edge {bad} at {ref[bad]:.4g} s has no DIV edge within half a period")
    return err


def tail_pp(errors, n=20):
    """Peak-to-peak of the last n values."""
    e = np.asarray(errors, dtype=float)
    if len(e) < n:
        raise MeasureError(f"the tail needs {n} values; found {len(e)}")
    tail = e[-n:]
    return float(tail.max() - tail.min())


def freq_error_pct(edges, f_target, n_cycles):
    """Frequency over the last n_cycles whole cycles of rising edges, against f_target (%)."""
    e = np.asarray(edges, dtype=float)
    if f_target <= 0:
        raise MeasureError(f"target frequency must be positive, not {f_target}")
    if len(e) < n_cycles + 1:
        raise MeasureError(f"{n_cycles} cycles need {n_cycles + 1} edges; found {len(e)}")
    f = n_cycles / (e[-1] - e[-1 - n_cycles])
    return 100.0 * (f / f_target - 1.0)


def overlap_pct(f_lo, f_hi):
    """Overlap of each pair of adjacent bands as a share (%) of their step.

    f_lo[k], f_hi[k]: band k's frequency at the control window's low and high end. The step of a
    pair is the distance between the two bands' centres; the overlap is the shared range (negative
    for a gap). Bands may be in either order of frequency.
    """
    lo = np.asarray(f_lo, dtype=float)
    hi = np.asarray(f_hi, dtype=float)
    if lo.shape != hi.shape or lo.ndim != 1 or len(lo) < 2:
        raise MeasureError("overlap needs two or more bands, with a low and a high end each")
    if np.any(hi <= lo):
        raise MeasureError(f"band {int(np.argmax(hi <= lo))} has its high end at or below its low end")
    out = []
    for k in range(len(lo) - 1):
        step = abs((lo[k] + hi[k]) - (lo[k + 1] + hi[k + 1])) / 2
        if step == 0:
            raise MeasureError(f"bands {k} and {k + 1} have one centre: no step")
        shared = min(hi[k], hi[k + 1]) - max(lo[k], lo[k + 1])
        out.append(100.0 * shared / step)
    return out


def spur_dbc(ripple_amp_v, kvco_hz_per_v, f_ref_hz):
    """Reference sideband of narrow-band FM: 20 log10(Kvco A / (2 f_ref)), in dBc."""
    if ripple_amp_v <= 0 or kvco_hz_per_v <= 0 or f_ref_hz <= 0:
        raise MeasureError(f"spur needs positive ripple, gain and reference: {ripple_amp_v}, "
                           f"{kvco_hz_per_v}, {f_ref_hz}")
    return 20.0 * math.log10(kvco_hz_per_v * ripple_amp_v / (2.0 * f_ref_hz))


def zero_crossing(x, y):
    """x at which y first changes sign, by linear interpolation between the bracketing points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise MeasureError("zero crossing needs two or more points of equal x and y")
    for i in range(len(x) - 1):
        if y[i] == 0:
            return float(x[i])
        if y[i] * y[i + 1] < 0:
            return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
    if y[-1] == 0:
        return float(x[-1])
    raise MeasureError(f"y keeps one sign over x = {x[0]:.4g} .. {x[-1]:.4g}: no zero bracketed")


def fundamental_amplitude(t, v, f):
    """Amplitude of the component of v at f, over the whole cycles that the record holds."""
    t, v = _check_wave(t, v)
    if f <= 0:
        raise MeasureError(f"frequency must be positive, not {f}")
    cycles = int(math.floor((t[-1] - t[0]) * f + 1e-9))
    if cycles < 1:
        raise MeasureError("the record is shorter than one cycle")
    t_end = t[0] + cycles / f
    n = max(64 * cycles, 256)
    tu = np.linspace(t[0], t_end, n, endpoint=False)
    vu = np.interp(tu, t, v)
    w = 2 * math.pi * f * (tu - t[0])
    a = 2.0 * np.mean(vu * np.cos(w))
    b = 2.0 * np.mean(vu * np.sin(w))
    return float(math.hypot(a, b))


def settled_frequency(t, v, level, t0, t1, group=2, min_groups=2, periods=None, skip_edges=0,
                      drift_by="halves"):
    """Frequency over the whole groups of periods inside t0..t1, and how far it still moves.

    Takes the last n periods of rising edges inside the window: n = periods if given, else the
    largest multiple of 2·group that fits (at least min_groups·group), so that a pattern of
    unequal periods repeating every `group` (a divider on the node) averages out.
    At least skip_edges rising edges must come before the first one used.
    drift_by "halves": drift = (f of the second half - f of the first half) / f.
    drift_by "shift": drift = f / (f over the n periods one period earlier) - 1, which compares
    two periods n apart and so ignores any pattern whose length divides n; the earlier period
    is one of the skipped ones (skip_edges >= 1).
    Returns (f, drift, t_first, t_last): f over the n periods, the drift, and the first and
    last edge used.
    """
    if t1 <= t0:
        raise MeasureError(f"empty window {t0:.4g} .. {t1:.4g} s")
    if group < 1 or min_groups < 2 or min_groups % 2:
        raise MeasureError(f"group {group} and min_groups {min_groups}: need group >= 1 and an even min_groups >= 2")
    if drift_by not in ("halves", "shift"):
        raise MeasureError(f"drift_by must be 'halves' or 'shift', not {drift_by!r}")
    if drift_by == "shift" and skip_edges < 1:
        raise MeasureError("a shifted drift needs one skipped edge before the periods used")
    step = 2 * group
    if periods is not None and (periods < step or periods % step):
        raise MeasureError(f"{periods} periods do not make two halves of whole groups of {group}")
    e = crossings(t, v, level, "rise")
    e = e[(e >= t0) & (e <= t1)]
    have = max(len(e) - 1 - skip_edges, 0)
    n = periods if periods is not None else (have // step) * step
    need = periods if periods is not None else min_groups * group
    if have < need or n < need:
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s holds {have} periods after {skip_edges} "
                           f"start-up edges; needs {need}")
    earlier = e[-(n + 2):-1]
    e = e[-(n + 1):]
    f = n / (e[-1] - e[0])
    if drift_by == "shift":
        drift = f * (earlier[-1] - earlier[0]) / n - 1
    else:
        half = n // 2
        drift = (half / (e[-1] - e[half]) - half / (e[half] - e[0])) / f
    return float(f), float(drift), float(e[0]), float(e[-1])


def periodic_ripple(t, v, f, t0, periods):
    """Amplitude of the component at f over whole periods from t0, a slow drift removed.

    The drift is the straight line through v at each period's start, t0 + k/f: samples of a
    steady periodic ripple at one phase are equal, so this line takes none of the ripple, where
    a least-squares line over a few periods takes part of a sine (6/(pi n)^2 of it for n).
    Returns (amplitude over all the periods, [amplitude of each period]).
    """
    t, v = _check_wave(t, v)
    if f <= 0 or periods < 1:
        raise MeasureError(f"ripple needs a positive frequency and a period: {f}, {periods}")
    edges = t0 + np.arange(periods + 1) / f
    if t[0] > edges[0] or t[-1] < edges[-1]:
        raise MeasureError(f"the record {t[0]:.4g} .. {t[-1]:.4g} s does not cover {edges[0]:.4g} .. {edges[-1]:.4g} s")
    n = 256
    tu = np.linspace(edges[0], edges[-1], n * periods, endpoint=False)
    r = np.interp(tu, t, v) - np.interp(tu, edges, np.interp(edges, t, v))
    w = 2 * math.pi * f * (tu - edges[0])

    def amp(sl):
        return float(math.hypot(2.0 * np.mean(r[sl] * np.cos(w[sl])), 2.0 * np.mean(r[sl] * np.sin(w[sl]))))

    return amp(slice(None)), [amp(slice(k * n, (k + 1) * n)) for k in range(periods)]


def ring_run(path, supply, group=2, periods=4, skip=2, t_skip=3e-9, tol=5e-4):
    """A free-running ring's frequency from one run's v(out): (wave, f, drift, first, last edge).

    The last `periods` whole periods, taken in groups (the /2 and /4 loads make alternate periods
    unequal), after `skip` start-up edges and `t_skip`; the drift against the same count one
    period earlier must be under `tol`.
    """
    w = read_wrdata(path)
    keys = [k for k in w if k.lower() == "v(out)"]
    if "time" not in w or not keys:
        raise MeasureError(f"{path}: no time or v(out) vector")
    t = w["time"]
    f, drift, e0, e1 = settled_frequency(t, w[keys[0]], supply / 2, t[0], t[-1], group=group,
                                         periods=periods, skip_edges=skip, drift_by="shift")
    if e0 < t_skip:
        raise MeasureError(f"{path}: the run ends before {periods} whole periods after "
                           f"{t_skip * 1e9:.0f} ns")
    if abs(drift) > tol:
        raise MeasureError(f"{path}: not settled: frequency over the last {periods} periods moved "
                           f"{100 * drift:+.4f}% from one period earlier")
    return w, f, drift, e0, e1


def run_env():
    """The run folder and the supply of a bench run under the sign-off."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        return run, float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is missing or not a number") from None

