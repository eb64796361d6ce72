#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="draw a GDS file as a PNG image with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(arguments.width * box.height() / box.width())
    view.resize(arguments.width, height)
    view.zoom_box(box)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
