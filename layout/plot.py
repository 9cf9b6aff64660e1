# plot.py: writes a small PNG picture (about 800 px wide, under 200 kB) of the top
# cell of a GDS file: the drawn layers of the IHP SG13G2 kit from the wells up to
# TopMetal2, each in the colour that the kit's KLayout layer table (sg13g2.lyp) gives
# it, laid over one another half-transparent in process order, with a legend and the
# cell's size in um along the bottom.
#
#   $PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/layout_CELL.png [width_px]
#
# $PYTHON_EXE has the klayout module (and numpy); the PNG is written with zlib, so no
# imaging package is needed. Each layer is rasterised by KLayout (area per pixel),
# so thin wires stay visible as faint lines. If the file is over 200 kB the width is
# lowered step by step.
import os
import struct
import sys
import xml.etree.ElementTree as ET
import zlib

import klayout.db as db
import numpy as np

MAX_BYTES = 200_000
# (name, layer, datatype, opacity, outlined, fallback colour): process order, bottom
# first. The thick top layers and the MIM get a dark outline so that straps and
# buses stand out over the dense layers below.
STACK = [
    ("NWell", 31, 0, 0.18, False, "#268c6b"),
    ("Activ", 1, 0, 0.55, False, "#00ff00"),
    ("GatPoly", 5, 0, 0.65, False, "#bf4026"),
    ("Metal1", 8, 0, 0.35, False, "#39bfff"),
    ("Metal2", 10, 0, 0.30, False, "#ccccd9"),
    ("Metal3", 30, 0, 0.30, False, "#d80000"),
    ("Metal4", 50, 0, 0.20, False, "#93e837"),
    ("Metal5", 67, 0, 0.20, False, "#dcd146"),
    ("MIM", 36, 0, 0.45, True, "#268c6b"),
    ("TopMetal1", 126, 0, 0.35, True, "#ffe6bf"),
    ("TopMetal2", 134, 0, 0.25, True, "#ff8000"),
]
LEGEND_PX = 22


def kit_colours():
    """Fill colours of the kit's layer table, keyed by (layer, datatype)."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    colours = {}
    if not os.path.exists(path):
        return colours
    for props in ET.parse(path).getroot().iter("properties"):
        src = props.findtext("source") or ""
        fill = props.findtext("fill-color") or ""
        try:
            ln, dt = src.split("@")[0].split("/")
            colours[(int(ln), int(dt))] = fill
        except ValueError:
            continue
    return colours


def rgb(hexcol):
    h = hexcol.lstrip("#")
    return np.array([int(h[i:i + 2], 16) for i in (0, 2, 4)], dtype=float)


def write_png(path, img):
    """img: uint8 array (height, width, 3)."""
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[y].tobytes() for y in range(h))

    def chunk(tag, data):
        c = struct.pack(">I", len(data)) + tag + data
        return c + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)

    with open(path, "wb") as f:
        f.write(b"\x89PNG\r\n\x1a\n")
        f.write(chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0)))
        f.write(chunk(b"IDAT", zlib.compress(raw, 9)))
        f.write(chunk(b"IEND", b""))


# 5x7 pixel font for the legend: digits, upper case, a few signs.
FONT = {
    "0": "01110100011001110101110011000101110", "1": "00100011000010000100001000010001110",
    "2": "01110100010000100010001000100011111", "3": "11111000100010000010000011000101110",
    "4": "00010001100101010010111110001000010", "5": "11111100001111000001000011000101110",
    "6": "00110010001000011110100011000101110", "7": "11111000010001000100010000100001000",
    "8": "01110100011000101110100011000101110", "9": "01110100011000101111000010001001100",
    ".": "00000000000000000000000000110001100", "x": "00000000001000101010001000101010001",
    " ": "0" * 35, "u": "00000000001000110001100011001101101", "m": "00000000001101010101101011010110001",
}
for ch, rows in {
    "A": "01110100011000111111100011000110001", "C": "01110100011000010000100001000101110",
    "D": "11100100101000110001100011001011100", "E": "11111100001000011110100001000011111",
    "G": "01110100011000010111100011000101111", "I": "01110001000010000100001000010001110",
    "L": "10000100001000010000100001000011111", "M": "10001110111010110101100011000110001",
    "N": "10001100011100110101100111000110001", "O": "01110100011000110001100011000101110",
    "P": "11110100011000111110100001000010000", "T": "11111001000010000100001000010000100",
    "V": "10001100011000110001100010101000100", "W": "10001100011000110101101011010101010",
    "a": "00000000000111000001011111000101111", "c": "00000000000111010000100001000101110",
    "e": "00000000000111010001111111000001110", "i": "00100000000110000100001000010001110",
    "l": "01100001000010000100001000010001110", "o": "00000000000111010001100011000101110",
    "t": "01000010001110001000010000100100110", "v": "00000000001000110001100010101000100",
    "y": "00000000001000110001011110000101110", "p": "00000000001111010001111101000010000",
}.items():
    FONT[ch] = rows


def draw_text(img, x, y, text, colour):
    for ch in text:
        glyph = FONT.get(ch, FONT[" "])
        for r in range(7):
            for c in range(5):
                if glyph[r * 5 + c] == "1":
                    yy, xx = y + r, x + c
                    if 0 <= yy < img.shape[0] and 0 <= xx < img.shape[1]:
                        img[yy, xx] = colour
        x += 6
    return x


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.bbox()
    if box.empty():
        sys.exit(f"plot.py: {gds}: the top cell is empty")
    margin = max(box.width(), box.height()) // 50
    box = box.enlarged(margin, margin)
    scale = box.width() / width                      # dbu per pixel
    height = max(1, int(round(box.height() / scale)))
    colours = kit_colours()
    img = np.full((height, width, 3), 255.0)
    pix = int(np.ceil(scale))
    origin = db.Point(box.left, box.bottom)
    shown = []
    def coverage(region):
        cov = np.array(region.rasterize(origin, db.Vector(pix, pix), db.Vector(pix, pix),
                                        width, height), dtype=float) / float(pix * pix)
        return np.clip(cov[::-1, :], 0.0, 1.0)[:, :, None]        # rows top first

    for name, ln, dt, alpha, outlined, fallback in STACK:
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        region = db.Region(top.begin_shapes_rec(li)).merged()
        if region.is_empty():
            continue
        col = rgb(colours.get((ln, dt), fallback))
        cov = coverage(region) * alpha
        img = img * (1.0 - cov) + col * cov
        if outlined:
            edge = coverage(region - region.sized(-pix)) * 0.9
            img = img * (1.0 - edge) + col * 0.55 * edge
        shown.append((name, col))
    img = np.round(img / 8.0) * 8.0                  # fewer colours: a smaller file
    img = np.clip(img, 0, 255).astype(np.uint8)
    legend = np.full((LEGEND_PX * 2, width, 3), 255, dtype=np.uint8)
    x = 4
    for name, col in shown:
        legend[4:12, x:x + 8] = col.astype(np.uint8)
        x = draw_text(legend, x + 11, 5, name, (0, 0, 0)) + 8
    dbu = layout.dbu
    size = f"{top.bbox().width() * dbu:.2f} x {top.bbox().height() * dbu:.2f} um"
    draw_text(legend, 4, LEGEND_PX + 4, size, (0, 0, 0))
    write_png(png, np.concatenate([img, legend], axis=0))
    return top.bbox().width() * dbu, top.bbox().height() * dbu


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py IN.gds OUT.png [width_px]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    while True:
        w_um, h_um = render(gds, png, width)
        size = os.path.getsize(png)
        if size <= MAX_BYTES or width <= 300:
            break
        width = int(width * 0.85)
    print(f"plot.py: {png}: {width} px wide, {size} bytes; top cell {w_um:.2f} x {h_um:.2f} um")


if __name__ == "__main__":
    main()
