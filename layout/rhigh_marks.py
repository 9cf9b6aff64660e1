# rhigh_marks.py: adds the nSD (7/0) and EXTBlock (111/0) markers of the rhigh
# resistors to a GDS file that Magic wrote. Magic's GDS writer gives the kit's rhigh
# its pSD (14/0) but neither marker, and the kit's rules need both (Rhi.b: nSD
# identical to pSD; EXTBlock over the resistor); without them Magic's own GDS
# reader does not read the resistor back as rhigh either.
#
#   $PYTHON_EXE layout/rhigh_marks.py IN.gds OUT.gds MARKCELL
#
# Every instance in the top cell of a cell from the kit's rhigh generator (Magic
# names those cells rhigh_ and a tag) gets one rectangle on each marker layer: its
# pSD, which the generator draws as one rectangle (the resistor grown by 0.18 um).
# The rectangles go into a new cell MARKCELL placed once at the top cell's origin.
# The Makefile runs this on trim_bank's GDS. It fails, writing nothing, if the top
# cell holds no rhigh, if an rhigh cell's pSD is not one rectangle, or if MARKCELL
# exists already.
import sys

import klayout.db as db

PSD = (14, 0)
MARKERS = ((7, 0), (111, 0))   # nSD, EXTBlock


def fail(msg):
    sys.exit(f"rhigh_marks.py: {msg}")


def main():
    if len(sys.argv) != 4:
        fail("usage: rhigh_marks.py IN.gds OUT.gds MARKCELL")
    src, dst, markname = sys.argv[1:4]
    ly = db.Layout()
    try:
        ly.read(src)
    except RuntimeError as err:
        fail(f"{src}: {err}")
    if len(ly.top_cells()) != 1:
        fail(f"{src}: {len(ly.top_cells())} top cells, expected one")
    top = ly.top_cell()
    if ly.has_cell(markname):
        fail(f"{src}: cell {markname} exists already")
    psd = ly.find_layer(*PSD)

    boxes = []
    for inst in top.each_inst():
        cell = inst.cell
        if not cell.name.startswith("rhigh_"):
            continue
        region = db.Region() if psd is None else db.Region(cell.begin_shapes_rec(psd)).merged()
        if region.count() != 1 or not region.is_box():
            fail(f"{src}: rhigh cell {cell.name} has {region.count()} pSD pieces, not one rectangle")
        box = region.bbox()
        if inst.is_complex():
            fail(f"{src}: rhigh instance of {cell.name} magnified or at an odd angle")
        for trans in inst.cell_inst.each_trans():
            boxes.append(box.transformed(trans))
    if not boxes:
        fail(f"{src}: no rhigh instance in the top cell {top.name}")

    mark = ly.create_cell(markname)
    for ln, dt in MARKERS:
        shapes = mark.shapes(ly.layer(ln, dt))
        for b in boxes:
            shapes.insert(b)
    # The instance named as Magic names a use (GDS property 61, MARKCELL_0), which
    # Magic reads back as the use's id.
    props = ly.properties_id([[61, f"{markname}_0"]])
    top.insert(db.CellInstArray(mark.cell_index(), db.Trans()), props)
    ly.write(dst)
    print(f"rhigh_marks.py: {dst}: nSD and EXTBlock over {len(boxes)} rhigh in cell {markname}")


if __name__ == "__main__":
    main()
