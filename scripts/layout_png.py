#!/usr/bin/env python3
# Picture of a GDS in the SG13G2 layer colours

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1200, 800


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"layout_png: no layer properties at {properties} (is PDK_ROOT set?)", file=sys.stderr)
        return 2
    if not os.path.isfile(gds):
        print(f"layout_png: no file {gds}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        print(f"layout_png: cannot read {gds}: {error}", file=sys.stderr)
        return 2
    cell = view.cellview(0).cell
    if cell is None or cell.bbox().empty():
        print(f"layout_png: nothing drawn in {gds}", file=sys.stderr)
        return 2

    # Layers the properties do not list are added with default colours, so nothing drawn is hidden.
    view.load_layer_props(properties, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {WIDTH} x {HEIGHT}, {os.path.getsize(png) // 1024} kB, cell {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
