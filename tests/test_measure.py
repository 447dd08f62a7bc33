"""Measurement code tests."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure as m  # noqa: E402


def square(freq, duty, t_end, delay=0.0, vdd=1.8, rise=20e-12, dt=2e-12):
    """A trapezoid clock with known frequency, duty and first rising edge (50% point at delay)."""
    t = np.arange(0.0, t_end, dt)
    ph = ((t - delay + rise / 2) * freq) % 1.0
    period = 1.0 / freq
    x = ph * period
    hi_end = duty * period
    v = np.where(x < rise, x / rise,
                 np.where(x < hi_end, 1.0,
                          np.where(x < hi_end + rise, 1.0 - (x - hi_end) / rise, 0.0)))
    return t, vdd * v


def test_crossings_known_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(m.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(m.crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_crossings_bad_edge_name():
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_catches_factor_of_two():
    t, v = square(1e9, 0.5, 20e-9)
    f = m.frequency(t, v, 0.9, skip_edges=2)
    assert f == pytest.approx(1e9, rel=1e-3)
    t2, v2 = square(2e9, 0.5, 20e-9)
    assert m.frequency(t2, v2, 0.9) == pytest.approx(2e9, rel=1e-3)


def test_frequency_too_few_edges():
    t, v = square(1e9, 0.5, 1.5e-9)
    with pytest.raises(m.MeasureError, match="two rising edges"):
        m.frequency(t, v, 0.9, skip_edges=1)


@pytest.mark.parametrize("duty", [0.45, 0.50, 0.53])
def test_duty_known(duty):
    t, v = square(600e6, duty, 30e-9, delay=0.3e-9)
    assert m.duty_pct(t, v, 0.9) == pytest.approx(100 * duty, abs=0.05)


def test_duty_swapped_polarity_reads_complement():
    t, v = square(500e6, 0.45, 30e-9)
    assert m.duty_pct(t, 1.8 - v, 0.9) == pytest.approx(55.0, abs=0.05)


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 20e-9 + 5e-9
    lag = ref + 100e-12
    lead = ref - 300e-12
    assert np.allclose(m.phase_errors(ref, lag), 100e-12)
    assert np.allclose(m.phase_errors(ref, lead), -300e-12)


def test_phase_errors_missing_div_edge():
    ref = np.arange(10) * 20e-9
    div = np.delete(ref + 50e-12, 4)
    with pytest.raises(m.MeasureError, match="no DIV edge"):
        m.phase_errors(ref, div)


def test_tail_pp_takes_last_values_only():
    e = np.concatenate([np.full(30, 1e-9), np.linspace(-5e-12, 5e-12, 20)])
    assert m.tail_pp(e, 20) == pytest.approx(10e-12)
    with pytest.raises(m.MeasureError):
        m.tail_pp(e[:10], 20)


def test_freq_error_pct_known():
    edges = np.arange(41) / 50e6 * (1 + 0.002)  # 0.2% long period: 0.1996% slow
    assert m.freq_error_pct(edges, 50e6, 20) == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-6)
    assert m.freq_error_pct(np.arange(41) / 50e6, 25e6, 20) == pytest.approx(100.0)


def test_overlap_known_and_both_orders():
    lo = [1000.0, 900.0]
    hi = [1200.0, 1100.0]   # centres 1100 and 1000: step 100; shared 1000..1100 = 100
    assert m.overlap_pct(lo, hi) == [pytest.approx(100.0)]
    assert m.overlap_pct(lo[::-1], hi[::-1]) == [pytest.approx(100.0)]
    gap = m.overlap_pct([1000.0, 800.0], [1100.0, 900.0])
    assert gap == [pytest.approx(-50.0)]   # 100 gap over a 200 step


def test_overlap_unequal_pairs_each_printed():
    lo = [1000.0, 950.0, 800.0]
    hi = [1100.0, 1050.0, 960.0]
    out = m.overlap_pct(lo, hi)
    assert len(out) == 2
    assert out[0] == pytest.approx(100 * 50 / 50)
    assert out[1] == pytest.approx(100 * 10 / 120)


def test_overlap_garbled_band():
    with pytest.raises(m.MeasureError, match="high end"):
        m.overlap_pct([1000.0, 900.0], [900.0, 1000.0])


def test_spur_known_answer():
    # Kvco 300 MHz/V, 1 mV ripple at 50 MHz: beta = 6e-3, sideband beta/2 = 3e-3 = -50.46 dBc
    assert m.spur_dbc(1e-3, 300e6, 50e6) == pytest.approx(20 * math.log10(3e-3), abs=1e-9)
    assert m.spur_dbc(2e-3, 300e6, 50e6) - m.spur_dbc(1e-3, 300e6, 50e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.spur_dbc(0.0, 300e6, 50e6)


def test_zero_crossing_both_slopes():
    assert m.zero_crossing([0, 10, 20], [-3, 1, 5]) == pytest.approx(7.5)
    assert m.zero_crossing([0, 10, 20], [3, -1, -5]) == pytest.approx(7.5)
    with pytest.raises(m.MeasureError, match="one sign"):
        m.zero_crossing([0, 10], [1, 2])


def test_fundamental_amplitude_known():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.9 + 2e-3 * np.sin(2 * math.pi * 50e6 * t + 0.3) + 1e-3 * np.sin(2 * math.pi * 100e6 * t)
    assert m.fundamental_amplitude(t, v, 50e6) == pytest.approx(2e-3, rel=1e-3)
    assert m.fundamental_amplitude(t, v, 100e6) == pytest.approx(1e-3, rel=1e-3)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    d = m.read_wrdata(str(p))
    assert list(d) == ["time", "v(a)", "v(b)"]
    assert d["v(b)"][1] == 2.5


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError, match="no such"):
        m.read_wrdata(str(tmp_path / "none.txt"))
    p = tmp_path / "g.txt"
    p.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nan?\n")
    with pytest.raises(m.MeasureError, match="not a row"):
        m.read_wrdata(str(p))
    p.write_text(" 0.0 1.0\n")
    with pytest.raises(m.MeasureError, match="vector names"):
        m.read_wrdata(str(p))
    p.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1\n")
    with pytest.raises(m.MeasureError, match="columns"):
        m.read_wrdata(str(p))


def test_settled_frequency_alternating_periods():
    # periods alternate 1.1 and 0.9 ns: a group of two averages to 1 GHz exactly
    edges = np.cumsum([0.5e-9] + [1.1e-9, 0.9e-9] * 10)
    t = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 0.3e-9, edges + 0.3e-9 + 2e-12]))
    v = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    f, drift, a, b = m.settled_frequency(t, v, 0.9, 0, 30e-9, group=2)
    assert f == pytest.approx(1e9, rel=1e-6)
    assert abs(drift) < 1e-6
    assert (b - a) == pytest.approx(20e-9, rel=1e-6)     # 20 periods: the largest multiple of 4 of 20


def test_settled_frequency_drift_sign_and_size():
    # period falls from 1.02 to 0.98 ns: frequency rises, drift positive; reversed, negative
    per = np.linspace(1.02e-9, 0.98e-9, 8)
    for p, sign in ((per, 1), (per[::-1], -1)):
        edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(p)])
        t = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 0.4e-9, edges + 0.4e-9 + 2e-12]))
        v = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
        f, drift, _, _ = m.settled_frequency(t, v, 0.9, 0, 20e-9, group=2)
        first = 4 / np.sum(p[:4])
        second = 4 / np.sum(p[4:])
        assert f == pytest.approx(8 / np.sum(p), rel=1e-6)
        assert drift == pytest.approx((second - first) / f, rel=1e-3)
        assert np.sign(drift) == sign


def test_settled_frequency_last_periods_after_start_up():
    # three slow start-up periods, then 1 ns periods: the last four after two skipped edges
    per = [1.3e-9, 1.2e-9, 1.1e-9] + [1e-9] * 5
    edges = np.concatenate([[0.3e-9], 0.3e-9 + np.cumsum(per)])
    t = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 0.4e-9, edges + 0.4e-9 + 2e-12]))
    v = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    f, drift, a, b = m.settled_frequency(t, v, 0.9, 0, 20e-9, periods=4, skip_edges=2)
    assert f == pytest.approx(1e9, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-9)
    assert a == pytest.approx(edges[-5], abs=1e-13)
    with pytest.raises(m.MeasureError, match="start-up"):
        m.settled_frequency(t, v, 0.9, 0, 20e-9, periods=4, skip_edges=5)
    with pytest.raises(m.MeasureError, match="halves"):
        m.settled_frequency(t, v, 0.9, 0, 20e-9, periods=6)


def test_settled_frequency_shift_ignores_pattern_sees_drift():
    # a four-period pattern on a steady 1 GHz: halves of two periods see it, the shift does not
    pat = [1.004e-9, 0.998e-9, 1.001e-9, 0.997e-9]
    per = pat * 4
    edges = np.concatenate([[0.3e-9], 0.3e-9 + np.cumsum(per)])
    t = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges + 0.4e-9, edges + 0.4e-9 + 2e-12]))
    v = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    f, d_shift, _, _ = m.settled_frequency(t, v, 0.9, 0, 30e-9, periods=4, skip_edges=2, drift_by="shift")
    _, d_half, _, _ = m.settled_frequency(t, v, 0.9, 0, 30e-9, periods=4, skip_edges=2)
    assert f == pytest.approx(4 / sum(pat), rel=1e-9)
    assert abs(d_shift) < 1e-9 and abs(d_half) > 1e-3
    # periods shrinking by 1 ps each: the shift reads +4 ps over 4 ns; growing, the opposite sign
    for sign in (1, -1):
        per = 1e-9 - sign * 1e-12 * np.arange(10)
        edges = np.concatenate([[0.3e-9], 0.3e-9 + np.cumsum(per)])
        t = np.sort(np.concatenate([edges - 1e-13, edges + 1e-13, edges + 0.4e-9, edges + 0.4e-9 + 2e-13]))
        v = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
        _, d, _, _ = m.settled_frequency(t, v, 0.9, 0, 30e-9, periods=4, skip_edges=2, drift_by="shift")
        assert d == pytest.approx(sign * 4e-12 / np.sum(per[-4:]), rel=0.02)
    with pytest.raises(m.MeasureError, match="skipped edge"):
        m.settled_frequency(t, v, 0.9, 0, 30e-9, periods=4, drift_by="shift")


def test_settled_frequency_too_short():
    t, v = square(1e9, 0.5, 4e-9)
    with pytest.raises(m.MeasureError, match="needs 4"):
        m.settled_frequency(t, v, 0.9, 0, 4e-9, group=2)
    with pytest.raises(m.MeasureError, match="empty"):
        m.settled_frequency(t, v, 0.9, 3e-9, 1e-9)


def test_periodic_ripple_sine_under_drift():
    # 1 mV at 50 MHz in both phases, on an exponential drift of 2 mV (15 ns): drift removed
    t = np.linspace(0, 100e-9, 50001)
    drift = 0.9 + 0.002 * (1 - np.exp(-t / 15e-9))
    for ph in (0.0, 1.2):
        v = drift + 1e-3 * np.sin(2 * math.pi * 50e6 * t + ph)
        a, each = m.periodic_ripple(t, v, 50e6, 20e-9, 3)
        assert a == pytest.approx(1e-3, rel=0.02)
        assert len(each) == 3 and all(x == pytest.approx(1e-3, rel=0.05) for x in each)
    # a least-squares line over the window would take part of the sine: this does not
    v = 0.9 + 2e-3 * np.sin(2 * math.pi * 50e6 * t)
    assert m.periodic_ripple(t, v, 50e6, 20e-9, 3)[0] == pytest.approx(2e-3, rel=1e-3)


def test_periodic_ripple_growing_and_short():
    t = np.linspace(0, 100e-9, 50001)
    v = 0.9 + 1e-3 * (t / 40e-9) * np.sin(2 * math.pi * 50e6 * t)
    _, each = m.periodic_ripple(t, v, 50e6, 20e-9, 3)
    assert each[0] < each[1] < each[2]
    with pytest.raises(m.MeasureError, match="does not cover"):
        m.periodic_ripple(t, v, 50e6, 50e-9, 3)
