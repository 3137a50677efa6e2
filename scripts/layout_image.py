"""A PNG of a GDS's top cell, as the OTA and comparator scripts draw their own."""

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_image.py CELL.gds IMAGE.png")
    gds, image = sys.argv[1:3]
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    height = 600
    view.save_image(image, max(200, int(height * box.width() / box.height())), height)
    print(f"wrote {image}")


if __name__ == "__main__":
    main()
