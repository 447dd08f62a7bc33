"""Ring layout plot."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_gds import plot  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_layout.png"
# Layers drawn: wells, diffusion, poly, metals 1-4, MIM top plate; the rest would only clutter
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

if __name__ == "__main__":
    plot(GDS, PNG, "ring", SHOWN, 900, "plot_ring")
