# Add EXTBlock to the rppd resistors of a Magic GDS

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = [layout.find_layer(5, 0), layout.find_layer(128, 0)]
block = layout.layer(111, 0)
margin = int(round(0.18 / layout.dbu))

# Cover each resistor's poly, heads included, with the deck's 0.18 um enclosure
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region()
    for index in poly:
        if index is not None:
            region.insert(cell.shapes(index))
    if region.is_empty():
        continue
    cell.shapes(block).insert(region.bbox().enlarged(margin, margin))
    print(f"EXTBlock added to {cell.name}: {region.bbox().enlarged(margin, margin).to_dtype(layout.dbu)}")

layout.write(path)
