"""Loop parameter file."""
import copy
import json
import math
import os

N_CODES = 16
N_PUMP_CODES = 4
N_RANGE = (16, 24)
WINDOW_V = (0.5, 1.3)


class ParamsError(ValueError):
    """A parameter file that can't be used; the message names the key."""


def _nest(flat):
    # Accept "ring.v_v" style keys as well as nested objects.
    out = {}
    for key, val in flat.items():
        node = out
        parts = key.split(".")
        for p in parts[:-1]:
            node = node.setdefault(p, {})
            if not isinstance(node, dict):
                raise ParamsError(f"{key}: '{p}' is both a value and an object")
        if isinstance(val, dict) and isinstance(node.get(parts[-1]), dict):
            node[parts[-1]].update(val)
        else:
            node[parts[-1]] = val
    return out


def _get(p, key):
    node = p
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ParamsError(f"{key}: missing")
        node = node[part]
    return node


def _number(p, key, positive=False, nonneg=False):
    x = _get(p, key)
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ParamsError(f"{key}: not a number: {x!r}")
    if not math.isfinite(x):
        raise ParamsError(f"{key}: not finite: {x!r}")
    if positive and x <= 0:
        raise ParamsError(f"{key}: must be positive, is {x!r}")
    if nonneg and x < 0:
        raise ParamsError(f"{key}: must not be negative, is {x!r}")
    return float(x)


def _vector(p, key, length=None, positive=False, node=None):
    x = _get(p, key) if node is None else node
    if not isinstance(x, list) or not x:
        raise ParamsError(f"{key}: not a list of numbers")
    if length is not None and len(x) != length:
        raise ParamsError(f"{key}: length {len(x)}, expected {length}")
    for i, e in enumerate(x):
        if isinstance(e, bool) or not isinstance(e, (int, float)):
            raise ParamsError(f"{key}[{i}]: not a number: {e!r}")
        if not math.isfinite(e):
            raise ParamsError(f"{key}[{i}]: not finite: {e!r}")
        if positive and e <= 0:
            raise ParamsError(f"{key}[{i}]: must be positive, is {e!r}")
    return [float(e) for e in x]


def _axis(p, key):
    v = _vector(p, key)
    if len(v) < 2:
        raise ParamsError(f"{key}: needs at least two points")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise ParamsError(f"{key}: not ascending")
    if v[0] > WINDOW_V[0] + 1e-9 or v[-1] < WINDOW_V[1] - 1e-9:
        raise ParamsError(f"{key}: {v[0]}..{v[-1]} V does not cover the window "
                          f"{WINDOW_V[0]}..{WINDOW_V[1]} V")
    return v


def check(params):
    """Check a parameter dict; return it nested, with every number as float."""
    if not isinstance(params, dict):
        raise ParamsError("(top): not a JSON object")
    p = _nest(copy.deepcopy(params))
    corner = _get(p, "corner")
    if not isinstance(corner, str) or not corner:
        raise ParamsError(f"corner: not a name: {corner!r}")
    for key in ("vdd_v", "f_ref_hz", "ring.start_s", "filter.r_ohm", "filter.c1_f",
                "filter.c2_f", "vc_set_v", "lockwin.threshold_s"):
        _set(p, key, _number(p, key, positive=True))
    for key in ("pfd.reset_s", "divider.first_edge_vco_cycles"):
        _set(p, key, _number(p, key, nonneg=True))
    # the first DIV edge at each N the model bench measured: none in older parameter files
    if "first_edge_by_n" in p["divider"]:
        by = p["divider"]["first_edge_by_n"]
        if not isinstance(by, dict) or not by:
            raise ParamsError("divider.first_edge_by_n: not an object of N and VCO cycles")
        out = {}
        for k in by:
            if not str(k).isdigit() or not N_RANGE[0] <= int(k) <= N_RANGE[1]:
                raise ParamsError(f"divider.first_edge_by_n: {k!r} is not an N in "
                                  f"{N_RANGE[0]}..{N_RANGE[1]}")
            out[str(int(k))] = _number(p, f"divider.first_edge_by_n.{k}", nonneg=True)
        _set(p, "divider.first_edge_by_n", out)
    for key in ("temp_c", "filter.c1_iso_leak_a"):
        _set(p, key, _number(p, key))
    # the wake kick, where the model bench measured it: none in older parameter files
    if any(k in p["ring"] for k in ("wake_kick", "wake_tau_s", "wake_floor")):
        _set(p, "ring.wake_kick", _number(p, "ring.wake_kick"))
        _set(p, "ring.wake_tau_s", _number(p, "ring.wake_tau_s", positive=True))
        _set(p, "ring.wake_floor", _number(p, "ring.wake_floor"))
    rv = _axis(p, "ring.v_v")
    _set(p, "ring.v_v", rv)
    fl = _get(p, "ring.f_hz")
    if not isinstance(fl, list) or len(fl) != N_CODES:
        raise ParamsError(f"ring.f_hz: needs {N_CODES} lists, one a band code")
    _set(p, "ring.f_hz", [_vector(p, f"ring.f_hz[{c}]", len(rv), positive=True, node=fl[c])
                          for c in range(N_CODES)])
    # the ring's Kvco measured at the window's ends, where the model bench measured it
    if "kvco_ends_hz_v" in p["ring"]:
        ends = p["ring"]["kvco_ends_hz_v"]
        if not isinstance(ends, list) or len(ends) != N_CODES:
            raise ParamsError(f"ring.kvco_ends_hz_v: needs {N_CODES} pairs, one a band code")
        _set(p, "ring.kvco_ends_hz_v", [_vector(p, f"ring.kvco_ends_hz_v[{c}]", 2, positive=True,
                                                node=ends[c]) for c in range(N_CODES)])
        for k, v in enumerate(WINDOW_V):
            if not any(abs(x - v) < 1e-9 for x in rv):
                raise ParamsError(f"ring.kvco_ends_hz_v: the window's end {v} V is not a point of ring.v_v")
    pv = _axis(p, "pump.v_v")
    _set(p, "pump.v_v", pv)
    for key in ("pump.i_up_a", "pump.i_dn_a"):
        _set(p, key, _vector(p, key, len(pv), positive=True))
    for key in ("pump.leak_a", "pump.off_leak_a"):
        _set(p, key, _vector(p, key, len(pv)))
    _set(p, "pump.code_gain", _vector(p, "pump.code_gain", N_PUMP_CODES, positive=True))
    if "noise" in p and not isinstance(p["noise"], dict):
        raise ParamsError("noise: not an object")
    return p


def _set(p, key, val):
    node = p
    parts = key.split(".")
    for part in parts[:-1]:
        node = node[part]
    node[parts[-1]] = val


def load(path):
    """Read and check a parameter file."""
    if not os.path.isfile(path):
        raise ParamsError(f"(file): {path}: no such file")
    try:
        with open(path) as f:
            raw = json.load(f)
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ParamsError(f"(file): {path}: not JSON: {e}") from None
    return check(raw)


def save(params, path):
    """Check and write a parameter file, nested, one list a line."""
    p = check(params)
    text = json.dumps(p, indent=1)
    with open(path, "w") as f:
        f.write(_fold(text) + "\n")


def _fold(text):
    # Put every list that holds only numbers on one line.
    lines = text.splitlines()
    out = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.rstrip().endswith("["):
            j = i + 1
            items = []
            while j < len(lines) and not lines[j].strip().startswith("]"):
                s = lines[j].strip()
                if s.endswith("[") or s.endswith("{"):
                    break
                items.append(s)
                j += 1
            if j < len(lines) and lines[j].strip().startswith("]"):
                out.append(line.rstrip() + " ".join(items) + lines[j].strip())
                i = j + 1
                continue
        out.append(line)
        i += 1
    return "\n".join(out)
