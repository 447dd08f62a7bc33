"""Known-answer tests of the measurement code (model/measure.py)."""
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
