# ============================================================================
# plot.py      Picture of the drawn core for the documents
# ============================================================================
# klayout -zz -r layout/plot.py -rd gds=build/layout/qd_vco_core.gds -rd png=doc/plots/layout.png

import os

import pya

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set with -rd)
view.load_layer_props(KIT_LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 460, 1100)  # noqa: F821
print(f"{png}: written")  # noqa: F821
