import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def add_rhigh_layers(layout):
    """Copy each rhigh cell's pSD onto nSD and EXTBlock, as the kit's own rhigh draws them."""
    psd = layout.layer(*PSD)
    targets = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        shapes = list(cell.shapes(psd).each())
        if not shapes:
            raise ValueError(f"rhigh cell {cell.name} has no pSD")
        for target in targets:
            cell.shapes(target).clear()
            for shape in shapes:
                cell.shapes(target).insert(shape)
        count += 1
    return count


def main(argv):
    if len(argv) != 1:
        print("usage: rhigh_layers.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[0])
    count = add_rhigh_layers(layout)
    layout.write(argv[0])
    print(f"rhigh_layers: {count} rhigh cells in {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
