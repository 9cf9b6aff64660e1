# plot.py: a small PNG picture (about 800 px wide, under 200 kB) of the top cell of a
# drawn cell's GDS, rendered by KLayout's own layout view (klayout.lay.LayoutView,
# standalone: no display is needed) with the kit's layer properties (sg13g2.lyp
# under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout): every layer in the kit's colours
# and patterns, all levels of the hierarchy, fit to the cell, with the top cell's
# port labels. Two rulers give the cell's width and height in um; a line under
# the cell (two where one would be cut off) gives its name, its size, the command
# and the date of the picture.
#
#   $PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/layout_CELL.png [width_px]
#
# `make layout-pictures` runs it for every drawn cell (DRAWN in the Makefile). If
# the file comes out over 200 kB the width is lowered step by step. It fails,
# leaving no picture, if the GDS, its top cell or the kit's layer properties are
# missing.
import datetime
import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 200_000
COMMAND = "make layout-pictures"


def fail(msg):
    sys.exit(f"plot.py: {msg}")


def kit_lyp():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    found = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout",
                                          "**", "sg13g2.lyp"), recursive=True))
    if not found:
        fail(f"no sg13g2.lyp under {root}/ihp-sg13g2/libs.tech/klayout")
    return found[0]


def ruler(view, p1, p2, xalign, yalign):
    a = lay.Annotation()
    a.p1, a.p2 = p1, p2
    a.style = lay.Annotation.StyleArrowBoth
    a.outline = lay.Annotation.OutlineDiag
    a.fmt = "$(sprintf('%.2f', D)) um"
    a.main_position = lay.Annotation.PositionCenter
    a.main_xalign = xalign
    a.main_yalign = yalign
    view.insert_annotation(a)


def render(gds, png, width):
    if not os.path.isfile(gds):
        fail(f"{gds}: no such file")
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "true"), ("ruler-color", "#000000"),
                       ("default-text-size", "0.1")):
        view.set_config(key, value)
    view.load_layout(gds, True)
    view.load_layer_props(kit_lyp())
    view.max_hier()
    cv = view.cellview(0)
    layout, top = cv.layout(), cv.cell
    if top is None or top.bbox().empty():
        fail(f"{gds}: the top cell is empty")
    cell = top.dbbox()
    # Only the top cell's labels (its ports) are shown: the labels inside the
    # kit's generated devices are cleared in memory (the GDS is not written).
    for sub in layout.each_cell():
        if sub.cell_index() != top.cell_index():
            for li in layout.layer_indexes():
                sub.shapes(li).clear(db.Shapes.STexts)
    w_um, h_um = cell.width(), cell.height()

    # Margins in pixels: the height ruler and its label on the left, the width
    # ruler and the title line below, a little room for the port labels right.
    left, right, top_px, bottom = 110, 45, 15, 80
    um = w_um / (width - left - right)                 # um per pixel
    ruler(view, db.DPoint(cell.left, cell.bottom - 18 * um), db.DPoint(cell.right, cell.bottom - 18 * um),
          lay.Annotation.AlignCenter, lay.Annotation.AlignTop)
    ruler(view, db.DPoint(cell.left - 22 * um, cell.bottom), db.DPoint(cell.left - 22 * um, cell.top),
          lay.Annotation.AlignRight, lay.Annotation.AlignCenter)

    # The title: a text on a layer of the picture's own (in memory, never written),
    # on two lines where one would be cut off (about 8 px a character).
    head = f"{top.name}: {w_um:.2f} x {h_um:.2f} um;"
    tail = f"{COMMAND} (layout/plot.py), {datetime.date.today().isoformat()}"
    lines = [f"{head} {tail}"]
    if 8 * len(lines[0]) > width - 20:
        lines = [head, tail]
        bottom += 16
    li = layout.layer(db.LayerInfo("plot_title"))
    for i, line in enumerate(lines):
        top.shapes(li).insert(db.DText(line, db.DTrans(cell.left - (left - 10) * um, cell.bottom - (62 + 16 * i) * um)))
    node = lay.LayerPropertiesNode()
    node.source = "plot_title"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    box = db.DBox(cell.left - left * um, cell.bottom - bottom * um,
                  cell.right + right * um, cell.top + top_px * um)
    height = int(round(box.height() / um))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    if not os.path.isfile(png):
        fail(f"{png}: KLayout wrote no picture")
    return w_um, h_um


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: plot.py IN.gds OUT.png [width_px]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    while True:
        w_um, h_um = render(gds, png, width)
        size = os.path.getsize(png)
        if size <= MAX_BYTES:
            break
        if width <= 400:
            os.remove(png)
            fail(f"{png}: {size} bytes at {width} px, over {MAX_BYTES}")
        width = int(width * 0.85)
    print(f"plot.py: {png}: {width} px wide, {size} bytes; top cell {w_um:.2f} x {h_um:.2f} um")


if __name__ == "__main__":
    main()
