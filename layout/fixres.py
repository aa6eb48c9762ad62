"""Add the resistor marker layers that Magic's IHP GDS output leaves out (signoff help drawn, traps).

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). The kit's PCells draw both over
the same area as the resistor's pSD (14/0), so each rppd_* and rhigh_* cell gets them over its pSD's bounding box.
Usage: python layout/fixres.py IN.gds OUT.gds
"""
import sys
import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
psd = ly.layer(14, 0)
extblock = ly.layer(111, 0)
nsd = ly.layer(7, 0)
for cell in ly.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        region = db.Region(db.Region(cell.shapes(psd)).bbox())
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(region)
ly.write(sys.argv[2])
