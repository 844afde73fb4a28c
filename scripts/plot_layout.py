#!/usr/bin/env python3
"""Layout picture of the drawn core."""

from pathlib import Path
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# Layer colours, drawn bottom up
COLOURS = [
    ((64, 20), "#c8e6c9", "nwell"), ((75, 20), "#f5f5f5", "hvi"), ((65, 20), "#43a047", "diff"),
    ((65, 44), "#8d6e63", "tap"), ((86, 20), "#fff3e0", "rpm"), ((66, 20), "#e53935", "poly"),
    ((66, 13), "#fbc02d", "poly resistor"), ((67, 20), "#8e24aa", "li"), ((68, 20), "#1e88e5", "met1"),
    ((69, 20), "#ff7043", "met2"),
]


def render(gds, png, width=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in COLOURS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0 if (layer, datatype) in ((64, 20), (75, 20), (86, 20)) else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    print(f"{png}: {width} x {height} pixels from {gds}")


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "core_layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing; run make layout first")
    render(gds, png)
