"""Divider start bench tests."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import divstart_post as d  # noqa: E402
import measure as m  # noqa: E402


def clock(t, period, t_rise, vdd=1.8, edge=20e-12):
    """A 50% clock whose rising edges cross vdd/2 at t_rise + k period."""
    ph = np.mod(t - t_rise + edge / 2, period)
    hi = period / 2
    v = np.where(ph < edge, ph / edge, np.where(ph < hi, 1.0,
                 np.where(ph < hi + edge, 1.0 - (ph - hi) / edge, 0.0)))
    return vdd * v


def step(t, times, vdd=1.8, edge=20e-12):
    """Low, then toggling at each time (first one rising), crossing vdd/2 there."""
    v = np.zeros_like(t)
    level = 0.0
    for k, x in enumerate(times):
        ramp = np.clip((t - x) / edge + 0.5, 0.0, 1.0)
        v = np.where(t >= x - edge / 2, level + (1 - 2 * level) * ramp, v)
        level = 1.0 - level
    return vdd * v


def pulses(t, times, width=1e-9, vdd=1.8, edge=20e-12):
    """One pulse per time, its rising edge crossing vdd/2 there."""
    v = np.zeros_like(t)
    for x in times:
        up = np.clip((t - x) / edge + 0.5, 0.0, 1.0)
        down = np.clip((t - x - width) / edge + 0.5, 0.0, 1.0)
        v = np.maximum(v, up - down)
    return vdd * v


def test_first_edges_known_answer():
    t = np.arange(0.0, 60e-9, 2e-12)
    period = 1e-9
    vco = clock(t, period, 0.1e-9)
    rel = [5.35e-9, 25.6e-9]
    back = [20e-9, 45e-9]
    rstn = step(t, [rel[0], back[0], rel[1], back[1]])
    div = pulses(t, [rel[0] + 11.2e-9, rel[0] + 12.7e-9, rel[1] + 8.4e-9, 50e-9])
    rows = d.first_edges(t, rstn, div, vco, 0.9)
    assert rows.shape == (2, 4)
    assert np.allclose(rows[:, 0], rel, atol=2e-12)
    assert np.allclose(rows[:, 1] - rows[:, 0], [11.2e-9, 8.4e-9], atol=3e-12)
    assert np.allclose(rows[:, 2], period, rtol=1e-3)
    assert np.allclose(rows[:, 3], [0.25, 0.5], atol=0.01)


def test_first_edges_needs_an_edge_before_the_next_reset():
    t = np.arange(0.0, 30e-9, 2e-12)
    vco = clock(t, 1e-9, 0.1e-9)
    rstn = step(t, [5e-9, 15e-9])
    div = pulses(t, [20e-9])
    with pytest.raises(m.MeasureError):
        d.first_edges(t, rstn, div, vco, 0.9)


def test_first_edges_needs_a_release():
    t = np.arange(0.0, 10e-9, 2e-12)
    vco = clock(t, 1e-9, 0.1e-9)
    with pytest.raises(m.MeasureError):
        d.first_edges(t, np.zeros_like(t), pulses(t, [5e-9]), vco, 0.9)


def test_widest_gap_both_orders_and_wrap():
    assert d.widest_gap([0.0, 0.2, 0.4, 0.6, 0.8]) == pytest.approx(0.2)
    assert d.widest_gap([0.8, 0.6, 0.4, 0.2, 0.0]) == pytest.approx(0.2)
    assert d.widest_gap([0.9, 0.1, 0.3]) == pytest.approx(0.6)
    assert d.widest_gap([1.05, 0.25]) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        d.widest_gap([])


def test_modulus_at_reads_msb_first():
    t = np.array([0.0, 1.0, 2.0])
    hi, lo = np.full(3, 1.8), np.zeros(3)
    bits20 = [hi, lo, hi, lo, lo]
    assert list(d.modulus_at(t, bits20, [1.0], 0.9)) == [20]
    bits17 = [hi, lo, lo, lo, hi]
    assert list(d.modulus_at(t, bits17, [0.5, 2.0], 0.9)) == [17, 17]
