"""Adds EXTBlock over the rppd resistors of a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if not cell.shapes(block).is_empty():
            continue
        region = db.Region(cell.shapes(poly))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} holds no poly")
        cell.shapes(block).insert(region.bbox().enlarged(grow, grow))
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    print(f"EXTBlock added to {add_extblock(sys.argv[1])} rppd cells")
