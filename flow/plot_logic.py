"""Logic layout plot."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/pll_ctrl/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/logic_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Layers drawn: metals 1-5 (the cells' insides would only clutter)
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
# A GDS streamed without its LEF vias keeps its wires: check that via1 and via2 are there.
VIAS = {"via1": (68, 44), "via2": (69, 44)}
WIDTH = 700


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_logic: {GDS} not found (run make flow first)")
    if not os.path.exists(LYP):
        sys.exit(f"plot_logic: no layer properties at {LYP}")
    print(f"plot_logic: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    ly = view.cellview(0).layout()
    top = view.cellview(0).cell
    for name, (layer, datatype) in VIAS.items():
        index = ly.find_layer(layer, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            sys.exit(f"plot_logic: the GDS has no {name} shapes")
    box = top.dbbox()
    title = f"pll_ctrl: {box.width():.1f} x {box.height():.1f} um"
    print(f"plot_logic: {title}")

    # Write the title above the block as shapes on a layer of its own
    tl = ly.layer(255, 0)
    mag = box.height() * 0.045
    text = db.TextGenerator.default_generator().text(title, ly.dbu, mag / 0.7)
    shift = db.Trans(int(box.left / ly.dbu), int((box.top + mag * 0.6) / ly.dbu))
    top.shapes(tl).insert(text.transformed(shift))

    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    node = lay.LayerProperties()
    node.source = "255/0@1"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    full = top.dbbox()
    view.zoom_box(full.enlarged(full.width() * 0.02, full.height() * 0.02))
    height = int(WIDTH * full.height() / full.width())
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"plot_logic: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
