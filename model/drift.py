"""Drift after calibration."""
import argparse
import math
import os
import sys

try:
    from . import bandsearch, loop, params
except ImportError:
    import bandsearch
    import loop
    import params

WINDOW_V = params.WINDOW_V


def calibrate(p, n, consts=None, max_cycles=4000, hold=100):
    """Search and lock at N; return (code, locked VCTRL)."""
    pl = loop.Plant(p)
    ctl = bandsearch.Controller(n, consts)
    since = 0
    for _ in range(max_cycles):
        rises, pherr = pl.ref_cycle(ctl.band, ctl.n, **ctl.outputs())
        ctl.clock(len(rises), pherr)
        if ctl.search_failed:
            return None, math.nan
        since = since + 1 if ctl.locked else 0
        if since >= hold:
            return ctl.band, pl.vctrl_v
    return ctl.band, math.nan


def drift(cal, run, consts=None, margin_v=0.05):
    """Calibrate with `cal`, hold the code, lock with `run`; one row an N."""
    tc = loop.Tables(params.check(cal))
    tr = loop.Tables(params.check(run))
    rows = []
    for n in loop.N_RANGE:
        code, v_cal = calibrate(tc, n, consts)
        if code is None or not math.isfinite(v_cal):
            rows.append(dict(n=n, code=code, v_cal=v_cal, v_run=math.nan, ok=False))
            continue
        v_run = tr.lock_v(code, n * tr.p["f_ref_hz"])
        ok = WINDOW_V[0] + margin_v <= v_run <= WINDOW_V[1] - margin_v
        rows.append(dict(n=n, code=code, v_cal=v_cal, v_run=v_run, ok=ok))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description="Drift after calibration: calibrate on one "
                                 "parameter file, hold the code, lock on the others.")
    ap.add_argument("cal")
    ap.add_argument("run", nargs="+")
    ap.add_argument("--margin", type=float, default=0.05, help="volts inside 0.5..1.3 V")
    ap.add_argument("--pkg", default=bandsearch.PKG, help="the logic's constants")
    a = ap.parse_args(argv)
    consts = bandsearch.read_constants(a.pkg)
    cal = params.load(a.cal)
    bad = 0
    for path in a.run:
        run = params.load(path)
        print(f"drift: calibrate on {os.path.basename(a.cal)} ({cal['corner']}, "
              f"{cal['vdd_v']} V, {cal['temp_c']} C), run on {os.path.basename(path)} "
              f"({run['corner']}, {run['vdd_v']} V, {run['temp_c']} C)", flush=True)
        print(f"{'N':>3} {'code':>4} {'v_cal':>7} {'v_run':>7} {'low':>7} {'high':>7}  in window")
        for r in drift(cal, run, consts, a.margin):
            low, high = r["v_run"] - WINDOW_V[0], WINDOW_V[1] - r["v_run"]
            code = "fail" if r["code"] is None else r["code"]
            print(f"{r['n']:>3} {code:>4} {r['v_cal']:7.3f} {r['v_run']:7.3f} "
                  f"{low:7.3f} {high:7.3f}  {'yes' if r['ok'] else 'NO'}", flush=True)
            bad += not r["ok"]
    print(f"drift: {bad} of {9 * len(a.run)} outside the window less {a.margin} V")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
