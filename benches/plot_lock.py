#!/usr/bin/env python3
"""Draws the lock transient of one closed-loop run: REF-to-DIV phase error and VCTRL against time.

usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png
RUN_FOLDER is the loop bench's run folder (loop.txt and phase_error.txt, written by benches/loop.py).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as m  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, out = sys.argv[1], sys.argv[2]
    pe = os.path.join(run, "phase_error.txt")
    if not os.path.exists(pe):
        sys.exit(f"plot_lock: {pe} is missing: run the loop bench first")
    ref, err = np.loadtxt(pe, unpack=True)
    w = {k.lower(): v for k, v in m.read_wrdata(os.path.join(run, "loop.txt")).items()}
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(ref * 1e6, err * 1e12, ".-", ms=3)
    ax[0].set_ylabel("DIV - REF (ps)")
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(w["time"] * 1e6, w["v(xdut.vctrl)"], lw=0.6)
    ax[1].set_ylabel("VCTRL (V)")
    ax[1].set_xlabel("time (us)")
    ax[1].grid(True, alpha=0.3)
    corner = os.path.basename(os.path.normpath(run))
    fig.suptitle(f"Whole PLL on transistors (schematic), closed loop, corner {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
