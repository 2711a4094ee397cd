# Cell picture
#
# klayout -zz -r ebterm/layout/picture.py -rd gds=build/gds/CELL.gds -rd out=build/pictures/CELL.png

import os
import sys

import pya

WIDTH = 1200
MARGIN = 0.03
BACKGROUND = "#000000"


def fail(message):
    sys.stderr.write(f"picture: {message}\n")
    sys.exit(1)


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        fail("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        fail(f"{path}: the kit's layer properties file is missing")
    return path


def main():
    # check the arguments
    gds = globals().get("gds")
    out = globals().get("out")
    if not gds or not out:
        fail("give the layout and the image as -rd gds=CELL.gds -rd out=CELL.png")
    if not os.path.isfile(gds):
        fail(f"{gds}: no such GDS file")
    lyp = layer_properties()

    # load the layout and the kit's colours
    print(f"picture: {gds}")
    view = pya.LayoutView()
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        fail(f"{gds}: not a readable layout ({str(error).splitlines()[0]})")
    view.load_layer_props(lyp, index, True)
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the whole cell with every level drawn
    cell = view.cellview(index).cell
    if cell is None or cell.bbox().empty():
        fail(f"{gds}: the layout has no top cell with shapes")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox().enlarged(MARGIN * max(cell.dbbox().width(), cell.dbbox().height()))
    height = max(1, round(WIDTH * box.height() / box.width()))

    # remove a stale image, so a failed save cannot leave an old one behind
    if os.path.exists(out):
        os.remove(out)
    try:
        view.save_image_with_options(out, WIDTH, height, 0, 1, 0, box, False)
    except RuntimeError as error:
        fail(f"{out}: the image could not be written ({str(error).splitlines()[0]})")
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        fail(f"{out}: the image could not be written")
    print(f"picture: {out} ({WIDTH} x {height} px)")


main()
