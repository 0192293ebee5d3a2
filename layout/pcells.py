# ==============================================================================
# pcells.py  Kit PCells written one cell to a file, for ycore.py
# ==============================================================================
# Run by ycore.py as: klayout -zz -rd requests=FILE -rd folder=DIR -r pcells.py

import json

import pya

with open(requests) as handle:  # noqa: F821 (set with -rd)
    wanted = json.load(handle)

for name, pcell, params in wanted:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcells.py: no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(f"{folder}/{name}.gds")  # noqa: F821 (set with -rd)
