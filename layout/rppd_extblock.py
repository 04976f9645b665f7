# ==============================================================================================
# rppd_extblock.py  EXTBlock onto a Magic-drawn rppd bar
# ==============================================================================================
# Usage: python3 layout/rppd_extblock.py IN.gds OUT.gds CELL
#
# Magic writes rppd without the EXTBlock marker (111/0) that makes the bar a device, so the bar's
# pSD (14/0), which covers its body and heads, is copied onto it. The cell is renamed CELL so that
# Magic can read it back beside its own generated copy.
import sys

import klayout.db as db

PSD      = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target, name):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    psd = layout.find_layer(*PSD)
    if psd is None or top.shapes(psd).is_empty():
        sys.exit(f"rppd_extblock: no pSD in {source}")
    marker = layout.layer(*EXTBLOCK)
    region = db.Region(top.begin_shapes_rec(psd)).merged()
    top.shapes(marker).insert(region)
    top.name = name
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rppd_extblock.py IN.gds OUT.gds CELL")
    main(*sys.argv[1:])
