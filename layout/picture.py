# Slice layout picture
import os

import pya

GDS = "build/gds/slice.gds"
PNG = "doc/slice_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the drawn slice with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()

# hide markers that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (40, 51, 63) or layer.source_datatype in (2,):
        layer.visible = False

view.zoom_fit()
view.save_image(PNG, 1400, 760)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
