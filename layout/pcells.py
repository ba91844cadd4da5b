# Kit PCells for the core
import json
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# read the cell list
output, request = sys.argv[1], sys.argv[2]
with open(request) as handle:
    cells = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001

# draw each PCell alone, then flatten it into a plain cell of its own name
for name, (pcell, params) in cells.items():
    print(f"pcells: {name} = {pcell} {params}", flush=True)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcells: {pcell} not in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

# keep only the named cells
for cell in list(layout.each_cell()):
    if cell.name not in cells:
        layout.delete_cell(cell.cell_index())

layout.write(output)
print(f"pcells: wrote {len(cells)} cells to {output}", flush=True)
