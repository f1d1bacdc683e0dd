# png: draws a GDS as a small PNG with the kit's layer colours (KLayout's LayoutView, no GUI).
# Run: $PYTHON_EXE layout/png.py IN.gds OUT.png [WIDTH]   (make layout: doc/layout.png from lna_core)
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
w = int(sys.argv[3]) if len(sys.argv) > 3 else 800
v = lay.LayoutView()
v.load_layout(gds, 0)
v.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp"))
v.max_hier()
v.zoom_fit()
bb = v.box()
v.save_image(png, w, int(w * bb.height() / bb.width()))
