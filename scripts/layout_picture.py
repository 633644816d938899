"""Draws build/gds/CELL.gds with the kit's layer colours into doc/CELL_layout.png and prints its size.

With --pins the picture also shows the outline (on the kit's boundary layer, 235/4) and the port names."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# pixels per um, and the widest picture
SCALE = 7.5
MOST = 2000


def main():
    arguments = sys.argv[1:]
    pins = "--pins" in arguments
    if pins:
        arguments.remove("--pins")
    if len(arguments) != 1:
        sys.exit("usage: layout_picture.py [--pins] CELL (lna_core, lna_load or lna_macro)")
    cell = arguments[0]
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
    if pins:
        # a flat copy beside the GDS with the outline and the top cell's own labels, which are the ports
        top = tops[0]
        ports = {text.text.string for index in layout.layer_indexes() for text in top.shapes(index).each()
                 if text.is_text()}
        top.flatten(True)
        for index in layout.layer_indexes():
            for shape in [one for one in top.shapes(index).each() if one.is_text() and one.text.string not in ports]:
                top.shapes(index).erase(shape)
        top.shapes(layout.layer(235, 4)).insert(box)
        gds = f"build/gds/{cell}_picture.gds"
        layout.write(gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if pins else "false")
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
