# Run inside KLayout: klayout -zz -rd device=rppd -rd w=0.5 -rd l=7 -rd name=CELL -rd out=FILE -r sasprim/pcell_unit.py
# (npn13G2 takes -rd Nx=1 in place of w and l)
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that the SG13_dev library is loaded.
import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("pcell_unit: library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
if device == "npn13G2":
    parameters = {"Nx": int(Nx)}
else:
    parameters = {"w": f"{float(w)}u", "l": f"{float(l)}u", "b": "0", "ps": "0.18u"}
variant = layout.create_cell(device, "SG13_dev", parameters)
if variant is None or variant.bbox().empty():
    print(f"pcell_unit: SG13_dev drew nothing for {device} {parameters}")
    sys.exit(1)

unit = layout.create_cell(name)
unit.copy_shapes(variant)
layout.delete_cell(variant.cell_index())
layout.write(out)
print(f"pcell_unit: wrote {out} ({device} {parameters})")
