"""Pump bench tests."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import pump_post as p  # noqa: E402

OFFSETS = [0, 0, -100e-12, -40e-12, 0, 40e-12, 100e-12]    # DIV - REF in periods 0..6
I_UP, I_DN, ZERO = 60e-6, 40e-6, -20e-12


def clock(t, rises, high):
    """1.8 V clock with 150 ps linear edges, rising through mid-supply at each of rises."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / 150e-12 + 0.5, 0, 1)
        down = np.clip((t - r - high) / 150e-12 + 0.5, 0, 1)
        v += up - down
    return 1.8 * v


def charge(off):
    """Net charge of a period: the pump's up current above ZERO, its down current below."""
    return (I_UP if off > ZERO else I_DN) * (off - ZERO)


def write_run(path, offsets=OFFSETS, extra_q1=0.0, t_end=150e-9, sign=1):
    t = np.linspace(0, t_end, int(round(t_end / 5e-12)) + 1)
    edges = [10e-9 + 20e-9 * k for k in range(len(offsets))]
    i = np.zeros_like(t)
    for k, (e, off) in enumerate(zip(edges, offsets)):
        q = sign * charge(off) + (extra_q1 if k == 1 else 0.0)
        i[(t >= e + 0.2e-9) & (t < e + 0.7e-9)] = q / 0.5e-9
    ref = clock(t, edges, 10e-9)
    div = clock(t, [e + o for e, o in zip(edges, offsets)], 8e-9)
    with open(path, "w") as f:
        f.write(" time i(VCT) v(REF) v(DIV)\n")
        for row in zip(t, i, ref, div):
            f.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
    return str(path)


def test_known_static_phase_error(tmp_path):
    spe, icp, i_up, i_dn, offs, q, settle = p.one_voltage(write_run(tmp_path / "pump_09.txt"))
    # Between -40 ps (-0.8 fC) and 0 ps (+1.2 fC) the straight line crosses zero at -24 ps.
    assert spe == pytest.approx(-24e-12, abs=0.05e-12)
    assert i_up == pytest.approx(I_UP, rel=1e-3)
    assert i_dn == pytest.approx(I_DN, rel=1e-3)
    assert icp == pytest.approx(0.5 * (I_UP + I_DN), rel=1e-3)
    assert offs == pytest.approx([-100e-12, -40e-12, 0, 40e-12, 100e-12], abs=0.05e-12)
    assert abs(settle) < 0.05e-12


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not rise"):
        p.one_voltage(write_run(tmp_path / "pump_09.txt", sign=-1))


def test_unsettled_pump_fails(tmp_path):
    # 0.2 fC more in period 1 than in period 4 is 4 ps at 50 uA, over the 3 ps tolerance.
    with pytest.raises(measure.MeasureError, match="not settled"):
        p.one_voltage(write_run(tmp_path / "pump_09.txt", extra_q1=0.2e-15))


def test_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not cover"):
        p.one_voltage(write_run(tmp_path / "pump_09.txt", t_end=140e-9))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pump_09.txt"
    path.write_text(" time i(VCT) v(REF)\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(DIV\\)"):
        p.one_voltage(str(path))
