"""Ring supply regulator bench tests."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import ringreg_post as p  # noqa: E402

F = np.logspace(2, 9, 141)          # 20 points a decade, as the deck sweeps
FN = np.logspace(5, np.log10(3e7), 51)


def write(path, names, columns):
    """A wrdata file: a complex column is written as its real and imaginary parts under one name."""
    head, cols = [], []
    for n, c in zip(names, columns):
        c = np.asarray(c)
        if np.iscomplexobj(c):
            head += [n, n]
            cols += [c.real, c.imag]
        else:
            head.append(n)
            cols.append(c)
    with open(path, "w") as f:
        f.write(" " + " ".join(head) + "\n")
        for r in np.column_stack(cols):
            f.write(" " + " ".join(f"{x:.12e}" for x in r) + "\n")


def integrator_pole(f):
    """10 MHz integrator with a pole at 10 MHz: crossing at 7.862 MHz, 51.83 deg of margin."""
    return (10e6 / (1j * f)) / (1 + 1j * f / 10e6)


def lag_loop(f):
    """A regulator-like loop: 50 dB, two poles near 100 kHz, a zero at 2 MHz, a pole at 60 MHz."""
    return 316.0 * (1 + 1j * f / 2e6) / ((1 + 1j * f / 1e5) ** 2 * (1 + 1j * f / 6e7))


def test_loop_gain_middlebrook():
    # The bench's toy: 20 x the divider's share, Tv = 5.15 and Ti = 40 read 4.3478 by hand
    assert p.loop_gain(5.15, 40.0) == pytest.approx(20 * 8333.33 / 38333.33, rel=1e-4)
    # An ideal load on the forward side: the current injection's gain is infinite
    assert p.loop_gain(3.0 + 2.0j, 1e12) == pytest.approx(3.0 + 2.0j, rel=1e-9)


def test_crossover_known_answer():
    x2 = (math.sqrt(5) - 1) / 2
    fu_true = 10e6 * math.sqrt(x2)
    pm_true = 90 - math.degrees(math.atan(math.sqrt(x2)))
    fu, pm = p.crossover(F, integrator_pole(F))
    assert fu == pytest.approx(fu_true, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.5)
    # A factor of 2 in gain moves the crossing; a swapped sign is an unstable loop
    fu2, _ = p.crossover(F, 2 * integrator_pole(F))
    assert fu2 > 1.4 * fu
    _, pmneg = p.crossover(F, -integrator_pole(F))
    assert pmneg == pytest.approx(pm_true - 180, abs=0.5)


def test_crossover_through_a_fast_phase_turn():
    # The pole pair turns the phase by ~180 deg within a decade; the margin is read at the crossing
    t = lag_loop(F)
    fine = np.logspace(5, 9, 400001)
    tf = lag_loop(fine)
    k = np.where(np.abs(tf) >= 1)[0][-1]
    pm_true = 180 + math.degrees(np.angle(tf[k]))
    fu, pm = p.crossover(F, t)
    assert fu == pytest.approx(fine[k], rel=0.02)
    assert pm == pytest.approx(pm_true, abs=1.0)


def test_crossover_refuses_a_loop_without_gain():
    with pytest.raises(p.PostError):
        p.crossover(F, 0.5 * np.ones_like(F) + 0j)
    with pytest.raises(p.PostError):
        p.crossover(F, 1e3 * np.ones_like(F) + 0j)


def test_at_freq_and_band_max():
    v = 0.01 / (1 + 1j * F / 1e7)
    db = 20 * math.log10(p.at_freq(F, np.abs(v), 1e6))
    assert db == pytest.approx(20 * math.log10(0.01 / math.sqrt(1.01)), abs=0.01)
    # The largest value inside 0.1-25 MHz, whichever end it sits at; the ends outside are left out
    rising = 5e-9 * (FN / 1e5) ** 0.2
    falling = rising[::-1]
    assert p.band_max(FN, rising, 1e5, 25e6) == pytest.approx(5e-9 * 250 ** 0.2, rel=0.01)
    assert p.band_max(FN, falling, 1e5, 25e6) == pytest.approx(falling[0], rel=1e-9)
    with pytest.raises(p.PostError):
        p.band_max(FN[FN < 2e7], rising[FN < 2e7], 1e5, 25e6)


def test_peak_freq_both_orders():
    # Second order, damping 0.25: the peak at 7 MHz x sqrt(1 - 2 x 0.25^2) = 6.55 MHz
    bump = 1 / np.abs(1 - (F / 7e6) ** 2 + 1j * F / 7e6 / 2)
    assert p.peak_freq(F, bump) == pytest.approx(7e6 * math.sqrt(1 - 2 * 0.25 ** 2), rel=0.06)
    assert p.peak_freq(F, bump[::-1]) == pytest.approx(F[::-1][np.argmax(bump)], rel=1e-9)


def wake_wave(droop=0.05, tau=20e-9, vsb=1.490, vrun=1.500):
    t = np.arange(0, 500e-9, 25e-12)
    v = np.full_like(t, vsb)
    fall = (t >= 50e-9) & (t < 60e-9)
    v[fall] = vsb - droop * (t[fall] - 50e-9) / 10e-9
    rise = t >= 60e-9
    low = vsb - droop
    v[rise] = vrun - (vrun - low) * np.exp(-(t[rise] - 60e-9) / tau)
    return t, v


def test_wake_known_answer():
    t, v = wake_wave()
    droop, rec, run = p.wake(t, v)
    assert droop == pytest.approx(0.05, abs=1e-4)
    assert run == pytest.approx(1.500, abs=1e-4)
    # Exponential from 60 mV below the running level: within 5 mV after 20 ns x ln 12 = 49.7 ns,
    # plus half the 10 ns mean's window
    assert rec == pytest.approx(10e-9 + 49.7e-9 + 5e-9, abs=2e-9)
    _, rec2, _ = p.wake(*wake_wave(tau=40e-9))
    assert rec2 == pytest.approx(10e-9 + 2 * 49.7e-9 + 5e-9, abs=3e-9)


def test_wake_refuses_an_unsettled_run():
    t, v = wake_wave()
    v = v + 0.02 * (t > 450e-9)
    with pytest.raises(p.PostError):
        p.wake(t, v)


def test_settle_known_answer():
    t = np.linspace(0, 1e-3, 20001)
    v = 0.7 * (1 - np.exp(-t / 50e-6))
    assert p.settle(t, v, 2e-3) == pytest.approx(50e-6 * math.log(0.7 / 2e-3), rel=0.01)
    assert p.settle(t, v, 5e-3) < p.settle(t, v, 2e-3)
    with pytest.raises(p.PostError):
        p.settle(t, 0.7 * (1 - np.exp(-t / 400e-6)), 2e-3)


def test_read_complex_and_refusals(tmp_path):
    write(tmp_path / "a.txt", ["frequency", "tv"], [F, integrator_pole(F)])
    d = p.read(str(tmp_path / "a.txt"))
    assert np.allclose(d["tv"], integrator_pole(F))
    with pytest.raises(p.PostError):
        p.read(str(tmp_path / "missing.txt"))
    (tmp_path / "g.txt").write_text(" frequency nv\n 1e5 1e-9\n 2e5 garbled\n")
    with pytest.raises(p.PostError):
        p.read(str(tmp_path / "g.txt"))
    (tmp_path / "n.txt").write_text(" frequency nv\n 1e5 nan\n 2e5 1e-9\n")
    with pytest.raises(p.PostError):
        p.read(str(tmp_path / "n.txt"))
    (tmp_path / "h.txt").write_text(" 1e5 1e-9\n 2e5 1e-9\n")
    with pytest.raises(p.PostError):
        p.read(str(tmp_path / "h.txt"))


def make_run(d, pm_scale=1.0):
    for load in p.LOADS_AC:
        t = integrator_pole(F) * pm_scale
        write(d / f"loopv_{load}.txt", ["frequency", "tv"], [F, t])
        write(d / f"loopi_{load}.txt", ["frequency", "ti"], [F, 1e12 * np.ones_like(F) + 0j])
    for load, a in (("least", 0.01), ("largest", 0.02)):
        write(d / f"psrr_{load}.txt", ["frequency", "vr"], [F, a / (1 + 1j * F / 1e7)])
        write(d / f"zout_{load}.txt", ["frequency", "zo"],
              [F, 10 / (1 - (F / 12e6) ** 2 + 1j * F / 12e6 / 2)])
        write(d / f"noise_{load}.txt", ["frequency", "nv"], [FN, a * 1e-6 * np.ones_like(FN)])
    t, v = wake_wave()
    write(d / "wake.txt", ["time", "v(vring)"], [t, v])
    tp = np.linspace(0, 1e-3, 5001)
    write(d / "powerup.txt", ["time", "v(vref)", "v(vring)", "v(xv.byp)"],
          [tp, 0.7 * (1 - np.exp(-tp / 30e-6)), 1.5 * (1 - np.exp(-tp / 60e-6)), 0 * tp])


def run_main(d, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    rc = p.main()
    out = capsys.readouterr()
    figs = {}
    for line in out.out.splitlines():
        k, v = line.split(" = ")
        figs.setdefault(k, []).append(float(v))
    return rc, figs, out.err


def test_main_prints_each_figure(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    rc, figs, _ = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert len(figs["pm_deg"]) == 3
    assert figs["pm_deg"][0] == pytest.approx(51.83, abs=0.5)
    # One value a running load, in the order least, largest
    assert figs["psrr_1mhz_db"] == pytest.approx([-40.043, -34.022], abs=0.005)
    assert figs["noise_nv_max"] == pytest.approx([10.0, 20.0], rel=1e-6)
    assert figs["zout_peak_mhz"][0] == pytest.approx(12.0 * math.sqrt(1 - 2 * 0.25 ** 2), rel=0.06)
    assert figs["droop_mv"] == pytest.approx([50.0], abs=0.1)
    assert figs["vring_v"] == pytest.approx([1.5], abs=1e-4)
    assert figs["vref_settle_us"][0] == pytest.approx(30 * math.log(0.7 / 2e-3), rel=0.02)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    os.remove(tmp_path / "noise_largest.txt")
    rc, _, err = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 1
    assert "noise_largest.txt" in err
