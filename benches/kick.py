"""Wake kick of the ring."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

GROUP = 4             # periods a group: the /2 and /4 loads make alternate periods unequal
BEFORE_S = 100e-9     # before standby: the frequency over the last 100 ns (steady from 25 ns on)
RESTART_EDGES = 3     # start-up edges after wake left out (the ring leaves its parked state)
KICK_FROM = 20e-9     # the ring's own restart from its parked nodes and SUM's fall from VDD take ~15 ns
# Fit to three time constants: at slow, a fit to 2.0 us read A within 0.5%, tau within 2.2% and the
# floor within 0.0007% of frequency of this one (the model bench at slow on these circuits, a
# design run).
FIT_TO = 1.2e-6
FIT_TAUS = np.geomspace(5e-9, 50e-6, 400)


def group_freqs(edges, group=GROUP):
    """Frequency of each run of `group` whole periods, at the run's middle: (t, f)."""
    e = np.asarray(edges, float)
    n = (len(e) - 1) // group
    if n < 1:
        raise measure.MeasureError(f"{len(e)} edges hold no group of {group} periods")
    starts, ends = e[0:n * group:group], e[group:n * group + 1:group]
    return (starts + ends) / 2, group / (ends - starts)


def kick_fit(t, err, taus=FIT_TAUS):
    """err(t) = A exp(-t / tau) + c by least squares over a grid of tau: (A, tau, c).

    t counts from the wake; for each tau the best A and c are linear.
    """
    t, err = np.asarray(t, float), np.asarray(err, float)
    if len(t) < 3:
        raise measure.MeasureError(f"{len(t)} points are too few to fit a decay")
    best = None
    for tau in taus:
        basis = np.column_stack((np.exp(-t / tau), np.ones_like(t)))
        coef, *_ = np.linalg.lstsq(basis, err, rcond=None)
        res = float(np.sum((basis @ coef - err) ** 2))
        if best is None or res < best[0]:
            best = (res, float(coef[0]), float(tau), float(coef[1]))
    _, a, tau, c = best
    if tau in (taus[0], taus[-1]):
        raise measure.MeasureError(f"the decay's time constant sits at the grid's end ({tau:.3g} s)")
    return a, tau, c


def wake_figures(t, v, vdd, t_off, t_on):
    """Frequency before standby, and the error after wake against it (fractions, times from wake)."""
    e = measure.crossings(t, v, vdd / 2, "rise")
    before = e[(e >= t_off - BEFORE_S) & (e < t_off)]
    tb, fb = group_freqs(before)
    f0 = len(fb) * GROUP / (before[len(fb) * GROUP] - before[0])
    after = e[e > t_on][RESTART_EDGES:]
    ta, fa = group_freqs(after)
    return f0, ta - t_on, fa / f0 - 1, float(np.max(fb) / np.min(fb) - 1)
