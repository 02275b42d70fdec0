"""Draws a GDS cell as a PNG: $PYTHON_EXE scripts/plot_layout.py build/layout/refladder.gds doc/plots/refladder_layout.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 LAYERS (GDS layer, datatype, colour)
LAYERS = [
    ((64, 20), 0xc8c8ff, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((66, 13), 0xb07030, "poly resistor"),
    ((68, 20), 0x3050e0, "met1"),
    ((69, 20), 0xf0a0f0, "met2"),
    ((70, 20), 0x20a0a0, "met3"),
    ((71, 20), 0xe0a020, "met4"),
    ((89, 44), 0xffe060, "capm"),
]

WIDTH = 800


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        sys.exit(f"plot_layout: {gds} has {len(layout.top_cells())} top cells, expected one")
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"plot_layout: {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("nwell", "met2", "met3") else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"plot_layout: {top.name} {box.width():.1f} um x {box.height():.1f} um -> {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
