"""Picture of a drawn block from its GDS."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom to top, with klayout's stipple numbers (0 solid, 1 hollow, 5 and 9 light hatching)
LAYERS = [
    ("nwell", 64, 20, 0x9fb8d6, 2),
    ("diff", 65, 20, 0x3fa34d, 0),
    ("tap", 65, 44, 0x2d6b36, 0),
    ("poly", 66, 20, 0xc8372d, 0),
    ("li1", 67, 20, 0x8e7cc3, 5),
    ("met1", 68, 20, 0x2f5fb3, 5),
    ("met2", 69, 20, 0xd29d2a, 9),
    ("met3", 70, 20, 0x3a9c8f, 5),
    ("capm", 89, 44, 0xa05195, 1),
    ("met4", 71, 20, 0x707070, 1),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, color, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = stipple
        properties.width = 2 if stipple == 1 else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(index).layout()
    box = view.cellview(index).cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {layout.top_cell().name}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(arguments)
    render(options.gds, options.png, options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
