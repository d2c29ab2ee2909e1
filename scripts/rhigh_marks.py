"""Completes the rhigh resistors in a GDS written by Magic: adds their nSD (7/0) and EXTBlock
(111/0) layers, which the kit's Magic GDS output rules derive from the resistor and its poly heads
(bloat-all, grow 0.18 um; EXTBlock also closed over gaps below 0.31 um) but Magic writes empty for
a generated rhigh cell. Without them LVS reads no resistor. The same rules are applied here to
every cell holding PolyRes (128/0): the body and the GatPoly heads that touch it, grown by 0.18 um.
Usage: python3 scripts/rhigh_marks.py FILE.gds (rewritten in place where it holds a resistor;
prints the bodies marked)."""
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: rhigh_marks.py FILE.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)  # raises on a missing or unreadable file
polyres, gatpoly = layout.layer(128, 0), layout.layer(5, 0)
nsd, extblock = layout.layer(7, 0), layout.layer(111, 0)
bodies = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = (body + db.Region(cell.shapes(gatpoly)).interacting(body)).merged()
    cell.shapes(nsd).insert(poly.sized(180))
    cell.shapes(extblock).insert(poly.sized(180).sized(155).sized(-155))
    bodies += body.count()
if bodies:
    layout.write(path)
print(f"rhigh_marks: {path}: {bodies} resistor bodies marked")
