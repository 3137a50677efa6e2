"""Picture of the routed birsta_logic from the flow's GDS, in the platform's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# fill cells and the standard-cell insides hide the routing, so only wiring layers and the outline are shown
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (189, 4)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=640)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        raise SystemExit(f"{arguments.gds}: missing, run make flow first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds))
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.size, arguments.size)


if __name__ == "__main__":
    sys.exit(main())
