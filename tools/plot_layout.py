"""Picture of a drawn cell for doc/, with the kit's layer colours. Run in KLayout:

klayout -zz -r tools/plot_layout.py -rd gds=build/layout/ddcc.gds -rd output=doc/ddcc_layout.png
"""

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
for path in (gds, layers):  # noqa: F821, gds comes from -rd
    if not os.path.isfile(path):
        raise SystemExit(f"plot_layout: no {path}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 800, 800)  # noqa: F821
