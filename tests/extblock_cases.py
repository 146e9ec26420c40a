# EXTBlock step cases

import filecmp
import os
import shutil
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import extblock  # noqa: E402


def rppd(cell, layout, x, length=10.0, width=0.5, nsd=False):
    """Paint one rppd body in the layers that Magic writes, with its lower left at x, 0."""
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    box(extblock.POLYRES, x, 0, x + width, length)
    box(extblock.GATPOLY, x, -0.43, x + width, 0)
    box(extblock.GATPOLY, x, length, x + width, length + 0.43)
    box(extblock.PSD, x - 0.18, -0.61, x + width + 0.18, length + 0.61)
    box(extblock.SALBLOCK, x - 0.2, 0, x + width + 0.2, length)
    if nsd:
        box(extblock.NSD, x - 0.18, -0.61, x + width + 0.18, length + 0.61)


def write(folder, name, paint):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    paint(cell, layout)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def extblock_boxes(path):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*extblock.EXTBLOCK)
    if index is None:
        return []
    shapes = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return sorted(str(polygon.bbox()) for polygon in shapes.each())


def unchanged(folder, name, paint):
    path = write(folder, name, paint)
    copy = path + ".orig"
    shutil.copy(path, copy)
    extblock.main([path])
    return filecmp.cmp(path, copy, shallow=False)


def main(folder):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    results = []

    # Check one body, two bodies apart and two bodies whose EXTBlock gap EXTB.b closes
    path = write(folder, "one", lambda cell, layout: rppd(cell, layout, 0))
    extblock.main([path])
    results.append(("one_body", extblock_boxes(path) == ["(-180,-610;680,10610)"]))

    path = write(folder, "apart", lambda cell, layout: (rppd(cell, layout, 0), rppd(cell, layout, 1.34)))
    extblock.main([path])
    results.append(("apart", len(extblock_boxes(path)) == 2))

    path = write(folder, "close", lambda cell, layout: (rppd(cell, layout, 0), rppd(cell, layout, 1.16)))
    extblock.main([path])
    results.append(("gap_closed", extblock_boxes(path) == ["(-180,-610;1840,10610)"]))

    # Check that a GDS without rppd, or with rhigh only, stays byte for byte
    results.append(("no_rppd_unchanged", unchanged(folder, "plain", lambda cell, layout: cell.shapes(
        layout.layer(*extblock.GATPOLY)).insert(db.DBox(0, 0, 0.5, 2)))))
    results.append(("rhigh_unchanged", unchanged(folder, "rhigh",
                                                  lambda cell, layout: rppd(cell, layout, 0, nsd=True))))

    for name, ok in results:
        print(f"{'ok' if ok else 'FAIL'} {name}")
    return 0 if all(ok for _, ok in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
