# ==============================================================================
# rhigh_layers.py    nSD and EXTBlock over Magic's rhigh resistors
# ==============================================================================

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). The kit's DRC
# deck expects both, and Magic finds no rhigh without them when it reads the
# GDS back for LVS. Both are drawn here over the pSD of every rhigh cell, as
# the kit's own PCell draws them. Needs the klayout module, which the EDA
# Python ($PYTHON_EXE) has.

import sys

import klayout.db as db

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)


def add_layers(gds):
    layout = db.Layout()
    layout.read(gds)
    psd = layout.find_layer(*PSD)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    if psd is None or not cells:
        sys.exit(f"rhigh_layers: no rhigh cell with pSD in {gds}")

    for cell in cells:
        shapes = db.Region(cell.shapes(psd))
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(shapes)

    layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_layers.py CELL.gds")
    add_layers(sys.argv[1])
