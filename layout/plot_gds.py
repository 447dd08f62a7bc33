"""GDS layout plot."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, name, shown, width, tag, vias=None):
    """Draw the layers in shown (layer, datatype) of gds's top cell into png, width pixels wide,
    titled with name and the cell's size; each of vias (name: layer) must hold shapes."""
    if not os.path.exists(gds):
        sys.exit(f"{tag}: {gds} not found")
    if not os.path.exists(LYP):
        sys.exit(f"{tag}: no layer properties at {LYP}")
    print(f"{tag}: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    ly = view.cellview(0).layout()
    top = view.cellview(0).cell
    for via, (layer, datatype) in (vias or {}).items():
        index = ly.find_layer(layer, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            sys.exit(f"{tag}: the GDS has no {via} shapes")
    box = top.dbbox()
    title = f"{name}: {box.width():.1f} x {box.height():.1f} um"
    print(f"{tag}: {title}")

    # Write the title above the cell as shapes on a layer of its own
    tl = ly.layer(255, 0)
    mag = box.height() * 0.045
    text = db.TextGenerator.default_generator().text(title, ly.dbu, mag / 0.7)
    shift = db.Trans(int(box.left / ly.dbu), int((box.top + mag * 0.6) / ly.dbu))
    top.shapes(tl).insert(text.transformed(shift))

    # Show only the chosen layers and the title
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(it, props)
        it.next()
    node = lay.LayerProperties()
    node.source = "255/0@1"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

    # Save the picture
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    full = top.dbbox()
    view.zoom_box(full.enlarged(full.width() * 0.02, full.height() * 0.02))
    height = int(width * full.height() / full.width())
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"{tag}: wrote {png} ({os.path.getsize(png) // 1024} kB)")
