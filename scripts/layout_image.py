"""A PNG of a GDS's top cell, as the OTA and comparator scripts draw their own."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from drawing import save_image  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_image.py CELL.gds IMAGE.png")
    gds, image = sys.argv[1:3]
    layout = db.Layout()
    layout.read(gds)
    save_image(gds, image, layout.top_cell().dbbox(), height=600)
    print(f"wrote {image}")


if __name__ == "__main__":
    main()
