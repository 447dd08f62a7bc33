#!/usr/bin/env python3
"""Standby and wake plot."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

USAGE = "usage: python3 benches/plot_wake.py RUN_FOLDER OUT.png"
PINS = (("v(standby)", "STANDBY"), ("v(vco_en)", "VCO_EN"), ("v(c1_iso)", "C1_ISO"),
        ("v(cp_en)", "CP_EN"), ("v(div_rstn)", "DIV_RSTN"))


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    run, out = sys.argv[1], sys.argv[2]
    for f in ("wake.txt", "wake_phase.txt"):
        if not os.path.exists(os.path.join(run, f)):
            sys.exit(f"plot_wake: {os.path.join(run, f)} is missing: run the wake bench first")
    print(f"plot_wake: reading {run}")
    ref, err = np.loadtxt(os.path.join(run, "wake_phase.txt"), unpack=True)
    w = {k.lower(): v for k, v in m.read_wrdata(os.path.join(run, "wake.txt")).items()}
    t = w["time"] * 1e6
    vdd = float(np.max(w["v(vco_en)"]))
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True,
                           gridspec_kw={"height_ratios": [1.2, 1, 1.4]})
    # draw the logic's pins as stacked traces
    for k, (name, label) in enumerate(PINS):
        ax[0].plot(t, w[name] / vdd * 0.8 + 1.1 * (len(PINS) - 1 - k), lw=0.8)
        ax[0].text(t[-1], 1.1 * (len(PINS) - 1 - k) + 0.2, label, fontsize=6, ha="right")
    ax[0].set_yticks([])
    ax[0].set_ylabel("logic's pins")
    ax[1].plot(t, w["v(xdut.vctrl)"], lw=0.6, label="VCTRL")
    ax[1].plot(t, w["v(xdut.xlf.c1t)"], lw=0.6, label="C1")
    ax[1].set_ylabel("V")
    ax[1].legend(fontsize=7)
    ax[1].grid(True, alpha=0.3)
    ax[2].plot(ref * 1e6, err * 1e12, ".", ms=3)
    ax[2].axhline(100, lw=0.6, ls="--", color="grey")
    ax[2].axhline(-100, lw=0.6, ls="--", color="grey")
    ax[2].set_ylabel("DIV - REF after wake (ps)")
    ax[2].set_xlabel("time (us)")
    ax[2].grid(True, alpha=0.3)
    corner = os.path.basename(os.path.normpath(run))
    fig.suptitle(f"wake bench at {corner}, N = 20: whole PLL on transistors (ring core extracted), "
                 "the logic of rtl/ on Icarus", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot_wake: wrote {out}")


if __name__ == "__main__":
    main()
