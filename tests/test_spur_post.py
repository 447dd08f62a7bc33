"""Spur bench tests."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import spur_post as s  # noqa: E402

PULSE = 0.5e-9


def write(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for r in rows:
            f.write(" " + " ".join(f"{x:.12e}" for x in r) + "\n")


def pump_current(q):
    """i(VH) of one run: a rectangular pulse of charge q after each REF edge at 10, 30, 50 ns."""
    t = np.linspace(0.0, 66e-9, 13201)
    i = np.zeros_like(t)
    for edge in (10e-9, 30e-9, 50e-9):
        i[(t >= edge) & (t < edge + PULSE)] = q / PULSE
    return t, i


def ring(f, t_end=15e-9, dt=2e-12, rise=40e-12):
    """A clock at f with linear 40 ps edges, so that its crossings interpolate exactly."""
    t = np.arange(0.0, t_end, dt)
    x = ((t * f) % 1.0) / f
    half = 0.5 / f
    v = np.where(x < half, np.minimum(x / rise, 1.0), np.maximum(1.0 - (x - half) / rise, 0.0))
    return t, 1.8 * v


def make_run(tmp_path, v, qa=-2e-15, qb=6e-15, ripple=100e-6, f_lo=860.0e6, f_hi=869.2e6,
             z_log=None, first=None):
    """The five files of one control voltage: zero charge at -20 ps, 230 MHz/V."""
    t, i = pump_current(qa)
    write(tmp_path / f"spur_a_{v}.txt", ["time", "i(VH)"], [t, i])
    t, i = pump_current(qb)
    write(tmp_path / f"spur_b_{v}.txt", ["time", "i(VH)"], [t, i])
    t = np.linspace(0.0, 121e-9, 12101)
    amp = np.where((t >= 60e-9) & (t < 80e-9), ripple if first is None else first, ripple)
    vc = v + amp * np.sin(2 * math.pi * 50e6 * t + 0.4) + 2e3 * 1e-6 * t
    write(tmp_path / f"spur_c_{v}.txt", ["time", "VCTRL"], [t, vc])
    t, r = ring(f_lo)
    write(tmp_path / f"spur_d_{v}.txt", ["time", "VCO"], [t, r])
    t, r = ring(f_hi)
    write(tmp_path / f"spur_e_{v}.txt", ["time", "VCO"], [t, r])
    z = -40e-12 + 80e-12 * (-qa) / (qb - qa) if z_log is None else z_log
    return f"spur: zero-charge offset at {v} V (s): {z:.6E}\n"


def test_one_voltage_known_answer(tmp_path):
    make_run(tmp_path, 0.9)
    v, z, a, kvco, f, dbc, settle = s.one_voltage(str(tmp_path), 0.9, -20e-12)
    assert z == pytest.approx(-20e-12, abs=0.05e-12)
    assert a == pytest.approx(100e-6, rel=0.01)
    assert kvco == pytest.approx(230e6, rel=0.002)
    assert f == pytest.approx(864.6e6, rel=1e-4)
    assert dbc == pytest.approx(20 * math.log10(230e6 * 100e-6 / (2 * 50e6)), abs=0.05)
    assert settle[0] < 0.05e-12


def test_twice_the_ripple_is_6_db(tmp_path):
    make_run(tmp_path, 0.5, ripple=100e-6)
    one = s.one_voltage(str(tmp_path), 0.5, -20e-12)[5]
    make_run(tmp_path, 0.5, ripple=200e-6)
    two = s.one_voltage(str(tmp_path), 0.5, -20e-12)[5]
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_unsettled_ripple_fails(tmp_path):
    make_run(tmp_path, 0.9, ripple=100e-6, first=150e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        s.one_voltage(str(tmp_path), 0.9, -20e-12)


def test_spread_under_the_solver_floor_takes_the_largest_period(tmp_path, capsys):
    make_run(tmp_path, 0.5, ripple=5.6e-6, first=8.5e-6)
    a = s.one_voltage(str(tmp_path), 0.5, -20e-12)[2]
    assert a == pytest.approx(8.5e-6, rel=0.05)
    assert "the largest is taken" in capsys.readouterr().out
    make_run(tmp_path, 0.5, ripple=5.6e-6, first=13.0e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        s.one_voltage(str(tmp_path), 0.5, -20e-12)


def test_charge_falling_with_lag_fails(tmp_path):
    make_run(tmp_path, 0.9, qa=6e-15, qb=-2e-15)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        s.one_voltage(str(tmp_path), 0.9, -20e-12)


def test_gain_falling_with_vctrl_fails(tmp_path):
    make_run(tmp_path, 0.9, f_lo=869.2e6, f_hi=860.0e6)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        s.one_voltage(str(tmp_path), 0.9, -20e-12)


def test_deck_offset_disagreeing_fails(tmp_path):
    make_run(tmp_path, 0.9)
    with pytest.raises(measure.MeasureError, match="deck set DIV"):
        s.one_voltage(str(tmp_path), 0.9, -22e-12)


def test_missing_or_garbled_file_fails(tmp_path):
    make_run(tmp_path, 0.9)
    os.remove(tmp_path / "spur_e_0.9.txt")
    with pytest.raises(measure.MeasureError, match="no such"):
        s.one_voltage(str(tmp_path), 0.9, -20e-12)
    make_run(tmp_path, 0.9)
    (tmp_path / "spur_c_0.9.txt").write_text(" time VC\n 0 0.9\n 1e-9 0.9\n")
    with pytest.raises(measure.MeasureError, match="no column VCTRL"):
        s.one_voltage(str(tmp_path), 0.9, -20e-12)


def test_deck_offsets_read_one_a_voltage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("spur: zero-charge offset at 0.5 V (s): -3.75792E-11\n"
                   "spur: zero-charge offset at 0.9 V (s): -1.08857E-11\n"
                   "spur: zero-charge offset at 1.3 V (s): 1.49357E-11\n")
    z = s.deck_offsets(str(log))
    assert z == {0.5: -3.75792e-11, 0.9: -1.08857e-11, 1.3: 1.49357e-11}


def test_deck_offsets_missing_twice_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("spur: zero-charge offset at 0.5 V (s): -3.75792E-11\n"
                   "spur: zero-charge offset at 1.3 V (s): 1.49357E-11\n")
    with pytest.raises(measure.MeasureError, match="no zero-charge offset"):
        s.deck_offsets(str(log))
    log.write_text("spur: zero-charge offset at 0.5 V (s): -3.7E-11\n" * 2)
    with pytest.raises(measure.MeasureError, match="two zero-charge"):
        s.deck_offsets(str(log))
    log.write_text("spur: zero-charge offset at 0.5 V (s): nan?\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        s.deck_offsets(str(log))
    with pytest.raises(measure.MeasureError, match="no deck log"):
        s.deck_offsets(str(tmp_path / "none.log"))


def test_main_prints_every_voltage(tmp_path, monkeypatch, capsys):
    log = "".join(make_run(tmp_path, v, ripple=r) for v, r in ((0.5, 50e-6), (0.9, 100e-6), (1.3, 300e-6)))
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    s.main()
    out = capsys.readouterr().out
    spur = [float(x.split("=")[1]) for x in out.splitlines() if x.startswith("spur_dbc =")]
    want = [20 * math.log10(230e6 * r / (2 * 50e6)) for r in (50e-6, 100e-6, 300e-6)]
    assert spur == pytest.approx(want, abs=0.05)
