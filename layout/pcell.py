# One kit MOS PCell to GDS

# Run as klayout -zz -rd device=nmosHV -rd w=10u -rd l=1u -rd ng=2 -rd out=FILE -r layout/pcell.py
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"

# Draw the device and flatten it
device_cell = layout.create_cell(device, "SG13_dev", {"w": w, "l": l, "ng": ng})
if device_cell is None:
    raise SystemExit(f"no PCell {device} in SG13_dev")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)

# Write the flat cell alone
options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(out, options)
