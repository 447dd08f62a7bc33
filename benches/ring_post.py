"""Drawn ring bench figures."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import measure  # noqa: E402

CODES = range(16)
V_LO, V_HI = 0.5, 1.3


def fail(msg):
    print(f"ring_post: {msg}", file=sys.stderr)
    sys.exit(1)


def point(path, supply):
    """Settled frequency of one run and how far it still moved."""
    _, f, drift, _, _ = measure.ring_run(path, supply)
    return f, drift


def main():
    try:
        run, vdd = measure.run_env()
    except measure.MeasureError as err:
        fail(str(err))

    f, drifts = {}, []
    try:
        for c in CODES:
            for v in (V_LO, V_HI):
                f[c, v], dr = point(os.path.join(run, f"fo_c{c}_v{v:.2f}.txt"), vdd)
                drifts.append(dr)
        overlap = measure.overlap_pct([f[c, V_LO] for c in CODES], [f[c, V_HI] for c in CODES])
    except measure.MeasureError as err:
        fail(str(err))

    for c in CODES:
        print(f"f_lo_mhz = {f[c, V_LO] / 1e6:.2f}")
        print(f"f_hi_mhz = {f[c, V_HI] / 1e6:.2f}")
    print(f"fout_min_mhz = {f[15, V_LO] / 2e6:.2f}")
    print(f"fout_max_mhz = {f[0, V_HI] / 2e6:.2f}")
    for o in overlap:
        print(f"overlap_pct = {o:.2f}")
    print(f"settle_pct = {100 * max(abs(d) for d in drifts):.4f}")

    with open(os.path.join(run, "f_table.txt"), "w") as out:
        out.write(f"# VCO frequency (MHz) by band code at VCTRL {V_LO} and {V_HI} V\n")
        for c in CODES:
            out.write(f"{c:4d} {f[c, V_LO] / 1e6:8.1f} {f[c, V_HI] / 1e6:8.1f}\n")


if __name__ == "__main__":
    main()
