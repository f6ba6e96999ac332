# ----------------------------------------------------------------------------
# layout_png.py   small PNG of a drawn cell from its GDS (KLayout)
# ----------------------------------------------------------------------------
"""Draw a GDS cell into a PNG with the kit's layer colours.

    python tools/layout_png.py build/layout/lna_core.gds doc/layout.png [--cell lna_core]

Run with a Python that has the klayout module ($PYTHON_EXE on this machine).
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom up: (layer, datatype, fill colour)
LAYERS = [
    (64, 20, 0x9FD59F),   # nwell
    (65, 20, 0x4FA84F),   # diff
    (66, 20, 0xD04040),   # poly
    (67, 20, 0x8080FF),   # li1
    (68, 20, 0x3060E0),   # met1
    (69, 20, 0xE080E0),   # met2
    (70, 20, 0x40C0C0),   # met3
    (89, 44, 0xA0A0A0),   # capm
    (71, 20, 0xE0C040),   # met4
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
        view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
