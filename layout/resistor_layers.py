"""Adds the EXTBlock and nSD layers that Magic leaves out of its rhigh cells, over each cell's pSD."""

import sys

import klayout.db as db

PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]     # nSD, EXTBlock


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    if psd is None or not cells:
        sys.exit(f"{path}: no rhigh cell with pSD")
    for cell in cells:
        region = db.Region(cell.shapes(psd))
        for layer, datatype in ADDED:
            cell.shapes(layout.layer(layer, datatype)).insert(region)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
