"""Draws doc/layout.png from the built GDS of gosmix_quadtia with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (1, 0): 0x2e8b57, (5, 0): 0xc0392b, (31, 0): 0xd8c8a0, (8, 0): 0x3060c0,
    (10, 0): 0x8040c0, (30, 0): 0x20a0a0, (50, 0): 0xd08020, (67, 0): 0x909090,
    (36, 0): 0x606060, (126, 0): 0xb0b030, (128, 0): 0x803030,
}


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.max_hier()
    for (layer, datatype), colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if (layer, datatype) in ((31, 0), (67, 0), (126, 0)) else 0
        view.insert_layer(view.end_layers(), node)
    box = layout.top_cell().bbox()
    height = max(200, round(width * box.height() / box.width()) + 40)
    view.zoom_fit()
    view.save_image(png, width, height)
    return box


if __name__ == "__main__":
    gds, png = sys.argv[1], sys.argv[2]
    box = render(gds, png)
    print(f"wrote {png}, cell {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
