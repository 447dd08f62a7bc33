"""Logic layout plot."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from plot_gds import plot  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/pll_ctrl/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/logic_layout.png"
# Layers drawn: metals 1-5 (the cells' insides would only clutter)
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
# A GDS streamed without its LEF vias keeps its wires: check that via1 and via2 are there.
VIAS = {"via1": (68, 44), "via2": (69, 44)}

if __name__ == "__main__":
    plot(GDS, PNG, "pll_ctrl", SHOWN, 700, "plot_logic", VIAS)
