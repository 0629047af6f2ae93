"""Adds the resistor marker layers that Magic's GDS leaves out: EXTBlock on rppd and rhigh, nSD on rhigh."""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    targets = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        for marker in targets.get(kind, []):
            shapes = cell.shapes(layout.layer(*marker))
            # A parent GDS holds its leaves' cells already marked
            if shapes.is_empty():
                shapes.insert(cell.shapes(psd))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
