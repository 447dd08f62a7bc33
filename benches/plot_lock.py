#!/usr/bin/env python3
"""Lock transient plot."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402

USAGE = "usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png"


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    run, out = sys.argv[1], sys.argv[2]
    pe = os.path.join(run, "phase_error.txt")
    if not os.path.exists(pe):
        sys.exit(f"plot_lock: {pe} is missing: run the loop bench first")
    # find which run made the record
    if os.path.exists(os.path.join(run, "whole.txt")):
        wave, title = "whole.txt", "whole PLL on transistors, ring core extracted"
        label = "whole PLL on transistors (ring extracted)"
    elif os.path.exists(os.path.join(run, "settle.txt")):
        wave, title = "settle.txt", "settling run (oscillator and dividers fitted, the rest transistors)"
        label = "settling run (ring and dividers fitted)"
    else:
        sys.exit(f"plot_lock: {run} holds neither whole.txt nor settle.txt")
    print(f"plot_lock: reading {pe} and {wave}")
    ref, err = np.loadtxt(pe, unpack=True)
    w = {k.lower(): v for k, v in m.read_wrdata(os.path.join(run, wave)).items()}
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(ref * 1e6, err * 1e12, ".", ms=3, label=label)
    ms = os.path.join(run, "model_step.txt")
    if os.path.exists(ms):
        t_m, _, e_m = np.loadtxt(ms, unpack=True)
        ax[0].plot(t_m * 1e6, e_m * 1e12, "-", lw=1, label="model, from its own lock")
        ax[0].legend(fontsize=7)
    ax[0].set_ylabel("DIV - REF (ps)")
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(w["time"] * 1e6, w["v(xdut.vctrl)"], lw=0.6)
    ax[1].set_ylabel("VCTRL (V)")
    ax[1].set_xlabel("time (us)")
    ax[1].grid(True, alpha=0.3)
    corner = os.path.basename(os.path.normpath(run))
    fig.suptitle(f"1 ns reference step, N = 20, corner {corner}: {title}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main()
