#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot.py: small picture of a drawn block, without its fill
# ---------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/plot.py build/gds/jeldix_core.gds doc/core.png"""
import os
import sys

import klayout.lay as lay

FILL = 22
KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def main(argv):
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        raise SystemExit(f"plot: no layout {gds} (run make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == FILL:
            layout.clear_layer(index)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1200, 360)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
