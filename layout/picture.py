# Layout pictures
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# bitcell pitch, um, as layout/bitcell.py draws it
COLUMN = 3.59
COLUMNS = 16
SLICE_COLUMNS = 4

# precharge row above the array, its bitline stubs reaching down onto the top row
PRECHARGE_Y = 22.89


def show(layout, png, width, height):
    """Render a layout with the kit's layer colours."""
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide markers that only clutter the picture
    for layer in view.each_layer():
        if layer.source_layer in (40, 51, 63) or layer.source_datatype in (2,):
            layer.visible = False

    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")


def read(layout, name):
    """Copy a drawn cell from its GDS into a layout, returning the copy."""
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(top, cell, x, y, mirrored=False):
    # mirror about the vertical axis, as odd columns are
    trans = pya.DCplxTrans(1, 180, True, x, y) if mirrored else pya.DCplxTrans(1, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# draw the slice alone
slice_only = pya.Layout()
slice_only.read("build/gds/slice.gds")
show(slice_only, "doc/slice_layout.png", 500, 1400)

# place the array, the precharge row above it and the four slices under it
assembly = pya.Layout()
assembly.dbu = 0.001
top = assembly.create_cell("array_with_slices")
array = read(assembly, "array")
precharge = read(assembly, "precharge")
sense = read(assembly, "slice")
place(top, array, 0, 0)
for column in range(COLUMNS):
    mirrored = column % 2 == 1
    x = (column + 1) * COLUMN if mirrored else column * COLUMN
    place(top, precharge, x, PRECHARGE_Y, mirrored)
for index in range(COLUMNS // SLICE_COLUMNS):
    place(top, sense, index * SLICE_COLUMNS * COLUMN, 0)
show(assembly, "doc/array_layout.png", 800, 960)
