# Adds EXTBlock (111/0) over every rppd strip of a GDS that Magic wrote: Magic writes the strip's
# body (PolyRes 128/0, its heads GatPoly 5/0) with pSD and SalBlock but without EXTBlock.
# The block covers the body and its heads, grown as far as the kit's PCell grows its pSD (0.18 um),
# and joins where two blocks come closer than 0.31 um, as Magic's own rule for it would.
# klayout -zz -r layout/extblock.py -rd gds_in=FILE -rd gds_out=FILE
import pya

layout = pya.Layout()
layout.read(gds_in)
dbu = layout.dbu
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    body = pya.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = pya.Region(cell.shapes(gatpoly)).interacting(body)
    block = (body + heads).merged().sized(round(0.18 / dbu))
    block = block.sized(round(0.155 / dbu)).sized(-round(0.155 / dbu))
    cell.shapes(extblock).insert(block)
    print(f"{cell.name}: EXTBlock over {body.count()} rppd bodies")

layout.write(gds_out)
