#!/usr/bin/env python3
"""Picture of a GDS layout with the kit's layer colours"""

import os
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"layout_png: missing {gds}; run make layout first")
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: this Python has no klayout module; run it with $PYTHON_EXE")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"layout_png: missing {properties}")

    # Draw every level of the hierarchy on white, fitted to the cell
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), 800, 900)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
