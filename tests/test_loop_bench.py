"""Loop and model bench tests."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import blocks  # noqa: E402
import measure as m  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "loop_bench", os.path.join(os.path.dirname(blocks.__file__), "loop.py"))
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)


def clock(periods, t0=1e-9, vdd=1.8, edge=20e-12, dt=2e-12):
    """A clock whose rising edges (mid-rail) follow the given periods from t0."""
    edges = t0 + np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0.0, edges[-1] + periods[-1], dt)
    v = np.zeros_like(t)
    for a, p in zip(edges, list(periods) + [periods[-1]]):
        v += np.clip((t - a + edge / 2) / edge, 0, 1) - np.clip((t - a - p / 2 + edge / 2) / edge, 0, 1)
    return t, vdd * v, edges


def test_filter_fit_known_rc():
    r, c1, c2 = 20e3, 24e-12, 0.8e-12
    y = lambda w: 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))  # noqa: E731
    w_lo, w_hi = 2 * math.pi * 1e3, 2 * math.pi * 50e6
    got = blocks.filter_fit(w_lo, y(w_lo), w_hi, y(w_hi))
    assert got == pytest.approx((r, c1, c2), rel=1e-3)
    got2 = blocks.filter_fit(w_lo, y(w_lo) * 2, w_hi, y(w_hi) * 2)
    assert got2[0] == pytest.approx(r / 2, rel=1e-3) and got2[1] == pytest.approx(2 * c1, rel=1e-3)


def test_filter_fit_refuses_garbage():
    with pytest.raises(m.MeasureError):
        blocks.filter_fit(1e3, complex(0, -1e-6), 3e8, complex(1e-4, 1e-4))
    with pytest.raises(m.MeasureError):
        blocks.filter_fit(1e3, complex(0, 1e-6), 2e3, complex(1e-4, 1e-4))


def test_step_frequency_and_drift():
    t, v, _ = clock([1e-9] * 20)
    f, drift = blocks.step_frequency(t, v, 0.9, 0.0, 25e-9)
    assert f == pytest.approx(1e9, rel=1e-4) and drift < 1e-4
    t, v, _ = clock([1e-9] * 8 + [1.01e-9] * 12)
    f, drift = blocks.step_frequency(t, v, 0.9, 0.0, 25e-9)
    assert drift < 1e-3
    t, v, _ = clock([1e-9] * 14 + [1.02e-9] * 6)
    f, drift = blocks.step_frequency(t, v, 0.9, 0.0, 25e-9)
    assert drift > 5e-3


def test_step_frequency_too_few_edges():
    t, v, _ = clock([1e-9] * 6)
    with pytest.raises(m.MeasureError):
        blocks.step_frequency(t, v, 0.9, 0.0, 8e-9)


def test_start_time_known():
    periods = [2e-9] * 20 + [1e-9] * 30
    t, v, edges = clock(periods, t0=5e-9)
    got = blocks.start_time(t, v, 0.9, 2e-9, t[-1], 1e9)
    assert got == pytest.approx(edges[20] - 2e-9, abs=2.5e-9)
    assert got > 30e-9


def test_first_edge_cycles():
    t = np.arange(0, 40e-9, 2e-12)
    vco = 1.8 * (np.sin(2 * math.pi * 1e9 * t) > 0)
    rst = 1.8 * (t > 5e-9)
    div = 1.8 * ((t > 17.0e-9) & (t < 20e-9))
    got = blocks.first_edge_cycles({"time": t, "v(vco)": vco, "v(div)": div, "v(div_rstn)": rst}, 1.8)
    assert got == pytest.approx(12.0, abs=0.05)
    with pytest.raises(m.MeasureError):
        blocks.first_edge_cycles({"time": t, "v(vco)": vco, "v(div)": 0 * t, "v(div_rstn)": rst}, 1.8)


def test_search_code_nearest_of_two():
    f = [2000e6 / (1 + 0.1 * c) for c in range(16)]
    target = 1000e6
    code = lb.search_code(f, target)
    assert f[code] == min(f, key=lambda x: abs(x - target))
    assert lb.search_code(f, 3000e6) == 0
    assert lb.search_code(f, 100e6) == 15


def test_lock_voltage_and_interp():
    v = [0.5, 0.9, 1.3]
    f = [800e6, 1000e6, 1200e6]
    assert lb.log_interp(0.9, v, f) == pytest.approx(1000e6)
    assert lb.lock_voltage(v, f, 1000e6) == pytest.approx(0.9)
    vl = lb.lock_voltage(v, f, 900e6)
    assert 0.5 < vl < 0.9 and lb.log_interp(vl, v, f) == pytest.approx(900e6)
    with pytest.raises(blocks.BlockError):
        lb.lock_voltage(v, [1200e6, 1000e6, 800e6], 1000e6)


def test_static_error_sign():
    # more UP than DN current during the reset overlap: DIV settles early
    e = lb.static_error(44e-6, 40e-6, 0.0, 400e-12, 20e-9)
    assert e == pytest.approx(-4e-6 * 400e-12 / 40e-6)
    e2 = lb.static_error(40e-6, 44e-6, 0.0, 400e-12, 20e-9)
    assert e2 == pytest.approx(4e-6 * 400e-12 / 40e-6)
    assert lb.static_error(40e-6, 40e-6, -2e-9, 400e-12, 20e-9) == pytest.approx(2e-9 * 20e-9 / 40e-6)


def test_model_error_known():
    k = np.arange(100)
    run = -1e-9 * np.exp(-k / 10) + 30e-12
    assert lb.model_error(run, run - 30e-12, 1e-9) == pytest.approx(0.0, abs=1e-9)
    other = -1e-9 * np.exp(-k / 12)
    got = lb.model_error(run, other, 1e-9)
    want = np.max(np.abs(np.exp(-k[:60] / 10) - np.exp(-k[:60] / 12))) * 100
    assert got == pytest.approx(want, rel=0.02)
    assert lb.model_error(other, run, 1e-9) == pytest.approx(got, rel=1e-9)
    with pytest.raises(m.MeasureError):
        lb.model_error(run[:30], other[:30], 1e-9)
    with pytest.raises(m.MeasureError):
        lb.model_error(run, np.where(k == 5, np.nan, other), 1e-9)


def test_count_errors():
    vco = np.arange(0, 100) * 1e-9 + 0.3e-9
    div = np.array([0.0, 20e-9, 40e-9, 61e-9]) + 0.5e-9
    assert lb.count_errors(vco, div, 20) == [0, 0, 1]


def test_fout_err_from_phase():
    t = np.linspace(0, 1e-6, 101)
    w = {"time": t, "v(clkout)": 0.5 * (1e3 * t)}   # 500 Hz of output phase drift
    assert lb.fout_err_from_phase(w, 0.0, 1e-6, 20) == pytest.approx(100 * 500 / 500e6)


def test_standin_netlist_swaps_and_fits():
    cells = ".subckt ring VDD VSS A\nR1 A VSS 1k\n.ends\n.subckt ring_bank A\n.ends\n.subckt cp X\n.ends\n"
    out = lb.standin_netlist(cells, ("ring",), {"sb_fnom": 1.1e9})
    assert "ring_bank" not in out and ".subckt cp" in out
    assert "sb_fnom=1100000000" in out and "Bph" in out
    with pytest.raises(blocks.BlockError):
        lb.standin_netlist(cells, ("ring",), {"sb_nothing": 1})


def test_ac_value(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency i(Vac) i(Vac)\n 1.0e+03 -4.8e-10 -1.6e-07\n")
    assert blocks.ac_value(str(good)) == complex(-4.8e-10, -1.6e-07)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency i(Vac)\n 1.0e+03 -4.8e-10\n")
    with pytest.raises(m.MeasureError):
        blocks.ac_value(str(bad))
    with pytest.raises(m.MeasureError):
        blocks.ac_value(str(tmp_path / "none.txt"))


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for a in starts:
        v = np.where((t >= a) & (t < a + width), 1.8, v)
    return v


def test_correction_check_signs():
    t = np.arange(0, 100e-9, 5e-12)
    ref = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    up = pulses(t, ref, 0.6e-9)            # DIV late by 0.25 ns: UP longer than DN
    dn = pulses(t, ref + 0.25e-9, 0.35e-9)
    c1 = 0.9 + 1e-4 * (t > 12e-9)
    late = np.array([250e-12] * 4)
    ok, q, dv = lb.correction_check(t, up, dn, c1, 0.9, ref, late, 40e-6, 40e-6)
    assert ok and q == pytest.approx(4 * 40e-6 * 0.25e-9, rel=0.05) and dv > 0
    ok, q, dv = lb.correction_check(t, up, dn, c1, 0.9, ref, -late, 40e-6, 40e-6)
    assert not ok
    ok, _, _ = lb.correction_check(t, up, dn, 0.9 - (c1 - 0.9), 0.9, ref, late, 40e-6, 40e-6)
    assert not ok
    with pytest.raises(m.MeasureError):
        lb.correction_check(t, up, dn, c1, 0.9, ref, late * 0.01, 40e-6, 40e-6)
