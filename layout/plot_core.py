"""Generates the drawn blocks' pictures, doc/pqm_quad_core_layout.png and
doc/pqm_lo_div2_layout.png, from their built GDS (make plots, after make layout); do not edit
the PNGs.

    $PYTHON_EXE layout/plot_core.py [build/gds/pqm_quad_core.gds] [doc/pqm_quad_core_layout.png]

Renders one drawn block with KLayout's layout view (no GUI) in the kit's layer colours.
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pqm_quad_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pqm_quad_core_layout.png"
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1400, 900)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
