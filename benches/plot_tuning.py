"""Plot f(code, VCTRL) from the oscillator bench's f_table.txt files, one panel per corner.

Usage: python3 benches/plot_tuning.py OUT.png RUN_DIR [RUN_DIR ...]
Each RUN_DIR is a vco bench run folder holding f_table.txt (written by vco_post.py).
"""
import os
import sys


def read_table(path):
    if not os.path.exists(path):
        sys.exit(f"plot_tuning: {path} is missing (run the vco bench first)")
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or line.startswith("code"):
                continue
            p = line.split()
            if len(p) < 4:
                sys.exit(f"plot_tuning: {path}: garbled row {line.strip()!r}")
            rows.append((int(p[0]), [float(x) for x in p[1:4]]))
    if len(rows) != 16:
        sys.exit(f"plot_tuning: {path}: {len(rows)} band rows, expected 16")
    return rows


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    dirs = sys.argv[2:]
    fig, axes = plt.subplots(1, len(dirs), figsize=(5 * len(dirs), 4), squeeze=False)
    for ax, d in zip(axes[0], dirs):
        for code, f in read_table(os.path.join(d, "f_table.txt")):
            ax.plot([0.5, 0.9, 1.3], f, marker="o", ms=3, label=str(code) if code in (0, 15) else None)
        for lim in (800, 1200):
            ax.axhline(lim, color="k", lw=0.5, ls="--")
        ax.set_title(os.path.basename(os.path.normpath(d)))
        ax.set_xlabel("VCTRL (V)")
        ax.set_ylabel("f VCO (MHz)")
        ax.legend(title="code")
    fig.tight_layout()
    fig.savefig(sys.argv[1], dpi=120)


if __name__ == "__main__":
    main()
