"""Writes doc/rt_core.png and doc/rt_startup.png from the drawn cells in build/layout/ (make pictures)."""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 18): 0x806040, (64, 20): 0xc0c0a0, (65, 20): 0x40c040, (65, 44): 0x208020,
    (66, 20): 0xd03030, (66, 13): 0xffa0a0, (67, 20): 0xa070d0, (68, 20): 0x3060ff,
    (69, 20): 0xe0a020, (70, 20): 0x20c0c0, (71, 20): 0x808080, (89, 44): 0x404040,
}


def picture(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer in (64, 71, 89) else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    for cell, width in (("rt_core", 700), ("rt_startup", 700)):
        picture(f"build/layout/{cell}.gds", f"doc/{cell}.png", width)
