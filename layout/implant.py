# Row implant for a cell GDS written by Magic

import sys

import klayout.db as db

BOUNDARY = (189, 4)
PSD = (14, 0)

# pSD band of the row template, in microns: clear of N+ Activ below and of the NWell tie above
BAND = (1.86, 3.60)


def add_band(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"implant: {path} has {len(tops)} top cells, expected one")
    top = tops[0]
    boundary = db.Region(top.shapes(layout.layer(*BOUNDARY)))
    if boundary.count() != 1:
        sys.exit(f"implant: {path} has no single prBoundary in {top.name}")
    box = boundary.bbox()
    low, high = (round(value / layout.dbu) for value in BAND)
    implant = layout.layer(*PSD)
    merged = db.Region(top.shapes(implant)) + db.Region(db.Box(box.left, low, box.right, high))
    top.shapes(implant).clear()
    top.shapes(implant).insert(merged.merged())
    layout.write(path)
    print(f"implant: {top.name}: pSD band {BAND[0]} to {BAND[1]} um across {box.width() * layout.dbu:.2f} um")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: implant.py CELL.gds ...")
    for name in sys.argv[1:]:
        add_band(name)
