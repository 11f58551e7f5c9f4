"""npn13G2 cells from the kit's PCell"""

import os
import sys

# Import the kit's PCell library
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(kit, "python"))
sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

# Take the output folder from klayout -rd output=...
output = globals().get("output", "build/gds")
os.makedirs(output, exist_ok=True)

# Write one flat cell for each emitter count
for nx in ("1", "10"):
    name = "npn13G2_nx%s" % nx
    print("writing %s/%s.gds" % (output, name))
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None:
        sys.exit("npn13G2 PCell not found in SG13_dev")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)

    layout.write(os.path.join(output, name + ".gds"))
