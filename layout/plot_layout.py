"""Layout pictures of the drawn blocks for the docs."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, by GDS layer and datatype, with fill colours
LAYERS = [
    ((64, 20), "nwell", 0xd0d0ff),
    ((65, 20), "diff", 0x40a040),
    ((66, 20), "poly", 0xd03030),
    ((67, 20), "li", 0x9060c0),
    ((68, 20), "met1", 0x3070e0),
    ((69, 20), "met2", 0xe0a020),
]


def main(gds, png, cell_name="column"):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell_name).cell_index(), index)
    view.clear_layers()
    for (number, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 300, 1200)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
