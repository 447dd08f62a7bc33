"""Noise budget."""
import math

import numpy as np

try:
    from . import loop as _loop
    from . import params as _params
except ImportError:
    import loop as _loop
    import params as _params

K_B = 1.380649e-23
BAND_HZ = (10e3, 25e6)         # integration band of the specification's jitter row
GRID_POINTS = 2000             # log-spaced points over the band
SOURCES = ("vco_stages", "vco_bias", "pump", "filter_r", "filter_other", "refbuf", "pfd", "divider")
KEYS = {
    "op.code": "int", "op.vctrl_v": "num", "op.f_hz": "pos",
    "ring.f_hz": "pos", "ring.i_stage_a": "pos", "ring.white_c": "nonneg", "ring.flicker_c": "nonneg",
    "ring.flicker_ef": "pos", "ring.v_v": "axis", "ring.i_stage_v_a": "posvec",
    "ring.bias_f_hz": "axis", "ring.bias_sf_hz2_hz": "nonnegvec",
    "pump.vctrl_v": "num", "pump.i_up_a": "pos", "pump.i_dn_a": "pos", "pump.f_hz": "axis",
    "pump.s_white_a2_hz": "nonnegvec", "pump.s_flicker_a2_hz": "nonnegvec",
    "filter.other_f_hz": "axis", "filter.other_v2_hz": "nonnegvec",
    "edges.refbuf_s": "nonneg", "edges.pfd_s": "nonneg", "edges.divider_s": "nonneg",
}
SAME_LENGTH = [("ring.v_v", "ring.i_stage_v_a"), ("ring.bias_f_hz", "ring.bias_sf_hz2_hz"),
               ("pump.f_hz", "pump.s_white_a2_hz"), ("pump.f_hz", "pump.s_flicker_a2_hz"),
               ("filter.other_f_hz", "filter.other_v2_hz")]


def _get(node, key):
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise _params.ParamsError(f"noise.{key}: missing")
        node = node[part]
    return node


def check(noise):
    """Refuse a missing or garbled `noise` object, naming the key."""
    if not isinstance(noise, dict):
        raise _params.ParamsError("noise: missing or not an object")
    for key, kind in KEYS.items():
        x = _get(noise, key)
        if kind.endswith("vec") or kind == "axis":
            if not isinstance(x, list) or len(x) < 2:
                raise _params.ParamsError(f"noise.{key}: not a list of numbers")
            vals = x
        else:
            vals = [x]
        for e in vals:
            if isinstance(e, bool) or not isinstance(e, (int, float)) or not math.isfinite(e):
                raise _params.ParamsError(f"noise.{key}: not a finite number: {e!r}")
            if kind in ("pos", "posvec") and e <= 0:
                raise _params.ParamsError(f"noise.{key}: must be positive, is {e!r}")
            if kind in ("nonneg", "nonnegvec") and e < 0:
                raise _params.ParamsError(f"noise.{key}: must not be negative, is {e!r}")
        if kind == "int" and not isinstance(x, int):
            raise _params.ParamsError(f"noise.{key}: not a band code: {x!r}")
        if kind == "axis" and any(b <= a for a, b in zip(x, x[1:])):
            raise _params.ParamsError(f"noise.{key}: not ascending")
    for a, b in SAME_LENGTH:
        if len(_get(noise, a)) != len(_get(noise, b)):
            raise _params.ParamsError(f"noise.{b}: length differs from noise.{a}")
    return noise


def _noise(params):
    if not isinstance(params, dict) or "noise" not in params:
        raise _params.ParamsError("noise: missing")
    return check(params["noise"])


def _loglog(f, fx, sx):
    # Interpolate a PSD in log-log; hold the end slopes outside the table.
    lf, lx = np.log(fx), np.log(np.maximum(sx, 1e-300))
    y = np.interp(np.log(f), lf, lx)
    lo, hi = np.log(f) < lf[0], np.log(f) > lf[-1]
    y = np.where(lo, lx[0] + (np.log(f) - lf[0]) * (lx[1] - lx[0]) / (lf[1] - lf[0]), y)
    y = np.where(hi, lx[-1] + (np.log(f) - lf[-1]) * (lx[-1] - lx[-2]) / (lf[-1] - lf[-2]), y)
    return np.exp(y)


def integrate(f_hz, s):
    """Integral of a PSD over its frequency grid (trapezoids in log f)."""
    f_hz, s = np.asarray(f_hz, float), np.asarray(s, float)
    return float(np.trapezoid(s * f_hz, np.log(f_hz)))


def grid(band=BAND_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def thermal_v2_hz(r_ohm, temp_c):
    """4kTR of a resistor (V^2/Hz)."""
    return 4 * K_B * (temp_c + 273.15) * r_ohm


def shaping(params, code, v, f_hz, pump=None):
    """|1/(1+G)|^2 for the oscillator's own noise and |G/(1+G)|^2 for the PFD input's."""
    g = _loop.open_loop(params, code, v, f_hz, pump)
    return np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


def vco_time_psd(params, code, v, n, f_hz):
    """Timing PSD (s^2/Hz) at the VCO, closed loop, by source."""
    p = _params.check(params)
    nz = _noise(p)
    f = np.asarray(f_hz, float)
    f_ref = p["f_ref_hz"]
    f_vco = _loop.f_vco(p, code, v)
    pcode = _loop.logic_pump_code(p, code, n)
    hv, hr = shaping(p, code, v, f, pcode)

    # ring: measured at one point, scaled as f^2 / I to this one
    ring = nz["ring"]
    i_now = float(np.interp(v, ring["v_v"], ring["i_stage_v_a"]))
    scale = (f_vco / ring["f_hz"]) ** 2 * ring["i_stage_a"] / i_now
    s_stage = (ring["white_c"] / f ** 2 + ring["flicker_c"] / f ** (2 + ring["flicker_ef"])) * scale
    s_bias = _loglog(f, ring["bias_f_hz"], ring["bias_sf_hz2_hz"]) / f ** 2 * scale
    to_t = 1 / (2 * math.pi * f_vco) ** 2
    out = {"vco_stages": s_stage * to_t * hv, "vco_bias": s_bias * to_t * hv}

    # pump: gated for the reset pulse, white by the duty, flicker by its square
    pump = nz["pump"]
    pv = p["pump"]["v_v"]
    icp = 0.5 * (np.interp(v, pv, p["pump"]["i_up_a"]) + np.interp(v, pv, p["pump"]["i_dn_a"]))
    icp *= p["pump"]["code_gain"][pcode]
    icp_meas = 0.5 * (pump["i_up_a"] + pump["i_dn_a"])
    d = p["pfd"]["reset_s"] * f_ref
    s_i = (d * _loglog(f, pump["f_hz"], pump["s_white_a2_hz"]) +
           d ** 2 * _loglog(f, pump["f_hz"], pump["s_flicker_a2_hz"])) * icp / icp_meas
    out["pump"] = s_i / (icp * f_ref) ** 2 * hr

    # filter resistor: 4kTR through C1 and C2 onto VCTRL, then the oscillator's gain
    flt = p["filter"]
    r, c1, c2 = flt["r_ohm"], flt["c1_f"], flt["c2_f"]
    s = 2j * math.pi * f
    h_r = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    kv = _loop.kvco(p, code, v)
    s_phi = thermal_v2_hz(r, p["temp_c"]) * np.abs(h_r) ** 2 * (kv / f) ** 2
    out["filter_r"] = s_phi * to_t * hv
    # the rest of the filter's own noise on VCTRL (preset switches, leakage), as .noise gave it;
    # the isolation gate's is in 4kTR above, its resistance being inside the fitted R
    s_other = _loglog(f, nz["filter"]["other_f_hz"], nz["filter"]["other_v2_hz"])
    out["filter_other"] = s_other * (kv / f) ** 2 * to_t * hv

    # edges: white timing noise at the PFD input, one sample a reference period
    edges = nz["edges"]
    for key, src in (("refbuf_s", "refbuf"), ("pfd_s", "pfd"), ("divider_s", "divider")):
        out[src] = np.full_like(f, 2 * edges[key] ** 2 / f_ref) * hr
    return out


def jitter(params, code, v, n):
    """Rms jitter (ps) at CLKOUT, 10 kHz to 25 MHz, by source and in total (rss)."""
    _loop.check_n(n)
    f = grid()
    psd = vco_time_psd(params, code, v, n, f)
    out = {k: math.sqrt(integrate(f, psd[k])) * 1e12 for k in SOURCES}
    out["total"] = math.sqrt(sum(x ** 2 for x in out.values()))
    return out


def phase_noise(params, code, v, n, f_hz):
    """Single-sideband phase noise (dBc/Hz) at CLKOUT by source, and the total."""
    _loop.check_n(n)
    p = _params.check(params)
    f = np.asarray(f_hz, float)
    psd = vco_time_psd(p, code, v, n, f)
    f_out = _loop.f_vco(p, code, v) / 2
    psd["total"] = sum(psd[k] for k in SOURCES)
    with np.errstate(divide="ignore"):
        return {k: 10 * np.log10((2 * math.pi * f_out) ** 2 * x / 2) for k, x in psd.items()}
