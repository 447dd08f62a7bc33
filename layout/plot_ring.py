"""Ring layout plot."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Layers drawn: wells, diffusion, poly, metals 1-4, MIM top plate; the rest would only clutter
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
WIDTH = 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_ring: {GDS} not found (run make layout first)")
    if not os.path.exists(LYP):
        sys.exit(f"plot_ring: no layer properties at {LYP}")
    print(f"plot_ring: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    ly = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    title = f"ring: {box.width():.1f} x {box.height():.1f} um"
    print(f"plot_ring: {title}")

    # Write the title above the cell as shapes on a layer of its own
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
    print(f"plot_ring: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
