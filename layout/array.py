# Bitcell array layout
import os

import pya

CELL = "build/gds/bitcell.gds"
OUT = "build/gds/array.gds"
ROWS = 16
COLUMNS = 16

# pitch and line positions of layout/bitcell.py, nm
WIDTH = 3590
HEIGHT = 1360
BL_X = 410
VSS_X = 1000
VDD_X = WIDTH // 2
WIRE_WL = HEIGHT // 2

layout = pya.Layout()
layout.read(CELL)
bitcell = layout.cell("bitcell")
if bitcell is None:
    raise RuntimeError(f"{CELL} holds no cell bitcell")
if bitcell.dbbox().width() < WIDTH / 1000 or bitcell.dbbox().height() < HEIGHT / 1000:
    raise RuntimeError(f"{CELL} is smaller than the pitch {WIDTH} x {HEIGHT} nm")
top = layout.create_cell("array")

METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
TEXT2 = layout.layer(10, 25)
TEXT3 = layout.layer(30, 25)

# The cell's own port labels would name 256 nets alike once flattened, so the array
# places the cell without them and labels its own ports at its edges.
for index in layout.layer_indexes():
    if layout.get_info(index).datatype == 25:
        bitcell.shapes(index).clear()


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.Box(x0, y0, x1, y1))


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))


# place every cell, mirrored about each edge that it shares
for row in range(ROWS):
    for column in range(COLUMNS):
        flip_x, flip_y = column % 2, row % 2
        x = (column + flip_x) * WIDTH
        y = (row + flip_y) * HEIGHT
        rotation = {(0, 0): pya.Trans.R0, (1, 0): pya.Trans.M90, (0, 1): pya.Trans.M0, (1, 1): pya.Trans.R180}
        placement = pya.Trans(rotation[flip_x, flip_y], pya.Vector(x, y))
        top.insert(pya.CellInstArray(bitcell.cell_index(), placement))


def line_x(column, local):
    """Array x of a vertical line at local x in a column's cell."""
    return column * WIDTH + (WIDTH - local if column % 2 else local)


# Each column's Metal2 supply line is joined to the others by a Metal3 strap along the
# top edge, away from the column mux at the bottom edge.
top_edge = ROWS * HEIGHT
strap = top_edge + 500
for column in range(COLUMNS):
    x = line_x(column, VDD_X)
    box(METAL2, x - 100, top_edge, x + 100, strap + 150)
    box(VIA2, x - 95, strap - 95, x + 95, strap + 95)
box(METAL3, -150, strap - 150, COLUMNS * WIDTH + 150, strap + 150)

# ports: bitlines at the bottom edge, wordlines at the left edge
for column in range(COLUMNS):
    label(TEXT2, f"BL{column}", line_x(column, BL_X), 0)
    label(TEXT2, f"BLB{column}", line_x(column, WIDTH - BL_X), 0)
for row in range(ROWS):
    label(TEXT3, f"WL{row}", 0, row * HEIGHT + WIRE_WL)
label(TEXT3, "VDD", 0, strap)
label(TEXT3, "VSS", 0, 0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {ROWS} x {COLUMNS} cells, {COLUMNS * WIDTH / 1000:.2f} x {ROWS * HEIGHT / 1000:.2f} um")
