# =============================================================================
# plot_layout.py        PNG of a drawn cell, through KLayout
# =============================================================================

"""Renders a GDS file to a small PNG with the kit's layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE):
    plot_layout.py build/layout/integrator1.gds doc/figures/integrator1_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 760


def render(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    if not os.path.isfile(properties):
        raise SystemExit(f"no layer properties {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
