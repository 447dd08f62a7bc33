"""Charge-pump loop model."""
import math

import numpy as np

try:
    from . import bandsearch
    from . import params as _params
except ImportError:
    import bandsearch
    import params as _params

N_RANGE = range(16, 25)
SUBSTEPS = 16          # phase sub-steps per constant-current segment
SETTLED_S = 100e-12    # phase error that counts as locked
GUARD = 1e-9           # VCO cycles: keeps an edge that rounds onto a period's end in the next


def _as_int(x):
    # Accept a simulator's logic value as well as an int; refuse fractions.
    try:
        i = int(x)
    except (TypeError, ValueError):
        return None
    if isinstance(x, float) and x != i:
        return None
    return i


def _check_code(code):
    c = _as_int(code)
    if c is None or not 0 <= c < _params.N_CODES:
        raise ValueError(f"band code {code!r} outside 0..{_params.N_CODES - 1}")
    return c


def check_n(n):
    """Refuse an N outside 16..24."""
    i = _as_int(n)
    if i is None or i not in N_RANGE:
        raise ValueError(f"N = {n!r} refused: outside {N_RANGE.start}..{N_RANGE.stop - 1}")
    return i


def hermite_slopes(x, y):
    """dy/dx at each point of y(x) (rows of y along x): the parabola through the point and its two
    neighbours, one-sided at the ends, held inside Fritsch and Carlson's monotone region."""
    h, d = np.diff(x), np.diff(y, axis=-1) / np.diff(x)
    m = np.empty_like(y)
    m[..., 1:-1] = (h[1:] * d[..., :-1] + h[:-1] * d[..., 1:]) / (h[:-1] + h[1:])
    m[..., 0] = ((2 * h[0] + h[1]) * d[..., 0] - h[0] * d[..., 1]) / (h[0] + h[1])
    m[..., -1] = ((2 * h[-1] + h[-2]) * d[..., -1] - h[-1] * d[..., -2]) / (h[-1] + h[-2])
    d_lo = np.concatenate([d[..., :1], d], axis=-1)
    d_hi = np.concatenate([d, d[..., -1:]], axis=-1)
    return np.clip(m, 0.0, 3 * np.minimum(d_lo, d_hi))


class Tables:
    """The parameter file's curves, ready to interpolate."""

    def __init__(self, p):
        self.p = p
        self.vdd = p["vdd_v"]
        self.rv = np.array(p["ring"]["v_v"])
        self.logf = np.log(np.array(p["ring"]["f_hz"]))
        for code, row in enumerate(self.logf):
            if np.any(np.diff(row) <= 0):
                raise ValueError(f"ring.f_hz[{code}]: not rising with VCTRL")
        self.m = hermite_slopes(self.rv, self.logf)
        # Take the measured slope at the window's ends: ln f bends inside the first 0.1 V
        ends = p["ring"].get("kvco_ends_hz_v")
        if ends is not None:
            for side, v in enumerate(_params.WINDOW_V):
                k = int(np.argmin(np.abs(self.rv - v)))
                self.m[:, k] = [e[side] / math.exp(row[k]) for e, row in zip(ends, self.logf)]
        pump = p["pump"]
        self.pv = np.array(pump["v_v"])
        self.i_up = np.array(pump["i_up_a"])
        self.i_dn = np.array(pump["i_dn_a"])
        self.leak = np.array(pump["leak_a"])
        self.off_leak = np.array(pump["off_leak_a"])
        self.code_gain = pump["code_gain"]
        self._w = None

    def log_f(self, code, v):
        """ln f and d(ln f)/dv: a cubic Hermite on the measured points, straight past the ends."""
        k = np.clip(np.searchsorted(self.rv, v, side="right") - 1, 0, len(self.rv) - 2)
        h = self.rv[k + 1] - self.rv[k]
        y0, y1 = self.logf[code, k], self.logf[code, k + 1]
        m0, m1 = self.m[code, k] * h, self.m[code, k + 1] * h
        t = (v - self.rv[k]) / h
        u = np.clip(t, 0.0, 1.0)
        a, b = 3 * (y1 - y0) - 2 * m0 - m1, m0 + m1 - 2 * (y1 - y0)
        dy = m0 + 2 * a * u + 3 * b * u * u
        return y0 + m0 * u + a * u * u + b * u ** 3 + dy * (t - u), dy / h

    def f(self, code, v):
        return np.exp(self.log_f(code, np.clip(v, 0.0, self.vdd))[0])

    def kvco(self, code, v):
        # Kvco = f · d(ln f)/dv at the point.
        lf, g = self.log_f(code, min(max(float(v), 0.0), self.vdd))
        return float(np.exp(lf) * g)

    def pump(self, v, code=1):
        # Hold the end values outside the pump's points; the code scales UP and DN alike.
        g = self.code_gain[code]
        return tuple(float(np.interp(v, self.pv, a)) * k
                     for a, k in ((self.i_up, g), (self.i_dn, g), (self.leak, 1.0), (self.off_leak, 1.0)))

    def pump_code(self, band):
        """The logic's pump code for a lock in this band at VC_SET (N taken as f/f_ref there)."""
        n8 = int(round(8 * float(self.f(band, self.p["vc_set_v"])) / self.p["f_ref_hz"]))
        return bandsearch.pump_code_8n(n8, band)

    def logic_pump_code(self, band, n, w=None):
        """The pump code the logic sets when this band runs at N, searched or overridden: from the
        band's count at VC_SET over W, taken as the floor of W f / (N f_ref)."""
        if w is None:
            self._w = self._w or bandsearch.read_constants()["W"]
            w = self._w
        count = bandsearch.count_at(float(self.f(band, self.p["vc_set_v"])), n, self.p["f_ref_hz"], w)
        return bandsearch.pump_code(n, band, count, w)

    def lock_v(self, code, f_target):
        # Newton on ln f from the chord of the bracketing points.
        lt, row = math.log(f_target), self.logf[code]
        k = int(np.clip(np.searchsorted(row, lt, side="right") - 1, 0, len(self.rv) - 2))
        v = self.rv[k] + (lt - row[k]) * (self.rv[k + 1] - self.rv[k]) / (row[k + 1] - row[k])
        for _ in range(50):
            lf, g = self.log_f(code, v)
            step = (lf - lt) / g
            v -= step
            if abs(step) < 1e-12:
                return float(v)
        raise ValueError(f"ring.f_hz[{code}]: no VCTRL reaches {f_target:.6g} Hz")


def _tables(params):
    return params if isinstance(params, Tables) else Tables(_params.check(params))


def f_vco(params, code, v):
    """VCO frequency (Hz) at a band code and VCTRL."""
    return float(_tables(params).f(_check_code(code), v))


def kvco(params, code, v):
    """Kvco (Hz/V): the interpolated curve's local derivative at v."""
    return _tables(params).kvco(_check_code(code), v)


def lock_vctrl(params, code, n):
    """VCTRL at which band `code` runs at N·f_ref."""
    t = _tables(params)
    return t.lock_v(_check_code(code), check_n(n) * t.p["f_ref_hz"])


def pump_code(params, code):
    """The pump code the logic sets for a lock in band `code` at VC_SET."""
    return _tables(params).pump_code(_check_code(code))


def logic_pump_code(params, code, n):
    """The pump code the logic sets when band `code` runs at N, searched or overridden."""
    return _tables(params).logic_pump_code(_check_code(code), check_n(n))


def lock_points(params):
    """Both ends of each band's part that N = 16..24 can lock in the window: (code, N, VCTRL)."""
    t = _tables(params)
    f_ref = t.p["f_ref_hz"]
    out = []
    for code in range(_params.N_CODES):
        lo, hi = (float(t.f(code, v)) for v in _params.WINDOW_V)
        ns = [n for n in N_RANGE if lo <= n * f_ref <= hi]
        for n in sorted({ns[0], ns[-1]}) if ns else ():
            out.append((code, n, t.lock_v(code, n * f_ref)))
    return out


def open_loop(params, code, v, f_hz, pump=None):
    """Open-loop gain G(j2πf), the loop locked at VCTRL v (pump code: the band's, if None)."""
    t = _tables(params)
    code = _check_code(code)
    p = t.p
    flt = p["filter"]
    r, c1, c2 = flt["r_ohm"], flt["c1_f"], flt["c2_f"]
    i_up, i_dn, _, _ = t.pump(v, t.pump_code(code) if pump is None else pump)
    icp = 0.5 * (i_up + i_dn)
    n_eff = t.f(code, v) / p["f_ref_hz"]
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z = (r + 1 / (s * c1)) / (1 + s * c2 * (r + 1 / (s * c1)))
    # Pump gain Icp/(2π) A/rad, oscillator 2π·Kvco rad/s/V.
    return icp / (2 * np.pi) * z * 2 * np.pi * t.kvco(code, v) / (s * n_eff) \
        * np.exp(-s / (2 * p["f_ref_hz"]))


def _phase_deg(params, code, v, f_hz, pump=None):
    # Z of a passive network lies in -90..0 degrees: no unwrapping needed.
    t = _tables(params)
    g = open_loop(t, code, v, f_hz, pump)
    delay = np.exp(-2j * np.pi * np.asarray(f_hz) / (2 * t.p["f_ref_hz"]))
    return np.degrees(np.angle(g / delay * 1j) - np.pi / 2
                      - np.pi * np.asarray(f_hz) / t.p["f_ref_hz"])


def bandwidth_pm(params, code, v, pump=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) at VCTRL v."""
    t = _tables(params)
    f_nyq = t.p["f_ref_hz"] / 2
    # Scan a log grid, then bisect the highest crossing on log f.
    grid = np.logspace(3, math.log10(f_nyq), 400)
    mag = np.log(np.abs(open_loop(t, code, v, grid, pump)))
    above = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if mag[0] <= 0 or len(above) == 0:
        raise ValueError(f"code {code}, {v:.3f} V: no unity-gain crossing in 1 kHz..{f_nyq:.3g} Hz")
    lo, hi = math.log(grid[above[-1]]), math.log(grid[above[-1] + 1])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if np.log(abs(open_loop(t, code, v, math.exp(mid), pump))) > 0:
            lo = mid
        else:
            hi = mid
    fc = math.exp(0.5 * (lo + hi))
    return fc, 180.0 + float(_phase_deg(t, code, v, fc, pump))


class Plant:
    """The loop's analog part, one reference period a call."""

    def __init__(self, params, seed=1, draw_first_edge=False):
        self.tab = _tables(params)
        self.rng = np.random.default_rng(seed)
        self.draw_first_edge = draw_first_edge  # a bench's random DIV phase, drawn from the seed
        self.first_edge_cycles = None
        self.t_s = 0.0
        self.vctrl_v = 0.0
        self.vc1_v = 0.0
        self.phase = float(self.rng.random())   # VCO cycles, arbitrary at power-up
        self.ring_on_at = None
        self.next_div = None                    # VCO phase of the next DIV rising edge
        self.up = self.dn = False
        self.up_t = self.dn_t = None
        self.reset_at = None
        self.phase_error_s = math.nan
        self.f_vco_hz = 0.0
        self.compared = None                    # list of (REF, DIV) edge times when recording
        self._ref_at = 0.0                      # REF edge within the period (moved only by step_response)
        self._vco_en = False
        self.en_at = None                       # VCO_EN's last rise: the wake kick counts from it
        self._div_rstn = False
        self._pair_new = False
        self.pump_code = 1

    # Read every figure through the tables, so that a bench may swap them mid-run.
    @property
    def p(self):
        return self.tab.p

    @property
    def T(self):
        return 1.0 / self.tab.p["f_ref_hz"]

    @property
    def c1(self):
        return self.tab.p["filter"]["c1_f"]

    @property
    def c2(self):
        return self.tab.p["filter"]["c2_f"]

    @property
    def tau(self):
        flt = self.tab.p["filter"]
        return flt["r_ohm"] * flt["c1_f"] * flt["c2_f"] / (flt["c1_f"] + flt["c2_f"])

    # Filter: Q = C1·V1 + C2·V rises linearly, D = V - V1 relaxes with tau.
    def _path(self, ts, i_node, i_c1, iso):
        v0, v10 = self.vctrl_v, self.vc1_v
        c1, c2 = self.c1, self.c2
        if iso:
            return v0 + i_node * ts / c2, v10 + i_c1 * ts / c1
        q = c1 * v10 + c2 * v0 + (i_node + i_c1) * ts
        d_inf = self.tau * (i_node / c2 - i_c1 / c1)
        d = d_inf + (v0 - v10 - d_inf) * np.exp(-ts / self.tau)
        return (q + c1 * d) / (c1 + c2), (q - c2 * d) / (c1 + c2)

    def _advance(self, t_a, t_b, code, drive, target):
        """Move the state from t_a to at most t_b; return the DIV crossing time or None."""
        dt = t_b - t_a
        ring = self.ring_on_at is not None and t_a >= self.ring_on_at
        hold, i_node, i_c1, iso = drive
        if hold is not None:
            f0 = float(self.tab.f(code, hold)) * self._kick(t_a) if ring else 0.0
            t_c = None
            if ring and target is not None:
                need = target - self.phase
                if need < f0 * dt or need <= 0:
                    t_c = t_a + max(need, 0.0) / f0
                    if t_c >= t_b and need > 0:
                        t_c = None
            if t_c is not None:
                self.phase = target
            else:
                self.phase += f0 * (t_b - t_a)
                if target is not None and ring:
                    self.phase = min(self.phase, target - GUARD)
            self.vctrl_v = self.vc1_v = hold
            self.f_vco_hz = f0
            return t_c
        ts = np.linspace(0.0, max(dt, 0.0), SUBSTEPS + 1)
        vs, v1s = self._path(ts, i_node, i_c1, iso)
        if not ring:
            self.vctrl_v, self.vc1_v = self._clamp(vs[-1]), self._clamp(v1s[-1])
            self.f_vco_hz = 0.0
            return None
        fs = self.tab.f(code, vs) * self._kick(t_a + ts)
        h = ts[1] - ts[0]
        cum = np.concatenate(([0.0], np.cumsum(0.5 * h * (fs[:-1] + fs[1:]))))
        t_c = None
        if target is not None and (target - self.phase < cum[-1] or target <= self.phase):
            need = max(target - self.phase, 0.0)
            k = int(np.searchsorted(cum, need, side="left"))
            k = min(max(k, 1), SUBSTEPS)
            # Solve the quadratic phase of a linear f inside sub-step k.
            fa, fb, rest = fs[k - 1], fs[k], need - cum[k - 1]
            a = 0.5 * (fb - fa) / h if h > 0 else 0.0
            if abs(a) * h * h < 1e-12 * max(fa * h, 1e-30):
                tau = rest / fa
            else:
                tau = (-fa + math.sqrt(max(fa * fa + 4 * a * rest, 0.0))) / (2 * a)
            t_c = t_a + ts[k - 1] + min(max(tau, 0.0), h)
        if t_c is not None and (t_c < t_b or need == 0):
            v, v1 = self._path(np.array([t_c - t_a]), i_node, i_c1, iso)
            self.vctrl_v, self.vc1_v = self._clamp(v[0]), self._clamp(v1[0])
            self.phase = target
            self.f_vco_hz = float(self.tab.f(code, self.vctrl_v))
            return t_c
        self.phase += cum[-1]
        if target is not None:
            self.phase = min(self.phase, target - GUARD)
        self.vctrl_v, self.vc1_v = self._clamp(vs[-1]), self._clamp(v1s[-1])
        self.f_vco_hz = float(fs[-1])
        return None

    def _kick(self, t):
        """The ring's frequency after VCO_EN rises against its running frequency (wake kick)."""
        ring = self.p["ring"]
        a, tau, c = ring.get("wake_kick", 0.0), ring.get("wake_tau_s", 0.0), ring.get("wake_floor", 0.0)
        if self.en_at is None or tau <= 0.0:
            return 1.0
        return 1.0 + c + a * np.exp(-np.maximum(np.asarray(t) - self.en_at, 0.0) / tau)

    def _clamp(self, v):
        return min(max(float(v), 0.0), self.tab.vdd)

    def _drive(self, cp_en, vc_set, c1_iso):
        if vc_set:
            return (self.p["vc_set_v"], 0.0, 0.0, False)
        i_up, i_dn, leak, off = self.tab.pump(self.vctrl_v, self.pump_code)
        i = leak + (i_up if self.up else 0.0) - (i_dn if self.dn else 0.0) if cp_en else off
        i_c1 = self.p["filter"]["c1_iso_leak_a"] if c1_iso else 0.0
        return (None, i, i_c1, bool(c1_iso))

    def _compare(self, t):
        # Both flip-flops set: record the pair, reset after the delay.
        self.reset_at = t + self.p["pfd"]["reset_s"]
        self.phase_error_s = float(self.dn_t - self.up_t)
        self._pair_new = True
        if self.compared is not None:
            self.compared.append((self.up_t, self.dn_t))

    def ref_cycle(self, band, n, vco_en, cp_en, div_rstn, vc_set, c1_iso, pump=1):
        """One REF period; return (DIV rising edges in [0, T), PHERR at REF's falling edge)."""
        code = _check_code(band)
        if pump not in range(_params.N_PUMP_CODES):
            raise ValueError(f"pump code {pump!r} outside 0..{_params.N_PUMP_CODES - 1}")
        self.pump_code = pump
        n = check_n(n)
        T, t0 = self.T, self.t_s
        t_end = t0 + T
        if vco_en and not self._vco_en:
            self.ring_on_at = t0 + self.p["ring"]["start_s"]
            self.en_at = t0
        elif not vco_en:
            self.ring_on_at = None
        release = None
        if not div_rstn:
            self.next_div = None
            self.up = self.dn = False
            self.reset_at = None
        elif not self._div_rstn:
            release = t0 + T / 2
        self._vco_en, self._div_rstn = bool(vco_en), bool(div_rstn)
        fixed = {"ref": t0 + self._ref_at, "sample": t0 + (self._ref_at + T / 2) % T}
        if release is not None:
            fixed["release"] = release
        if self.ring_on_at is not None and t0 < self.ring_on_at < t_end:
            fixed["ring"] = self.ring_on_at
        rises, pherr = [], False
        t = t0
        while True:
            cands = dict(fixed)
            if self.reset_at is not None and self.reset_at < t_end:
                cands["reset"] = max(self.reset_at, t)
            cands["end"] = t_end
            # Same-time events go REF, release, reset, sample, ring, end.
            order = ("ref", "release", "reset", "sample", "ring", "end")
            kind = min(cands, key=lambda k: (cands[k], order.index(k)))
            t_n = cands[kind]
            drive = self._drive(cp_en, vc_set, c1_iso)
            t_c = self._advance(t, t_n, code, drive, self.next_div)
            if t_c is not None:
                t = t_c
                rises.append(float(t - t0))
                self.next_div += n
                if self.reset_at is None and not self.dn:
                    self.dn, self.dn_t = True, t
                    if self.up:
                        self._compare(t)
                continue
            t = t_n
            if kind == "end":
                break
            fixed.pop(kind, None)
            if kind == "reset":
                self.up = self.dn = False
                self.reset_at = None
            elif kind == "release":
                first = first_edge_cycles(self.tab, n)
                if self.draw_first_edge:
                    first = 1.0 + (n - 1) * float(self.rng.random())
                self.first_edge_cycles = first
                self.next_div = self.phase + first
            elif kind == "ref":
                if self.next_div is not None and self.reset_at is None and not self.up:
                    self.up, self.up_t = True, t
                    if self.dn:
                        self._compare(t)
            elif kind == "sample":
                pherr = self._pherr(t)
        self.t_s = t_end
        return rises, pherr

    def _pherr(self, t):
        thr = self.p["lockwin"]["threshold_s"]
        if self.next_div is None:
            return False
        if self.up != self.dn:
            return bool(t - (self.up_t if self.up else self.dn_t) > thr)
        if self._pair_new:
            self._pair_new = False
            return bool(abs(self.phase_error_s) > thr)
        return False


def _locked_plant(params, code, v0, n):
    """A plant in lock at VCTRL v0: DIV and REF edges together at mid-period."""
    pl = Plant(params)
    pl.vctrl_v = pl.vc1_v = float(v0)
    pl.ring_on_at = -1.0
    pl._vco_en = pl._div_rstn = True
    pl._ref_at = pl.T / 2
    pl.phase = 0.0
    pl.next_div = float(pl.tab.f(code, v0)) * pl.T / 2
    pl.compared = []
    return pl


def step_response(params, code, v0, n, step_s, cycles, settle=0, pump=None):
    """Phase error (DIV − REF, s) per compared REF edge after REF moves later by step_s.

    The pump runs at the code the logic sets for N in this band, unless one is given.
    """
    code, n = _check_code(code), check_n(n)
    pump = logic_pump_code(params, code, n) if pump is None else pump
    pl = _locked_plant(params, code, v0, n)
    if abs(step_s) >= pl.T / 2:
        raise ValueError(f"step {step_s} s: must be under half a reference period")
    for _ in range(settle):
        pl.ref_cycle(code, n, 1, 1, 1, 0, 0, pump)
    start = len(pl.compared)
    pl._ref_at += step_s
    for _ in range(cycles + 4):
        if len(pl.compared) - start >= cycles:
            break
        pl.ref_cycle(code, n, 1, 1, 1, 0, 0, pump)
    err = [d - r for r, d in pl.compared[start:start + cycles]]
    return np.array(err + [math.nan] * (cycles - len(err)))


def settle_time(pairs, t_from, limit=SETTLED_S):
    """Time from t_from to the last compared edge outside the limit; inf if none settle."""
    if not pairs:
        return math.inf
    errs = [(r, abs(d - r)) for r, d in pairs if r >= t_from]
    if not errs or errs[-1][1] > limit:
        return math.inf
    last_bad = t_from
    for r, e in errs:
        if e > limit:
            last_bad = r
    later = [r for r, _ in errs if r > last_bad]
    return (later[0] if later else math.inf) - t_from


def coldlock_us(params, n, consts=None, max_cycles=20000, hold=200):
    """From reset, through the band search, to a phase error within 100 ps (µs)."""
    t = _tables(params)
    n = check_n(n)
    pl = Plant(t)
    pl.compared = []
    ctl = bandsearch.Controller(n, consts)
    return _run_to_lock(pl, ctl, 0.0, max_cycles, hold)


def _run_to_lock(pl, ctl, t_from, max_cycles, hold):
    since = None
    for _ in range(max_cycles):
        out = ctl.outputs()
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **out)
        ctl.clock(len(rises), pherr)
        if ctl.search_failed:
            return math.inf
        since = (since or 0) + 1 if ctl.locked else None
        if since is not None and since >= hold:
            ts = settle_time(pl.compared, t_from)
            if math.isfinite(ts):
                return ts * 1e6
    return math.inf


# The divider retimes its release onto the ring, so the first DIV edge after a release falls
# anywhere within one VCO period (the divider start's row) of the count the bench measured once.
FIRST_SPREAD = 1.0


def first_edge_cycles(params, n):
    """VCO cycles from the divider's release to its first DIV edge at N: the count measured at
    that N, else the line through the nearest measured N on either side, else the one count."""
    d = _tables(params).p["divider"]
    by = {int(k): v for k, v in d.get("first_edge_by_n", {}).items()}
    if not by:
        return d["first_edge_vco_cycles"]
    if n in by:
        return by[n]
    lo = max((k for k in by if k < n), default=None)
    hi = min((k for k in by if k > n), default=None)
    if lo is None or hi is None:
        raise ValueError(f"N = {n} lies outside the measured first edges at N = {sorted(by)}")
    return by[lo] + (by[hi] - by[lo]) * (n - lo) / (hi - lo)


def relock_us(params, n, consts=None, standby_s=100e-6, max_cycles=20000, hold=200,
              first_spread=FIRST_SPREAD):
    """After standby_s of standby, wake as the logic does; time to 100 ps (µs), the slowest of the
    first DIV edge at N's measured count and first_spread VCO cycles either side of it."""
    base = _tables(params).p
    first = first_edge_cycles(base, check_n(n))
    div = {k: v for k, v in base["divider"].items() if k != "first_edge_by_n"}
    shifts = (0.0, -first_spread, first_spread) if first_spread else (0.0,)
    return max(relock_at_us(dict(base, divider=dict(div, first_edge_vco_cycles=first + d)),
                            n, consts, standby_s, max_cycles, hold) for d in shifts)


def relock_at_us(params, n, consts=None, standby_s=100e-6, max_cycles=20000, hold=200):
    """relock_us with the first DIV edge at N's count alone."""
    t = _tables(params)
    n = check_n(n)
    pl = Plant(t)
    pl.compared = []
    ctl = bandsearch.Controller(n, consts)
    if not math.isfinite(_run_to_lock(pl, ctl, 0.0, max_cycles, hold)):
        return math.inf
    ctl.standby = True
    for _ in range(int(round(standby_s / pl.T))):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
    ctl.standby = False
    t_wake = pl.t_s
    return _run_to_lock(pl, ctl, t_wake, max_cycles, hold)
