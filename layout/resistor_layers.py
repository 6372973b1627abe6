#!/usr/bin/env python3
# ============================================================================
# resistor_layers.py   implant layers of poly resistors in a GDS
# ============================================================================
# Magic writes rhigh without nSD and both rppd and rhigh without EXTBlock.
# This adds them in place to the resistor cells of the kit's generator.
import sys

import klayout.db as db

PSD       = (14, 0)
NSD       = (7, 0)
GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
ENCLOSURE = 0.18


def fix(layout, cell, high):
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
    poly += db.Region(cell.shapes(layout.layer(*POLYRES)))
    if poly.is_empty():
        raise SystemExit(f"{cell.name}: no resistor body")

    grow = round(ENCLOSURE / layout.dbu)
    block = poly.merged().sized(grow)
    if high:
        if psd.is_empty():
            raise SystemExit(f"{cell.name}: rhigh without pSD")
        # nSD must equal pSD over rhigh, so it is a copy.
        cell.shapes(layout.layer(*NSD)).insert(psd)
        block += psd
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())


def main(path):
    layout = db.Layout()
    layout.read(path)
    count = 0
    for cell in layout.each_cell():
        for prefix, high in (("rhigh_", True), ("rppd_", False)):
            if cell.name.startswith(prefix):
                fix(layout, cell, high)
                count += 1
    if count == 0:
        raise SystemExit(f"{path}: no rhigh or rppd cell")
    layout.write(path)
    print(f"{path}: implant layers added to {count} resistor cell(s)")


if __name__ == "__main__":
    main(sys.argv[1])
