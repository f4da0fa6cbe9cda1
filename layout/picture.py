"""Picture of the drawn ring"""

import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn cell, in the PDK's layer colours")
    parser.add_argument("cell", nargs="?", default="gp_ring")
    parser.add_argument("--out", default=str(ROOT / "doc" / "gp_ring.png"))
    args = parser.parse_args()

    # Load the GDS that layout/core.py wrote, with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{args.cell}.gds"), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture small, wide as the row
    view.save_image(args.out, 1200, 300)
    print(f"picture: {args.cell} -> {args.out}")


if __name__ == "__main__":
    main()
