# ------------------------------------------------------------------------------------------
# render_layout.py: PNG of the drawn core for the README
# ------------------------------------------------------------------------------------------
# Needs the Python that carries klayout (make layout-png).
import os

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")

# --- picture ------------------------------------------------------------------------------
view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "tia_core.gds"), True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "tia_core.png"), 500, 600)
