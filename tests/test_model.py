"""Loop model known answers."""
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import bandsearch  # noqa: E402
import drift  # noqa: E402
import loop  # noqa: E402
import params  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "params_known.json")
CONSTS = dict(W=64, W_FIRST=16, W_COARSE=32, SETTLE=8, DEAD=16, FAIL_TOL=12, SLOWER_BY=1, K=32,
              L=4, COUNT_LATE=32, LOCK_TIMEOUT=1024, BIAS_SETTLE=16, WAKE=8)
PKG_TEXT = """
package ctrl_pkg;
  localparam int W = 64;            // count window
  localparam int W_FIRST = 'd16;
  localparam int W_COARSE = 32;     /* the second and third steps */
  localparam int SETTLE = 8;
  localparam int DEAD = 16;
  localparam int FAIL_TOL = 12;
  localparam int SLOWER_BY = 1;
  localparam int K = 32;
  localparam int L = 4;
  localparam int COUNT_LATE = 32;
  localparam int LOCK_TIMEOUT = 1_024;
  localparam int BIAS_SETTLE = 16;
  localparam int WAKE = 8;
endpackage
"""


@pytest.fixture
def known():
    return params.load(KNOWN)


def bands(p, top_hz, ratios):
    # Set each code's frequency at 0.9 V, keeping Kvco/f = 0.25 /V.
    q = copy.deepcopy(p)
    f = top_hz
    for c in range(16):
        q["ring"]["f_hz"][c] = [f * math.exp(0.25 * (v - 0.9)) for v in q["ring"]["v_v"]]
        f *= ratios.get(c, 0.94)
    return q


# Parameter file

def test_load_known(known):
    assert known["filter"]["c1_f"] == 24e-12
    assert len(known["ring"]["f_hz"]) == 16


def test_flat_keys_nest(tmp_path, known):
    flat = {k: v for k, v in known.items() if not isinstance(v, dict)}
    for top in ("ring", "pump", "pfd", "filter", "divider", "lockwin"):
        for k, v in known[top].items():
            flat[f"{top}.{k}"] = v
    path = tmp_path / "flat.json"
    path.write_text(json.dumps(flat))
    assert params.load(str(path)) == params.check(known)


@pytest.mark.parametrize("edit, key", [
    (lambda p: p["filter"].pop("c2_f"), "filter.c2_f"),
    (lambda p: p.pop("vc_set_v"), "vc_set_v"),
    (lambda p: p["pump"]["i_dn_a"].pop(), "pump.i_dn_a"),
    (lambda p: p["ring"]["f_hz"].pop(), "ring.f_hz"),
    (lambda p: p["ring"]["f_hz"][7].append(1e9), "ring.f_hz[7]"),
    (lambda p: p["pump"]["i_up_a"].__setitem__(3, float("nan")), "pump.i_up_a[3]"),
    (lambda p: p["pfd"].__setitem__("reset_s", float("inf")), "pfd.reset_s"),
    (lambda p: p["lockwin"].__setitem__("threshold_s", "0.7n"), "lockwin.threshold_s"),
    (lambda p: p["ring"]["v_v"].__setitem__(3, 0.65), "ring.v_v: not ascending"),
    (lambda p: p["pump"].__setitem__("v_v", [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]),
     "pump.v_v"),
])
def test_bad_file_names_key(tmp_path, known, edit, key):
    p = copy.deepcopy(known)
    edit(p)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(p))
    with pytest.raises(params.ParamsError, match=r"^" + key.replace("[", r"\[").replace("]", r"\]")):
        params.load(str(path))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(params.ParamsError, match="no such file"):
        params.load(str(tmp_path / "none.json"))
    bad = tmp_path / "garbled.json"
    bad.write_text('{"corner": "tt", "vdd_v": 1.8,')
    with pytest.raises(params.ParamsError, match="not JSON"):
        params.load(str(bad))


def test_save_round_trip(tmp_path, known):
    path = tmp_path / "out.json"
    params.save(known, str(path))
    assert params.load(str(path)) == known


# Open loop

def test_phase_margin_hand_worked(known):
    # R = 20 k, C1 = 24 p, C2 = 0.8 p: wz = 1/(R C1) = 2.0833e6 rad/s,
    # wp = (C1 + C2)/(R C1 C2) = 6.4583e7 rad/s. Target fc = 2 MHz, w = 1.2566e7 rad/s:
    # w/wz = 6.0319, w/wp = 0.19458. |Z| = sqrt(1 + 6.0319^2) / (w (C1 + C2) sqrt(1 + 0.19458^2))
    # = 6.1142 / (3.1165e-4 * 1.01875) = 19258 ohm. |G| = Icp Kvco |Z| / (w N) = 1 with
    # Kvco = 0.25 /V * 1 GHz and N = 20 gives Icp = 52.20 uA (the file's current).
    # PM = atan(6.0319) - atan(0.19458) - 180 * fc / f_ref = 80.587 - 11.011 - 7.200 = 62.376 deg.
    # Without the delay it would be 69.576; Icp twice as large moves fc to about 3.6 MHz.
    fc, pm = loop.bandwidth_pm(known, 0, 0.9)
    assert fc == pytest.approx(2.000e6, rel=1e-3)
    assert pm == pytest.approx(62.376, abs=0.02)


def test_architecture_margins(known):
    # f_z = fc/6 and C1/C2 = 30 from the architecture's section "Loop": about 64 deg at
    # 1.3 MHz and 57 deg at 3 MHz with the delay (continuous 69.6 deg less 180 fc / f_ref).
    for fc_target, pm_expect in ((1.3e6, 69.576 - 4.68), (3.0e6, 69.576 - 10.8)):
        q = copy.deepcopy(known)
        scale = 2e6 / fc_target
        q["filter"]["c1_f"] *= scale
        q["filter"]["c2_f"] *= scale
        q["pump"]["i_up_a"] = [i / scale for i in q["pump"]["i_up_a"]]
        q["pump"]["i_dn_a"] = [i / scale for i in q["pump"]["i_dn_a"]]
        fc, pm = loop.bandwidth_pm(q, 0, 0.9)
        assert fc == pytest.approx(fc_target, rel=2e-3)
        assert pm == pytest.approx(pm_expect, abs=0.05)


def test_kvco_and_interpolation(known):
    assert loop.f_vco(known, 0, 0.9) == pytest.approx(1e9, rel=1e-6)
    assert loop.kvco(known, 0, 0.9) == pytest.approx(0.25e9, rel=1e-5)
    assert loop.kvco(known, 0, 1.3) == pytest.approx(0.25 * 1.105171e9, rel=2e-3)
    # ln f extended straight past the end points, with the end derivative.
    assert loop.f_vco(known, 0, 0.3) == pytest.approx(1e9 * math.exp(-0.15), rel=1e-5)
    assert loop.lock_vctrl(known, 1, 20) == pytest.approx(0.9 + math.log(1 / 0.94) / 0.25,
                                                           abs=1e-4)


def saturating(p, s0=0.24, c=math.log(2) / 0.8):
    """Band 0 as ln f = ln 1.2 GHz + (s0/c)(1 - exp(-c (v - 0.5))): d(ln f)/dv = s0 exp(-c (v - 0.5))
    halves over the window, as the drawn ring's Kvco/f does at slow. Returns the table, ln f, d/dv."""
    q = copy.deepcopy(p)
    lnf = lambda v: math.log(1.2e9) + s0 / c * (1 - math.exp(-c * (v - 0.5)))  # noqa: E731
    dlnf = lambda v: s0 * math.exp(-c * (v - 0.5))  # noqa: E731
    q["ring"]["f_hz"][0] = [math.exp(lnf(v)) for v in q["ring"]["v_v"]]
    return q, lnf, dlnf


def test_kvco_is_the_local_derivative(known):
    print("Kvco at a point against the analytic derivative of a curved ln f")
    q, lnf, dlnf = saturating(known)
    for v in (0.5, 0.55, 0.9, 0.93, 1.25, 1.3):
        kv = math.exp(lnf(v)) * dlnf(v)
        print(f"  {v} V: model {loop.kvco(q, 0, v) / 1e6:.3f} MHz/V, analytic {kv / 1e6:.3f} MHz/V")
        assert loop.kvco(q, 0, v) == pytest.approx(kv, rel=3e-3)
        assert loop.f_vco(q, 0, v) == pytest.approx(math.exp(lnf(v)), rel=2e-5)
    # the end segment's slope, which the model no longer takes, reads 4.5% high at 1.3 V
    v = q["ring"]["v_v"]
    assert (lnf(v[-1]) - lnf(v[-2])) / (v[-1] - v[-2]) > 1.04 * dlnf(1.3)


def test_measured_end_slopes_taken(known):
    print("Kvco at the window's ends from the parameter file's measured slopes, the inside untouched")
    q, lnf, dlnf = saturating(known)
    base = loop.Tables(params.check(q))
    # unequal measured slopes at the two ends, in both orders, where the table alone reads otherwise
    for lo, hi in ((0.7, 1.4), (1.4, 0.7)):
        r = copy.deepcopy(q)
        r["ring"]["kvco_ends_hz_v"] = [[lo * 1e9, hi * 1e9]] + [[1e8, 1e8]] * 15
        t = loop.Tables(params.check(r))
        assert t.kvco(0, 0.5) == pytest.approx(lo * 1e9, rel=1e-12)
        assert t.kvco(0, 1.3) == pytest.approx(hi * 1e9, rel=1e-12)
        for v in r["ring"]["v_v"]:
            assert t.f(0, v) == pytest.approx(base.f(0, v), rel=1e-12)
        assert t.kvco(0, 0.9) == pytest.approx(base.kvco(0, 0.9), rel=1e-12)
        bw, _ = loop.bandwidth_pm(r, 0, 0.5)
        bw0, _ = loop.bandwidth_pm(q, 0, 0.5)
        assert (bw > bw0) == (lo * 1e9 > base.kvco(0, 0.5))


@pytest.mark.parametrize("ends, why", [
    ([[1e9, 1e9]] * 15, "needs 16 pairs"),
    ([[1e9, 1e9, 1e9]] + [[1e9, 1e9]] * 15, "length 3"),
    ([[1e9, -1e9]] + [[1e9, 1e9]] * 15, "must be positive"),
    ("fast", "needs 16 pairs"),
])
def test_measured_end_slopes_garbled(known, ends, why):
    q = copy.deepcopy(known)
    q["ring"]["kvco_ends_hz_v"] = ends
    with pytest.raises(params.ParamsError, match=why):
        params.check(q)


def test_measured_end_slopes_need_the_window_ends(known):
    q = copy.deepcopy(known)
    q["ring"]["v_v"] = [0.45] + q["ring"]["v_v"][1:]
    q["ring"]["kvco_ends_hz_v"] = [[1e9, 1e9]] * 16
    with pytest.raises(params.ParamsError, match="not a point of ring.v_v"):
        params.check(q)


def test_lock_points_known(known):
    print("both ends of each band's part that N = 16..24 locks: the N, and VCTRL at N f_ref")
    pts = loop.lock_points(known)
    f_ref = known["f_ref_hz"]
    # band 0 runs 1 GHz x exp(0.25 (v - 0.9)): 904.8 to 1105.2 MHz, so N = 19 and 22
    band0 = [(n, v) for c, n, v in pts if c == 0]
    assert [n for n, _ in band0] == [19, 22]
    for n, v in band0:
        assert v == pytest.approx(0.9 + math.log(n * f_ref / 1e9) / 0.25, abs=1e-6)
    # every point inside the window, each band at most twice, no band without an N of 16..24
    for c, n, v in pts:
        assert 0.5 <= v <= 1.3 and 16 <= n <= 24
    codes = [c for c, _, _ in pts]
    for c in set(codes):
        ns = [n for cc, n, _ in pts if cc == c]
        f_lo, f_hi = loop.f_vco(known, c, 0.5), loop.f_vco(known, c, 1.3)
        assert ns[0] == 16 or (ns[0] - 1) * f_ref < f_lo
        assert ns[-1] == 24 or (ns[-1] + 1) * f_ref > f_hi
    assert all(codes.count(c) <= 2 for c in set(codes))
    for c in range(16):
        f_lo, f_hi = loop.f_vco(known, c, 0.5), loop.f_vco(known, c, 1.3)
        lockable = any(f_lo <= n * f_ref <= f_hi for n in range(16, 25))
        assert lockable == (c in codes)


def test_quadratic_log_f_is_exact(known):
    print("ln f quadratic in VCTRL: the interpolant and its derivative are exact")
    q = copy.deepcopy(known)
    lnf = lambda v: math.log(1e9) + 0.3 * (v - 0.9) - 0.1 * (v - 0.9) ** 2  # noqa: E731
    q["ring"]["f_hz"][0] = [math.exp(lnf(v)) for v in q["ring"]["v_v"]]
    for v in np.linspace(0.5, 1.3, 17):
        kv = math.exp(lnf(v)) * (0.3 - 0.2 * (v - 0.9))
        assert loop.kvco(q, 0, v) == pytest.approx(kv, rel=1e-9)
        assert loop.f_vco(q, 0, v) == pytest.approx(math.exp(lnf(v)), rel=1e-12)


def test_interpolant_smooth_at_points(known):
    print("f through the measured points, f and Kvco continuous across each, lock_vctrl its inverse")
    q, lnf, _ = saturating(known)
    t = loop.Tables(params.check(q))
    for v in q["ring"]["v_v"][1:-1]:
        assert t.f(0, v) == pytest.approx(math.exp(lnf(v)), rel=1e-12)
        assert t.f(0, v - 1e-9) == pytest.approx(t.f(0, v + 1e-9), rel=1e-7)
        assert t.kvco(0, v - 1e-9) == pytest.approx(t.kvco(0, v + 1e-9), rel=1e-6)
    for v in (0.47, 0.5, 0.77, 1.3, 1.33):
        assert t.lock_v(0, float(t.f(0, v))) == pytest.approx(v, abs=1e-9)


def test_open_loop_gain_takes_the_local_kvco(known):
    print("open-loop gain at 1.3 V on a curved ln f: Icp Kvco |Z| / (2 pi f N) with the analytic Kvco")
    q, lnf, dlnf = saturating(known)
    r, c1, c2 = (q["filter"][k] for k in ("r_ohm", "c1_f", "c2_f"))
    icp = 0.5 * (np.interp(1.3, q["pump"]["v_v"], q["pump"]["i_up_a"]) +
                 np.interp(1.3, q["pump"]["v_v"], q["pump"]["i_dn_a"])) * q["pump"]["code_gain"][loop.pump_code(q, 0)]
    f, s = 2e6, 2j * math.pi * 2e6
    z = (r + 1 / (s * c1)) / (1 + s * c2 * (r + 1 / (s * c1)))
    n_eff = math.exp(lnf(1.3)) / q["f_ref_hz"]
    g = icp * abs(z) * math.exp(lnf(1.3)) * dlnf(1.3) / (2 * math.pi * f * n_eff)
    assert abs(loop.open_loop(q, 0, 1.3, f)) == pytest.approx(g, rel=3e-3)


# Time-step loop

def test_step_against_second_order(known):
    # C2 = C1/1000 and fn = 150 kHz << f_ref: the continuous type-2 loop holds.
    # wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2; REF late by d gives
    # e(t) = -d exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t).
    q = copy.deepcopy(known)
    c1, zeta, wn = 24e-12, 0.8, 2 * math.pi * 150e3
    icp = wn ** 2 * 20 * c1 / 0.25e9
    q["filter"].update(c1_f=c1, c2_f=c1 / 1000, r_ohm=2 * zeta / (c1 * wn))
    q["pump"]["i_up_a"] = [icp] * 9
    q["pump"]["i_dn_a"] = [icp] * 9
    d = 200e-12
    e = loop.step_response(q, 0, 0.9, 20, d, 600)
    t = np.arange(600) / 50e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    ref = -d * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert e[0] == pytest.approx(-d, abs=1e-13)
    assert np.max(np.abs(e - ref)) < 0.025 * d   # 1.1% here; twice the pump gives 28%
    assert np.abs(e[-50:]).max() < 0.01 * d


@pytest.mark.parametrize("up, dn", [(1.05, 0.95), (0.95, 1.05)])
def test_static_phase_error(known, up, dn):
    # In lock the net charge is zero: i_up (t_r + e) = i_dn t_r when DIV lags by e, so
    # e = t_r (i_dn - i_up) / i_up, and DIV leads by t_r (i_up - i_dn) / i_dn otherwise:
    # -36.3 ps for up 1.05, dn 0.95 and +36.3 ps for the swap (t_r = 345 ps).
    q = copy.deepcopy(known)
    q["pump"]["i_up_a"] = [52.2e-6 * up] * 9
    q["pump"]["i_dn_a"] = [52.2e-6 * dn] * 9
    e = loop.step_response(q, 0, 0.9, 20, 0.0, 400)
    t_r = 345e-12
    expect = t_r * (dn - up) / min(up, dn)
    assert abs(expect) == pytest.approx(36.3e-12, abs=0.1e-12)
    assert e[-1] == pytest.approx(expect, abs=0.5e-12)


def test_plant_divides_by_n(known):
    # Held at 0.9 V on code 0 (1 GHz): N = 20 gives one DIV edge a period,
    # N = 16 gives 1.25: 80 edges in 64 periods.
    pl = loop.Plant(known)
    counts = {}
    for n in (20, 16):
        pl = loop.Plant(known)
        edges = 0
        for k in range(16 + 64):
            rises, _ = pl.ref_cycle(0, n, 1, 0, 1, 1, 0)
            if k >= 16:
                edges += len(rises)
            assert all(0 <= r < pl.T for r in rises)
        counts[n] = edges
    assert counts[20] == 64
    assert counts[16] == 80


def test_pherr_follows_threshold(known):
    # DIV moved by lag from lock; the loop pulls about a third of it back in a period,
    # so 1.5 ns stays over the 0.7 ns threshold for the second period and 0.3 ns under it.
    for lag, want in ((1.5e-9, True), (-1.5e-9, True), (0.3e-9, False), (-0.3e-9, False)):
        pl = loop._locked_plant(known, 0, 0.9, 20)
        pl._ref_at -= lag
        pl.ref_cycle(0, 20, 1, 1, 1, 0, 0)
        # The UP or DN pulse moves the edge a little before it arrives.
        assert pl.phase_error_s == pytest.approx(lag, rel=0.03)
        _, pherr = pl.ref_cycle(0, 20, 1, 1, 1, 0, 0)
        assert pherr is want, lag
        assert pherr == (abs(pl.phase_error_s) > 0.7e-9)


def test_n_outside_range_refused(known):
    for n in (15, 25):
        with pytest.raises(ValueError, match="refused"):
            loop.check_n(n)
        with pytest.raises(ValueError, match="refused"):
            loop.Plant(known).ref_cycle(0, n, 1, 0, 1, 1, 0)
        with pytest.raises(ValueError, match="refused"):
            loop.coldlock_us(known, n, CONSTS)
    ctl = bandsearch.Controller(20, CONSTS)
    assert ctl.write_n(25) is False
    for _ in range(3):
        ctl.clock(0, False)
    assert ctl.n == 20 and ctl.error
    assert ctl.write_n(16) is True
    ctl.clock(0, False)
    assert ctl.n == 16 and not ctl.error


# Band search

def search(p, n):
    pl = loop.Plant(p)
    ctl = bandsearch.Controller(n, CONSTS)
    for _ in range(2000):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        if ctl.search_failed or ctl.state not in ("BIASING", "SEARCHING"):
            break
    return ctl


@pytest.mark.parametrize("dev3, dev4, pick", [(+0.5, -4.5, 3), (+4.5, -1.5, 4)])
def test_search_picks_nearer(known, dev3, dev4, pick):
    # Codes 3 and 4 bracket 1 GHz (N = 20) at VC_SET; their counts sit about dev from W.
    top = 1e9 * (1 + dev3 / 64) / 0.94 ** 3
    p = bands(known, top, {3: (1 + dev4 / 64) / (1 + dev3 / 64)})
    ctl = search(p, 20)
    assert not ctl.search_failed
    assert ctl.band == pick
    # Binary steps 8, 4, 2 (short windows) and 3 (W) keep a trial whose count reaches its
    # window; 3 is kept over W, so 4 is counted next and the nearer of the two kept.
    assert [c for c, _ in ctl.log] == [8, 4, 2, 3, 4]
    counts = dict(ctl.log[-2:])
    assert counts[3] - 64 in ((0, 1) if dev3 < 1 else (4, 5))


def test_search_repairs_a_short_count(known):
    # Code 4 runs 1.5% under 1 GHz (N = 20): over 32 cycles it counts 32 and passes for a code
    # at the target, over W it counts 63, so the search counts code 3 (4% over) as well and
    # keeps the nearer, 4.
    p = bands(known, 1e9 * 0.985 / 0.94 ** 4, {3: 0.985 / 1.04})
    ctl = search(p, 20)
    assert ctl.log == [(8, 13), (4, 32), (6, 28), (5, 59), (4, 63), (3, 67)]
    assert ctl.band == 4 and not ctl.search_failed


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_short_windows_resolve_band_spacing(corner):
    # Over S cycles only a code within 1/S under the target can pass for one at it; the
    # search repairs one such code, k + 1. Each code tried over S must run at least
    # 1/(S - 1) slower than its faster neighbour, so that no code further down can pass.
    p = params.load(os.path.join(HERE, "cases", f"params_{corner}.json"))
    c = bandsearch.read_constants()
    f = [loop.f_vco(p, code, p["vc_set_v"]) for code in range(16)]
    ctl = bandsearch.Controller(20, c)
    for code in range(1, 16):
        step = 3 - ((code & -code).bit_length() - 1)
        s = f[code - 1] / f[code] - 1
        assert s >= 1 / (ctl.span(step) - 1), (code, step, s)


def test_search_tie_keeps_faster(known):
    # Counts exactly W + 2 at code 3 and W - 2 at code 4 (whole DIV periods in the window).
    p = bands(known, 1e9 * (66 / 64) / 0.94 ** 3, {3: 62 / 66})
    ctl = search(p, 20)
    assert ctl.log[-2:] == [(3, 66), (4, 62)]
    assert ctl.band == 3 and not ctl.search_failed


@pytest.mark.parametrize("slow_count, pick", [(62, 3), (63, 4)])
def test_search_keeps_slower_only_when_nearer_by_more_than_lean(known, slow_count, pick):
    # Code 3 counts W + 3; code 4 counts W - 2 (nearer by 1 = SLOWER_BY: the faster is kept) or
    # W - 1 (nearer by 2: the slower is kept).
    p = bands(known, 1e9 * (67 / 64) / 0.94 ** 3, {3: slow_count / 67})
    ctl = search(p, 20)
    assert ctl.log[-2:] == [(3, 67), (4, slow_count)]
    assert ctl.band == pick and not ctl.search_failed


@pytest.mark.parametrize("rate, dead", [(0.0, True), (0.18, True), (0.4, False)])
def test_dead_ring_fails_search(known, rate, dead):
    # The logic hears the ring through bit 2 of the DIV count: a toggle every 4 DIV edges,
    # so DIV under 4 / DEAD = 0.25 edges a REF period reads as dead in the first count;
    # 0.4 is alive and fails later, on its counts (8, 4, 2 and 1 keep none, then 0 over W).
    p = copy.deepcopy(known)
    f = max(rate, 1e-9) * 20 * 50e6
    p["ring"]["f_hz"] = [[f * (1 + 0.001 * k) for k in range(9)] for _ in range(16)]
    ctl = search(p, 20)
    assert ctl.search_failed
    assert len(ctl.log) == (0 if dead else 5)


def test_override_skips_search(known):
    # the override counts its code once over W at VC_SET and closes on it; the pump code follows
    # that count: band 5 runs 1 GHz x 0.94^5 = 734 MHz, 46 or 47 edges at N = 20, code 3
    ctl = bandsearch.Controller(20, CONSTS, override=5)
    pl = loop.Plant(known)
    states = []
    for _ in range(CONSTS["BIAS_SETTLE"] + CONSTS["SETTLE"] + CONSTS["W"] + 30):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        states.append(ctl.state)
    assert "SEARCHING" not in states and states[-1] == "TRACKING"
    assert ctl.band == 5 and [c for c, _ in ctl.log] == [5]
    assert ctl.log[0][1] in (46, 47)
    assert ctl.pump == bandsearch.pump_code(20, 5, ctl.log[0][1], CONSTS["W"]) == 3
    preset = states.count("PRESETTING")
    assert CONSTS["SETTLE"] + CONSTS["W"] <= preset <= CONSTS["SETTLE"] + CONSTS["W"] + 12


@pytest.mark.parametrize("top_hz", [0.8e9, 3.0e9])
def test_target_outside_bands_fails(known, top_hz):
    # All bands under 1.2 GHz (N = 24) or over 0.8 GHz (N = 16).
    p = bands(known, top_hz, {})
    ctl = search(p, 24 if top_hz < 1e9 else 16)
    assert ctl.search_failed


@pytest.mark.parametrize("dev, fails", [(14.5, True), (10.5, False)])
def test_fail_tolerance(known, dev, fails):
    # Every band faster than 1 GHz: the search ends on code 15 alone, its count dev over W.
    p = bands(known, 1e9 * (1 + dev / 64) / 0.94 ** 15, {})
    ctl = search(p, 20)
    assert [c for c, _ in ctl.log] == [8, 12, 14, 15]
    assert ctl.search_failed is fails
    assert ctl.band == 15


def test_excluded_code_never_chosen(known):
    top = 1e9 * (1 + 0.5 / 64) / 0.94 ** 3
    p = bands(known, top, {3: (1 - 4.5 / 64) / (1 + 0.5 / 64)})
    pl = loop.Plant(p)
    ctl = bandsearch.Controller(20, CONSTS)
    ctl.excluded.add(3)
    for _ in range(1000):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        if ctl.state not in ("BIASING", "SEARCHING"):
            break
    assert ctl.band == 4 and not ctl.search_failed


@pytest.mark.parametrize("dead, within", [(16, 24), (1000, 64 + 32 + 2)])
def test_lock_lost_when_div_stops(known, dead, within):
    # DIV stops while locked and PHERR stays low. The activity flag calls it after DEAD quiet
    # cycles and its two synchroniser flops; with the flag made deaf (DEAD = 1000) the count
    # under way is still pending W + COUNT_LATE cycles after its start, and counts as off W.
    c = dict(CONSTS, DEAD=dead)
    pl, ctl = loop.Plant(known), bandsearch.Controller(20, c)
    held = 0
    for _ in range(2000):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        held = held + 1 if ctl.locked else 0
        if held == 100:
            break
    assert held == 100
    for k in range(1, 200):
        ctl.clock(0, False)
        if not ctl.locked:
            break
    assert k <= within
    states = []
    for _ in range(60):
        ctl.clock(0, False)
        states.append(ctl.state)
    assert "SEARCHING" in states and not ctl.locked
    if dead == 16:
        assert states[-1] == "FAILED"


def test_constants_parse():
    c = bandsearch.parse_constants(PKG_TEXT)
    assert c == CONSTS
    with pytest.raises(bandsearch.ConstantsError, match="DEAD"):
        bandsearch.parse_constants(PKG_TEXT.replace("DEAD", "DEAF"))
    with pytest.raises(bandsearch.ConstantsError, match="K"):
        bandsearch.parse_constants(PKG_TEXT.replace("K = 32", "K = 4*8"))
    with pytest.raises(bandsearch.ConstantsError, match="no such file"):
        bandsearch.read_constants("/nonexistent/ctrl_pkg.sv")


def test_cold_lock_and_relock(known):
    # The logic's own timing, period by period: 2 reset-synchroniser edges and 16 of bias
    # settle; five counts, each SETTLE 8 from the band's change to the gate (TRY, start and
    # arm inside it), the window (16, 32, 32, 64, 64), then the drain (three DIV edges through
    # the gate's flops, two REF flops) and done, judged on the edge that sees done: 6 periods,
    # 8 for the first count (code 8 divides to about 31 MHz); then the found flag, the close
    # and the release period. The known case's first DIV edge (10 VCO cycles after release at
    # T/2) meets the first compared REF edge: 18 + 32 + 2 * 46 + 2 * 78 + 3 = 301 periods.
    cold = loop.coldlock_us(known, 20, CONSTS)
    assert cold == pytest.approx(6.02, abs=0.01)
    # PHERR reads low from the close period (299), but for the search's last PFD pair read
    # once after release (300); through two flops the detector first acts on it low at the
    # clock that ends 303, and after K = 32 such clocks the flag sets, at the clock that ends 334.
    pl, ctl = loop.Plant(known), bandsearch.Controller(20, CONSTS)
    for k in range(600):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        if ctl.locked:
            break
    assert k == 334
    assert loop.relock_us(known, 20, CONSTS) < 2.0


def test_relock_over_the_first_edge_spread(known):
    # The relock row is the slowest of the measured first edge and one VCO period either side.
    at = [loop.relock_at_us(dict(known, divider=dict(known["divider"], first_edge_vco_cycles=
                                                    known["divider"]["first_edge_vco_cycles"] + d)),
                            20, CONSTS) for d in (-1.0, 0.0, 1.0)]
    assert loop.relock_us(known, 20, CONSTS) == max(at)
    assert loop.relock_us(known, 20, CONSTS, first_spread=0) == at[1]


def test_first_edge_by_n(known):
    # The count measured at N, the line between the measured N either side, else the one count.
    assert loop.first_edge_cycles(known, 16) == known["divider"]["first_edge_vco_cycles"]
    by = copy.deepcopy(known)
    by["divider"]["first_edge_by_n"] = {"16": 8.0, "20": 11.0, "24": 13.0}
    assert loop.first_edge_cycles(by, 16) == 8.0
    assert loop.first_edge_cycles(by, 18) == pytest.approx(9.5)
    assert loop.first_edge_cycles(by, 23) == pytest.approx(12.5)
    part = copy.deepcopy(known)
    part["divider"]["first_edge_by_n"] = {"20": 11.0, "24": 13.0}
    with pytest.raises(ValueError, match="outside the measured"):
        loop.first_edge_cycles(part, 17)
    for bad in ({"15": 8.0}, {"x": 8.0}, {"16": -1.0}, {}):
        q = copy.deepcopy(known)
        q["divider"]["first_edge_by_n"] = bad
        with pytest.raises(params.ParamsError, match="first_edge_by_n"):
            params.check(q)


def test_relock_takes_the_first_edge_at_its_n(known):
    # At N = 16 the relock starts from N = 16's count, not the file's one count.
    by = copy.deepcopy(known)
    by["divider"]["first_edge_by_n"] = {"16": 9.0, "24": 13.0}
    one = dict(known, divider=dict(known["divider"], first_edge_vco_cycles=9.0))
    assert loop.relock_us(by, 16, CONSTS) == loop.relock_us(one, 16, CONSTS)


def test_standby_droop(known):
    # 100 periods (2 us) isolated: C1 moves by i t / C1, VCTRL on C2 by i_off t / C2.
    p = copy.deepcopy(known)
    p["filter"]["c1_iso_leak_a"] = -24e-9
    p["pump"]["off_leak_a"] = [0.8e-9] * 9
    pl = loop._locked_plant(p, 0, 0.9, 20)
    for _ in range(100):
        rises, pherr = pl.ref_cycle(0, 20, 0, 0, 0, 0, 1)
        assert rises == [] and pherr is False
    assert pl.vc1_v == pytest.approx(0.9 - 2e-3, abs=1e-9)
    assert pl.vctrl_v == pytest.approx(0.9 + 2e-3, abs=1e-9)
    assert pl.f_vco_hz == 0.0


# Drift

def test_drift_flags_window(known):
    # The run condition 3% slower: lock voltages rise by ln(1/0.97)/0.25 = 0.122 V.
    slow = copy.deepcopy(known)
    slow["ring"]["f_hz"] = [[f * 0.97 for f in row] for row in known["ring"]["f_hz"]]
    rows = drift.drift(known, slow, CONSTS)
    assert [r["n"] for r in rows] == list(range(16, 25))
    for r in rows:
        assert r["v_run"] - r["v_cal"] == pytest.approx(math.log(1 / 0.97) / 0.25, abs=2e-3)
        assert r["ok"] == (0.55 <= r["v_run"] <= 1.25)
    # Back the other way the calibration's code 0 tops out at 1.07 GHz: N = 22 and 23 are
    # counted on it and lock past 1.25 V, and N = 24 (count 51 or 52) fails its search.
    rows_back = drift.drift(slow, known, CONSTS)
    assert [r["ok"] for r in rows_back] == [True] * 6 + [False] * 3
    for r in rows_back:
        if r["code"] is None:
            continue
        assert r["v_run"] - r["v_cal"] == pytest.approx(-math.log(1 / 0.97) / 0.25, abs=2e-3)


# ---- pump-current code ----------------------------------------------------------------------

# (N, band, count over W = 64, code): 8 N count against each band's T W
@pytest.mark.parametrize("n, band, count, code", [
    (20, 6, 64, 1), (20, 3, 64, 3), (20, 10, 64, 0), (20, 5, 58, 2), (20, 5, 57, 3),
    (23, 3, 64, 1), (23, 3, 63, 2), (24, 11, 43, 0), (24, 11, 42, 1), (16, 0, 255, 0)])
def test_pump_code_known(n, band, count, code):
    assert bandsearch.pump_code(n, band, count, 64) == code


def test_pump_code_follows_the_count_not_n():
    # the same band counted at the same speed under two N gives one code; a slow count gives more current
    assert bandsearch.pump_code(16, 6, 80, 64) == bandsearch.pump_code(20, 6, 64, 64) == 1
    assert bandsearch.pump_code(20, 6, 50, 64) == 3
    assert bandsearch.pump_code(20, 6, 90, 64) == 0


def test_count_at_known():
    # 64 x 1.02 GHz / (20 x 50 MHz) = 65.28: floor 65; saturates at 8 bits
    assert bandsearch.count_at(1.02e9, 20, 50e6, 64) == 65
    assert bandsearch.count_at(0.98e9, 20, 50e6, 64) == 62
    assert bandsearch.count_at(9e9, 16, 50e6, 64) == 255


@pytest.mark.parametrize("n, band, count", [(15, 0, 64), (25, 0, 64), (20, -1, 64), (20, 16, 64),
                                            (20.0, 1, 64), (True, 1, 64), (20, "3", 64),
                                            (20, 1, -1), (20, 1, 64.0)])
def test_pump_code_garbled_refused(n, band, count):
    with pytest.raises(ValueError):
        bandsearch.pump_code(n, band, count, 64)


def test_logic_pump_code_from_the_count(known):
    # known's band 0 runs 1 GHz at VC_SET: at N = 20 it counts 64, 8 N count = 10240 under band 0's
    # T0 W = 13824: code 3, as the rule on 8 f/f_REF = 160 gives; N = 16 counts 80, the same code
    assert loop.logic_pump_code(known, 0, 20) == loop.logic_pump_code(known, 0, 16) == 3
    assert loop.logic_pump_code(known, 0, 20) == bandsearch.pump_code_8n(160, 0)


def test_pump_code_scales_loop_gain(known):
    # Unequal gains: the open loop must follow the code's gain exactly, in both directions.
    p = copy.deepcopy(known)
    p["pump"]["code_gain"] = [0.72, 1.0, 1.28, 1.55]
    f = np.array([1e5, 1e6, 5e6])
    g1 = loop.open_loop(p, 4, 0.9, f, pump=1)
    assert np.allclose(loop.open_loop(p, 4, 0.9, f, pump=3) / g1, 1.55, rtol=1e-12)
    assert np.allclose(loop.open_loop(p, 4, 0.9, f, pump=0) / g1, 0.72, rtol=1e-12)
    bw3, _ = loop.bandwidth_pm(p, 4, 0.9, pump=3)
    bw0, _ = loop.bandwidth_pm(p, 4, 0.9, pump=0)
    assert bw3 > 1.5 * bw0


def test_pump_code_of_band_at_vc_set(known):
    # Code 0 runs 1 GHz at VC_SET = 0.9 V: 8N = 160 against band 0's thresholds gives code 3;
    # code 15 runs 1 GHz x 0.94^15 = 395 MHz: 8N = 63, below band 15's T0 (83): code 3 too.
    assert loop.pump_code(known, 0) == bandsearch.pump_code_8n(160, 0) == 3
    assert loop.pump_code(known, 15) == 3


def test_pump_currents_follow_code(known):
    # UP and DN scale with the code's gain; leakage does not; a code outside 0..3 is refused.
    p = copy.deepcopy(known)
    p["pump"]["code_gain"] = [0.72, 1.0, 1.28, 1.55]
    p["pump"]["leak_a"] = [1e-9] * 9
    tab = loop.Plant(p).tab
    up0, dn0, lk0, _ = tab.pump(0.9, 0)
    up3, dn3, lk3, _ = tab.pump(0.9, 3)
    assert up3 / up0 == pytest.approx(1.55 / 0.72, rel=1e-12)
    assert dn3 / dn0 == pytest.approx(1.55 / 0.72, rel=1e-12)
    assert lk3 == lk0 == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        loop.Plant(p).ref_cycle(0, 20, 1, 1, 1, 0, 0, pump=4)
