#!/usr/bin/env python3
"""Correction plot."""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Read the pump bench's icp_ua at VCTRL = 0.9, 0.5, 0.7, 1.1, 1.3 V (its print order) and the
# oscillator bench's kvco_per_v for every band at 0.5, 0.9, 1.3 V; Kvco/f at 0.7 and 1.1 V comes
# off the parabola through a band's three points. "Before" is a constant pump current (the pump's
# own small change with VCTRL left out), "after" the measured one, each scaled to its own mean.
PUMP_ORDER = [0.9, 0.5, 0.7, 1.1, 1.3]
V = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
CODE = 7


def fail(msg):
    print(f"plot_correction: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(path, name):
    if not os.path.exists(path):
        fail(f"{path}: no such log (has that bench been run at tt?)")
    vals = []
    pat = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    with open(path) as f:
        for line in f:
            mt = pat.match(line)
            if mt:
                try:
                    vals.append(float(mt.group(1)))
                except ValueError:
                    fail(f"{path}: {name} = {mt.group(1)!r} is not a number")
    return np.array(vals)


def default_log(folder):
    for name in ("post.log", "run.log"):
        p = os.path.join(ROOT, folder, name)
        if os.path.exists(p):
            return p
    return os.path.join(ROOT, folder, "post.log")


def main():
    a = sys.argv[1:]
    pump_log = a[0] if len(a) > 0 else default_log("build/signoff/pll.sim.pump/spec/pump/tt")
    vco_log = a[1] if len(a) > 1 else default_log("build/signoff/pll.sim.vco/spec/vco/tt")
    out = a[2] if len(a) > 2 else os.path.join(ROOT, "doc/plots/correction.png")

    icp = figures(pump_log, "icp_ua")
    if len(icp) != len(PUMP_ORDER) or np.any(icp <= 0):
        fail(f"{pump_log}: {len(icp)} positive icp_ua values, expected {len(PUMP_ORDER)}")
    icp = icp[np.argsort(PUMP_ORDER)]            # to 0.5 .. 1.3 V
    kf3 = figures(vco_log, "kvco_per_v")
    if len(kf3) == 0 or len(kf3) % 3 or np.any(kf3 <= 0):
        fail(f"{vco_log}: {len(kf3)} kvco_per_v values, expected three positive ones a band code")
    kf3 = kf3.reshape(-1, 3)
    if kf3.shape[0] <= CODE:
        fail(f"{vco_log}: no band code {CODE}")
    kf = np.array([np.polyval(np.polyfit([0.5, 0.9, 1.3], k, 2), V) for k in kf3])

    before = kf                                    # constant Icp
    after = kf * icp[None, :]
    flat_b = before.max(axis=1) / before.min(axis=1)
    flat_a = after.max(axis=1) / after.min(axis=1)
    print(f"flatness before, code {CODE} = {flat_b[CODE]:.3f}")
    print(f"flatness after, code {CODE} = {flat_a[CODE]:.3f}")
    print(f"flatness before, worst code = {flat_b.max():.3f} (code {int(flat_b.argmax())})")
    print(f"flatness after, worst code = {flat_a.max():.3f} (code {int(flat_a.argmax())})")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    for c in range(after.shape[0]):
        if c != CODE:
            ax.plot(V, after[c] / after[c].mean(), color="0.8", lw=0.6)
    ax.plot(V, before[CODE] / before[CODE].mean(), "o--", color="tab:red", lw=1.2,
            label=f"before (constant Icp), {flat_b[CODE]:.2f}:1")
    ax.plot(V, after[CODE] / after[CODE].mean(), "o-", color="tab:blue", lw=1.4,
            label=f"after corrector, {flat_a[CODE]:.2f}:1")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("Icp x Kvco/f (relative)")
    ax.set_title(f"Pump-current correction, tt, band code {CODE}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
