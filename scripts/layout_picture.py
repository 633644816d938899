"""Draws build/gds/CELL.gds with the kit's layer colours into doc/CELL_layout.png and prints its size."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# pixels per um, and the widest picture
SCALE = 7.5
MOST = 2000


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_picture.py CELL (lna_core or lna_load)")
    cell = sys.argv[1]
    gds = f"build/gds/{cell}.gds"
    picture = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    tops = [one for one in layout.top_cells() if one.name == cell]
    if not tops:
        sys.exit(f"{gds} has no top cell {cell}")
    box = tops[0].dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = min(MOST, round(SCALE * (box.width() + 4.0)))
    height = round(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(picture, width, height)
    print(f"{cell}: {box.width() * box.height():.0f} um^2, {box.width():.1f} by {box.height():.1f} um; {picture}")


if __name__ == "__main__":
    main()
