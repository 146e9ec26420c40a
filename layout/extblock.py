# EXTBlock over rppd bodies

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d, and the space below EXTB.b that is closed up
ENCLOSURE_UM = 0.18
MERGE_UM = 0.31


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def extblock(layout, cell):
    """Return the EXTBlock that the rppd bodies under cell need."""
    polyres = region(layout, cell, POLYRES)
    if polyres.is_empty():
        return db.Region()

    # Find the bodies: PolyRes in pSD under SalBlock and without nSD, as the kit recognises rppd
    bodies = (polyres & region(layout, cell, PSD)).interacting(region(layout, cell, SALBLOCK))
    bodies = bodies.not_interacting(region(layout, cell, NSD))
    if bodies.is_empty():
        return db.Region()

    # Cover each body with its end caps, then close gaps that EXTB.b forbids
    poly = (region(layout, cell, GATPOLY) + polyres).merged().interacting(bodies)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    half_gap = round(MERGE_UM / 2 / layout.dbu)
    return poly.sized(enclosure).sized(half_gap).sized(-half_gap)


def main(paths):
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        added = 0
        for cell in layout.top_cells():
            shapes = extblock(layout, cell)
            if shapes.is_empty():
                continue
            layer = layout.layer(*EXTBLOCK)
            cell.shapes(layer).insert(shapes)
            added += shapes.count()
        if not added:
            print(f"extblock: {path}: no rppd, left as written")
            continue

        # Write beside the file and rename, so that a failed write leaves no half GDS
        temporary = path + ".tmp"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(temporary, options)
        os.replace(temporary, path)
        print(f"extblock: {path}: added {added} EXTBlock shapes over rppd")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: python3 layout/extblock.py GDS ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
