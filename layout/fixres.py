"""fixres: adds the resistor marker layers that Magic's IHP GDS output leaves out (signoff help drawn).

Usage: python layout/fixres.py IN.gds OUT.gds
Each rppd_* and rhigh_* cell gets EXTBlock (111/0), and rhigh_* nSD (7/0), over its pSD's (14/0) bounding box.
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
