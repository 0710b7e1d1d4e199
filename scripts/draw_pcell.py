# Draws one SG13_dev PCell, flattened, as the only cell of a GDS file.
# Run as: klayout -zz -r draw_pcell.py -rd pcell=NAME -rd params=k=v;k=v -rd cell=NAME -rd out=FILE
import sys

import pya


def fail(message):
    print(f"draw_pcell: {message}", file=sys.stderr)
    sys.exit(1)


try:
    wanted = {"pcell": pcell, "params": params, "cell": cell, "out": out}  # noqa: F821
except NameError as missing:
    fail(f"missing variable: {missing}")

if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    fail("the SG13_dev library is not registered; is KLAYOUT_PATH the kit's klayout folder?")

values = {}
for item in filter(None, wanted["params"].split(";")):
    key, _, value = item.partition("=")
    values[key] = value

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
variant = layout.create_cell(wanted["pcell"], "SG13_dev", values)
if variant is None:
    fail(f"SG13_dev has no PCell {wanted['pcell']}")

top = layout.create_cell(wanted["cell"])
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)

if top.bbox().empty():
    fail(f"{wanted['pcell']} drew nothing for {wanted['params']}")

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.select_cell(top.cell_index())
layout.write(wanted["out"], options)
