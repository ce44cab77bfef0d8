"""Renders a drawn cell's GDS (build/gds/CELL.gds) to doc/CELL_layout.png with the kit's layer colours.
Run with KLayout: klayout -zz -rd cell=sc1 -r layout/plot.py; it wrote doc/sc1_layout.png, doc/ota1_layout.png
and doc/integ1_layout.png."""
import os

import klayout.db as db
import klayout.lay as lay

cell = globals().get("cell", "sc1")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(f"build/gds/{cell}.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", 900, 900)
