#!/usr/bin/env python3
"""Phase noise by source at CLKOUT."""
import argparse
import importlib.util
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params as mp  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_noise", os.path.join(ROOT, "model", "noise.py"))
mn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mn)

LABELS = {"vco_stages": "ring stages", "vco_bias": "ring bias", "pump": "pump and its bias",
          "filter_r": "filter R (4kTR)", "filter_other": "filter switches, leakage", "refbuf": "reference buffer", "pfd": "PFD",
          "divider": "divider", "total": "total"}


def main():
    ap = argparse.ArgumentParser(description="phase noise by source at CLKOUT")
    ap.add_argument("params", help="parameter file with its noise object")
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--vctrl", type=float, required=True)
    ap.add_argument("--run", required=True, help="the run the parameters come from, for the caption")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    # compute the spectra
    print(f"plot_noise: {a.params}, N = {a.n}, code {a.code}, VCTRL {a.vctrl:.3f} V", flush=True)
    p = mp.load(a.params)
    f = np.logspace(3, 8, 300)
    pn = mn.phase_noise(p, a.code, a.vctrl, a.n, f)
    jit = mn.jitter(p, a.code, a.vctrl, a.n)

    # draw them
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for k in list(mn.SOURCES) + ["total"]:
        if not np.all(np.isfinite(pn[k])):
            continue
        ax.semilogx(f, pn[k], lw=2.2 if k == "total" else 1.2,
                    color="black" if k == "total" else None,
                    label=f"{LABELS[k]}: {jit[k]:.2f} ps")
    ax.axvspan(*mn.BAND_HZ, color="0.92", zorder=0)
    ax.set_xlabel("offset from CLKOUT (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_ylim(max(-170, np.nanmin(pn["total"]) - 30), np.nanmax(pn["total"]) + 10)
    ax.set_title(f"{p['corner']}, N = {a.n} ({a.n * p['f_ref_hz'] / 2e6:.0f} MHz), "
                 f"jitter 10 kHz-25 MHz {jit['total']:.2f} ps rms", fontsize=10)
    ax.text(0.01, 0.01, f"estimate from device noise and simulated sensitivities\n{a.run}",
            transform=ax.transAxes, fontsize=7, va="bottom")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"plot_noise: {a.out}, total {jit['total']:.3f} ps", flush=True)
    if not math.isfinite(jit["total"]):
        sys.exit("plot_noise: jitter is not finite")


if __name__ == "__main__":
    main()
