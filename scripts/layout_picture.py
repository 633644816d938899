"""Draws build/gds/lna_core.gds with the kit's layer colours into doc/lna_core_layout.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/lna_core.gds"
PICTURE = "doc/lna_core_layout.png"


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = 2000
    height = round(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(PICTURE, width, height)


if __name__ == "__main__":
    main()
