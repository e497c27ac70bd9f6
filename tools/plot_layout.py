#!/usr/bin/env python3
"""Layout plot: renders a GDS top cell to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"plot_layout: no layout at {source}")

    # load the layout with the kit's layer properties
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(target, 1200, 900)
    print(f"plot_layout: wrote {target}")


if __name__ == "__main__":
    main()
