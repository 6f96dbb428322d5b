"""Finish the core's GDS after Magic, and draw a picture of it.

Magic draws an rppd's pSD but leaves out the EXTBlock (111/0) that the kit's PCell puts over
the same area, and without it the resistor is no device to the kit's decks.
"""

import os
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
PICTURE_WIDTH = 900
USAGE = "usage: core_gds.py extblock GDS | core_gds.py picture GDS PNG"


def extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    extblock_layer = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        cell.shapes(extblock_layer).clear()
        cell.shapes(extblock_layer).insert(db.Region(cell.shapes(psd)))
        fixed += 1
    layout.write(path)
    print(f"{path}: EXTBlock added in {fixed} resistor cells")


def picture(path, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path)
    properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(PICTURE_WIDTH * box.height() / box.width())
    view.save_image(png, PICTURE_WIDTH, height)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "extblock":
        extblock(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "picture":
        picture(sys.argv[2], sys.argv[3])
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    main()
