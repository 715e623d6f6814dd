import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(pcell, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
