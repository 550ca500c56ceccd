#!/usr/bin/env python3
"""Renders a GDS cell to a PNG with KLayout (run with the Python that has the klayout module)."""
import argparse

import klayout.lay as lay

# layer, colour, dither pattern index
STYLE = [
    ((64, 20), 0x8080ff, 5), ((65, 20), 0x00c000, 2), ((65, 44), 0x00a0a0, 2),
    ((66, 20), 0xff3030, 3), ((67, 20), 0xa0a0ff, 9), ((68, 20), 0x4060ff, 1),
    ((69, 20), 0xff40ff, 1), ((70, 20), 0x40e0e0, 1), ((71, 20), 0xffc040, 1),
    ((89, 44), 0x804000, 4),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--cell", default=None)
    parser.add_argument("--box", default=None, help="x0,y0,x1,y1 in um")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    if arguments.cell:
        view.select_cell(layout.cell(arguments.cell).cell_index(), index)
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    if arguments.box:
        import klayout.db as db
        x0, y0, x1, y1 = (float(value) for value in arguments.box.split(","))
        view.zoom_box(db.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    top = view.active_cellview().cell
    bbox = top.dbbox() if not arguments.box else None
    ratio = (bbox.height() / bbox.width()) if bbox else ((y1 - y0) / (x1 - x0))
    view.save_image(arguments.png, arguments.width, int(arguments.width * ratio))


if __name__ == "__main__":
    main()
