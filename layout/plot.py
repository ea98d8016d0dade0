import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800


def plot(gds, png, pdk_root):
    """A PNG of the whole cell in the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(pdk_root) / PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, min(WIDTH, round(WIDTH * box.height() / box.width())))
    view.save_image(str(png), WIDTH, height)


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py PDK_ROOT GDS PNG", file=sys.stderr)
        return 2
    pdk_root, gds, png = argv
    if not Path(gds).is_file():
        print(f"plot: no GDS at {gds}", file=sys.stderr)
        return 1
    plot(gds, png, pdk_root)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
