"""Renders the routed decimator (build/flow/.../6_final.gds from flow/run.sh) to doc/decimator_layout.png.
Run with KLayout: klayout -zz -r flow/plot.py; it wrote doc/decimator_layout.png."""
import os

import klayout.lay as lay

gds = "build/flow/results/ihp-sg13g2/sinc3/base/6_final.gds"
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run make flow first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/decimator_layout.png", 700, 700)
