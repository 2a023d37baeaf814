import sys

import klayout.db as db
import klayout.lay as lay

SCALE_LAYER = (255, 0)
PIXELS = 640


def scale_length(width_um):
    """The largest of 1, 2 or 5 times a power of ten that spans at most a fifth of the cell."""
    step = 1.0
    while step * 10 <= width_um / 5:
        step *= 10
    return max(length for length in (step, 2 * step, 5 * step) if length <= max(width_um / 5, step))


def ports(netlist, cell):
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return set(fields[2:])
    raise SystemExit(f"no subcircuit {cell} in {netlist}")


def main():
    gds, netlist, layers, png = sys.argv[1:5]
    layout = db.Layout(True)
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    # port labels only
    names = ports(netlist, top.name)
    for layer_index in layout.layer_indexes():
        shapes = top.shapes(layer_index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string not in names:
                shapes.erase(shape)

    # scale bar below the cell, with its length written beside it
    length = scale_length(box.width())
    layer = layout.layer(*SCALE_LAYER)
    height = max(box.height(), box.width()) / 100
    bar = db.DBox(box.left, box.bottom - 4 * height, box.left + length, box.bottom - 3 * height)
    top.shapes(layer).insert(bar)
    top.shapes(layer).insert(db.DText(f"{length:g} um", box.left + length + height, box.bottom - 3.5 * height))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(layers)
    scale = lay.LayerPropertiesNode()
    scale.source = f"{SCALE_LAYER[0]}/{SCALE_LAYER[1]}@1"
    scale.fill_color = scale.frame_color = 0x000000
    scale.dither_pattern = 0
    view.insert_layer(view.end_layers(), scale)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", f"{max(box.width(), box.height()) / 70:g}")
    view.max_hier()
    view.zoom_box(bar + box.enlarged(box.width() / 20, box.height() / 20))
    aspect = (box.height() + 6 * height) / box.width()
    view.save_image(png, PIXELS, int(PIXELS * aspect) if aspect < 2.5 else PIXELS * 2)


if __name__ == "__main__":
    main()
