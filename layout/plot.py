import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, colour, and whether the layer is drawn filled
LAYERS = [
    ((64, 20), 0xc8e6c9, False),
    ((65, 20), 0x66bb6a, True),
    ((66, 20), 0xe53935, True),
    ((67, 20), 0x8d6e63, True),
    ((68, 20), 0x1e88e5, True),
    ((69, 20), 0xab47bc, True),
    ((70, 20), 0x00897b, True),
    ((71, 20), 0xf9a825, True),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 700)
