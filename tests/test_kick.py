"""Wake kick tests."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kick  # noqa: E402


def edges_of(f_of_t, t0, t1):
    """Rising edges of a clock whose frequency follows f_of_t, by integrating its phase."""
    t = np.arange(t0, t1, 1e-12)
    ph = np.cumsum(f_of_t(t)) * 1e-12
    k = np.arange(math.ceil(ph[0]), math.floor(ph[-1]))
    return np.interp(k, ph, t)


def test_groups_of_a_steady_clock():
    print("a 1 GHz clock: every group of four periods reads 1 GHz at its middle")
    e = np.arange(21) * 1e-9
    t, f = kick.group_freqs(e)
    assert f == pytest.approx([1e9] * 5, rel=1e-12)
    assert t == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], rel=1e-12)


def test_groups_average_a_pattern_of_four():
    print("periods alternating 0.9 / 1.1 ns (a /2 load): groups of four read 1 GHz")
    p = np.tile([0.9e-9, 1.1e-9], 8)
    e = np.concatenate(([0.0], np.cumsum(p)))
    _, f = kick.group_freqs(e)
    assert f == pytest.approx([1e9] * 4, rel=1e-9)


def test_groups_need_four_periods():
    with pytest.raises(kick.measure.MeasureError):
        kick.group_freqs([0.0, 1e-9, 2e-9])


def test_fit_recovers_a_known_decay():
    print("err = 0.5% exp(-t / 0.4 us) + 0.01%: the fit reads A, tau and the floor")
    t = np.linspace(20e-9, 4e-6, 300)
    err = 5e-3 * np.exp(-t / 0.4e-6) + 1e-4
    a, tau, c = kick.kick_fit(t, err)
    assert a == pytest.approx(5e-3, rel=0.02)
    assert tau == pytest.approx(0.4e-6, rel=0.02)
    assert c == pytest.approx(1e-4, abs=2e-6)


def test_fit_keeps_the_sign():
    print("a slow ring after wake reads a negative kick")
    t = np.linspace(20e-9, 4e-6, 300)
    a, tau, _ = kick.kick_fit(t, -2e-3 * np.exp(-t / 1e-6))
    assert a == pytest.approx(-2e-3, rel=0.02)
    assert tau == pytest.approx(1e-6, rel=0.02)


def test_fit_refuses_a_decay_off_its_grid():
    with pytest.raises(kick.measure.MeasureError):
        t = np.linspace(20e-9, 4e-6, 300)
        kick.kick_fit(t, 1e-3 * np.exp(-t / 1e-3) + 0 * t)


def test_wake_figures_on_a_known_clock():
    print("1 GHz before standby, then 1% fast decaying with 0.3 us after wake at 1 us")
    t_off, t_on = 0.5e-6, 1e-6
    e1 = edges_of(lambda t: np.full_like(t, 1e9), 0.0, t_off)
    e2 = edges_of(lambda t: 1e9 * (1 + 0.01 * np.exp(-(t - t_on) / 0.3e-6)), t_on + 1e-12, 3e-6)
    e = np.concatenate((e1, e2))
    t = np.repeat(e, 2) + np.tile([-1e-12, 1e-12], len(e))
    v = np.tile([0.0, 1.8], len(e))
    f0, tw, err, _ = kick.wake_figures(t, v, 1.8, t_off, t_on)
    assert f0 == pytest.approx(1e9, rel=1e-6)
    a, tau, c = kick.kick_fit(tw, err)
    assert a == pytest.approx(0.01, rel=0.03)
    assert tau == pytest.approx(0.3e-6, rel=0.03)
    assert abs(c) < 1e-4
