# Adds the EXTBlock layer (111/0) that Magic leaves off rppd resistors, in place:
# klayout -zz -r scripts/gds_extblock.py -rd gds=build/layout/megring_core.gds
import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18

layout = db.Layout()
layout.read(gds)
poly = layout.layer(*GATPOLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(ENCLOSURE_UM / layout.dbu))

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    resistors = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
    block = resistors.merged().sized(grow)
    cell.shapes(extblock).insert(block)
    added += block.count()

if added == 0:
    raise RuntimeError("gds_extblock: no rppd body found in " + gds)
layout.write(gds)
print(f"gds_extblock: {added} EXTBlock shapes added to {gds}")
