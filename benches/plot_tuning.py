#!/usr/bin/env python3
"""Tuning curves plot."""
import json
import os
import sys

USAGE = "usage: plot_tuning.py OUT.png MODEL_RUN_DIR [MODEL_RUN_DIR ...]"
F_MIN, F_MAX = 800e6, 1200e6       # the VCO's range for N = 16..24: CLKOUT 400..600 MHz


def read_staircase(folder):
    """The model bench's ring table at its corner: (corner, VCTRL points, f per band)."""
    path = os.path.join(folder, "params.json")
    print(f"plot_tuning: reading {path}", file=sys.stderr)
    if not os.path.isfile(path):
        sys.exit(f"plot_tuning: no {path} (run the model bench first)")
    p = json.load(open(path))
    ring = p.get("ring", {})
    v, f = ring.get("v_v"), ring.get("f_hz")
    if not v or not f or len(f) != 16 or any(len(row) != len(v) for row in f):
        sys.exit(f"plot_tuning: {path}: the ring table is not 16 bands by {len(v or [])} points")
    return p.get("corner", os.path.basename(os.path.normpath(folder))), v, f


def main():
    if len(sys.argv) < 3:
        sys.exit(USAGE)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folders = sys.argv[2:]
    fig, axes = plt.subplots(1, len(folders), figsize=(4.2 * len(folders), 4.4), squeeze=False,
                             sharey=True)
    cmap = plt.get_cmap("viridis")
    # Draw every band in its own colour
    for ax, folder in zip(axes[0], folders):
        corner, v, f = read_staircase(folder)
        for code, row in enumerate(f):
            ax.plot(v, [x / 1e6 for x in row], marker="o", ms=2.5, lw=1.1, color=cmap(code / 15),
                    label=str(code))
        ax.axhspan(F_MIN / 1e6, F_MAX / 1e6, color="0.85", zorder=0)
        ax.set_title(f"{corner}: ring extracted, model bench's staircase", fontsize=9)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("f VCO (MHz); grey: 800-1200 MHz")
    axes[0][-1].legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left",
                       bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(sys.argv[1], dpi=80)
    print(f"plot_tuning: wrote {sys.argv[1]}", file=sys.stderr)


if __name__ == "__main__":
    main()
