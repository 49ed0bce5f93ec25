"""Adds EXTBlock over every rppd in a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# rule Rppd.d: EXTBlock encloses the resistor's poly by 0.18 um
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    covered = 0
    for cell in layout.each_cell():
        markers = db.Region(cell.shapes(polyres))
        if markers.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly))
        cell.shapes(extblock).clear()
        for marker in markers.each():
            body = db.Region(marker) + poly.interacting(db.Region(marker))
            cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
            covered += 1
    if covered == 0:
        sys.exit(f"{path}: no PolyRes marker found")
    layout.write(path)
    print(f"{path}: EXTBlock added over {covered} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
