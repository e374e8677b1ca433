import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top, with fill colours
LAYERS = [
    ((1, 0), "Activ", 0x00c000),
    ((5, 0), "GatPoly", 0xc00000),
    ((128, 0), "PolyRes", 0xff8000),
    ((8, 0), "Metal1", 0x3060ff),
    ((10, 0), "Metal2", 0xc0c0c0),
    ((30, 0), "Metal3", 0xd060d0),
    ((50, 0), "Metal4", 0x40c0c0),
    ((67, 0), "Metal5", 0xe0e040),
    ((36, 0), "MIM", 0x804000),
]


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: plot_layout.py IN.gds OUT.png [CELL]")
    cell = arguments[2] if len(arguments) == 3 else "ring_core"
    view = lay.LayoutView()
    index = view.load_layout(arguments[0], True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None or layout.top_cell().name != cell:
        sys.exit(f"plot_layout: {cell} is not the top cell")

    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    # the ring keeps its wide frame, and other cells get one of their own proportions
    if cell == "ring_core":
        width, height = 1000, 560
    else:
        box = layout.top_cell().dbbox()
        width, height = 700, max(200, round(700 * box.height() / box.width()))
    view.save_image(arguments[1], width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
