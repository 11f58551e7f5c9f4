"""EXTBlock over Magic's rppd cells"""

import pya

# Take the file from klayout -rd gds=...
gds = globals().get("gds", "build/gds/wa_core.gds")

P_SD = (14, 0)
SALICIDE_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
p_sd = layout.layer(*P_SD)
salicide_block = layout.layer(*SALICIDE_BLOCK)
ext_block = layout.layer(*EXT_BLOCK)

# Cover each rppd body as the kit's PCell does, with pSD and SalBlock merged
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = pya.Region(cell.shapes(p_sd)) + pya.Region(cell.shapes(salicide_block))
    if region.is_empty():
        raise SystemExit("%s has no pSD or SalBlock to cover" % cell.name)
    cell.shapes(ext_block).insert(region.merged())
    count += 1
    print("added EXTBlock to %s" % cell.name)

if count == 0:
    raise SystemExit("no rppd cell found in %s" % gds)
layout.write(gds)
