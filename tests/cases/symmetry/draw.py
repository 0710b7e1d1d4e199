import json
import os
import sys

import pya

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL3_PIN = (30, 2)
AXIS = 20000
WIDTH, HEIGHT = 40000, 20000
LEAF = "nmos_leaf"
LEAF_BOX = (-200, -100, 800, 1500)  # off centre, so a mirror image depends on the leaf's extent
ROW = {"name": "steer", "gds": "fdota_row_steer", "x": 2000, "y": 8000}
SLOTS = [None, "XSP0", "XSP1", "XSP1", "XSN1", "XSN1", "XSN0", None]
SLOT_X = [4000, 5500, 7000, 8500, 30900, 32400, 33900, 35400]  # absolute leaf origins
CELLS = {"trim_dac": (10000, 4000), "bias_n": (3000, 3000)}  # Metal1 box from the origin
PINS = {
    "inp": (0, 2000, 500, 2500),
    "inn": (39500, 2000, 40000, 2500),
    "outp": (0, 17000, 500, 17500),
    "outn": (39500, 17000, 40000, 17500),
    "vdd": (19000, 19500, 21000, 20000),
}
STEP = 5  # one grid step, nm


def rect(x0, y0, x1, y1):
    return {"x0": x0, "y0": y0, "x1": x1, "y1": y1}


def good():
    """The placement of the symmetric block."""
    slots = []
    for unit, x in zip(SLOTS, SLOT_X):
        box = rect(x + LEAF_BOX[0], ROW["y"] + LEAF_BOX[1], x + LEAF_BOX[2], ROW["y"] + LEAF_BOX[3])
        slots.append({"unit": unit, "leaf": LEAF, "x": x, "y": ROW["y"], "bbox": box})

    units = []
    for name in ["XSP0", "XSN0", "XSP1", "XSN1"]:
        first = min(slot["x"] for slot in slots if slot["unit"] == name)
        count = sum(slot["unit"] == name for slot in slots)
        units.append(
            {"name": name, "model": "sg13_hv_nmos", "w": 1000, "l": 500, "m": count, "x": first, "y": ROW["y"],
             "leaf": LEAF, "row": ROW["name"]}
        )

    items = [
        {"name": "Xtrim_dac", "kind": "cell", "gds": "trim_dac", "x": AXIS - CELLS["trim_dac"][0] // 2, "y": 14000,
         "well": "p", "band": False, "on_axis": True},
        {"name": "row_steer", "kind": "row", "gds": ROW["gds"], "x": ROW["x"], "y": ROW["y"], "well": "p",
         "band": False, "on_axis": True},
        {"name": "Xbias_n", "kind": "cell", "gds": "bias_n", "x": 1000, "y": 3000, "well": "p", "band": False,
         "on_axis": False},
    ]
    pins = [{"name": name, "layer": "Metal3", "rect": rect(*box), "side": None} for name, box in PINS.items()]
    floorplan = {
        "axis": AXIS,
        "bbox": rect(0, 0, WIDTH, HEIGHT),
        "items": items,
        "rows": [{"name": ROW["name"], "gds": ROW["gds"], "slots": slots}],
        "mirrored": [["XSP0", "XSN0"], ["XSP1", "XSN1"]],
        "pins": pins,
        "pin_pairs": [["inp", "inn"], ["outp", "outn"]],
    }
    return {"block": "fdota", "units": units, "floorplan": floorplan}


# VARIANTS
# Each variant changes the placement and, through `shifts` and `mirrored`, the GDS alone.


def move_slot(placement, index, step):
    slot = placement["floorplan"]["rows"][0]["slots"][index]
    for unit in placement["units"]:
        if unit["name"] == slot["unit"] and unit["x"] == slot["x"]:
            unit["x"] += step
    slot["x"] += step


def item(placement, name):
    return next(entry for entry in placement["floorplan"]["items"] if entry["name"] == name)


def changed(name):
    placement = good()
    shifts = {}  # GDS only: item or slot index to its shift in x
    mirrored = set()  # GDS only: items placed mirrored
    if name == "unit_moved":
        move_slot(placement, 3, STEP)  # XSP1's second slot
    elif name == "unit_moved_gds":
        shifts[1] = STEP  # XSP0
    elif name == "p_moved":
        move_slot(placement, 1, -STEP)
    elif name == "n_moved":
        move_slot(placement, 6, STEP)
    elif name == "cell_moved":
        item(placement, "Xtrim_dac")["x"] += STEP
    elif name == "cell_moved_gds":
        shifts["Xtrim_dac"] = STEP
    elif name == "cell_mirrored":
        mirrored.add("Xbias_n")
    elif name == "p_sides_across":
        # The swapped pair and inp and inn stay mirror images, so only their side is wrong. outp straddles the axis.
        placement["floorplan"]["mirrored"][0] = ["XSN0", "XSP0"]
        for pin in placement["floorplan"]["pins"]:
            box = pin["rect"]
            if pin["name"] in ("inp", "inn"):
                box["x0"], box["x1"] = WIDTH - box["x1"], WIDTH - box["x0"]
            elif pin["name"] == "outp":
                box["x0"], box["x1"] = AXIS - 300, AXIS + 200
    elif name == "no_floorplan":
        del placement["floorplan"]
    elif name == "no_axis":
        del placement["floorplan"]["axis"]
    elif name == "no_cell":
        placement["block"] = "fdota_top"
    elif name != "good":
        raise ValueError(f"no variant {name}")
    return placement, shifts, mirrored


VARIANTS = [
    "good", "unit_moved", "unit_moved_gds", "p_moved", "n_moved", "cell_moved", "cell_moved_gds", "cell_mirrored",
    "p_sides_across", "no_floorplan", "no_axis", "no_cell",
]


# DRAWING


def draw(folder, name):
    placement, shifts, mirrored = changed(name)
    floorplan = placement.get("floorplan") or good()["floorplan"]
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fdota")

    # LEAF AND CELLS
    leaf = layout.create_cell(LEAF)
    leaf.shapes(layout.layer(*ACTIV)).insert(pya.Box(*LEAF_BOX))
    for cell_name, (width, height) in CELLS.items():
        layout.create_cell(cell_name).shapes(layout.layer(*METAL1)).insert(pya.Box(0, 0, width, height))

    # ROW
    row = layout.create_cell(ROW["gds"])
    for index, slot in enumerate(floorplan["rows"][0]["slots"]):
        x = slot["x"] - ROW["x"] + shifts.get(index, 0)
        y = slot["y"] - ROW["y"]
        row.insert(pya.CellInstArray(leaf.cell_index(), pya.Trans(x, y)))

    # ITEMS
    for entry in floorplan["items"]:
        x = entry["x"] + shifts.get(entry["name"], 0)
        trans = pya.Trans(pya.Trans.M90 if entry["name"] in mirrored else pya.Trans.R0, x, entry["y"])
        top.insert(pya.CellInstArray(layout.cell(entry["gds"]).cell_index(), trans))

    # PINS
    pin_layer = layout.layer(*METAL3_PIN)
    for pin in floorplan["pins"]:
        box = pya.Box(*(pin["rect"][key] for key in ("x0", "y0", "x1", "y1")))
        top.shapes(pin_layer).insert(box)
        top.shapes(pin_layer).insert(pya.Text(pin["name"], pya.Trans(box.center().x, box.center().y)))

    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "fdota.gds"))
    with open(os.path.join(folder, "placement.json"), "w") as file:
        json.dump(placement, file, indent=1)


try:
    target = out  # noqa: F821
except NameError:
    print("draw: missing variable out", file=sys.stderr)
    sys.exit(1)

# One variant goes into the folder itself, and without -rd variant every variant goes into a folder of its own name.
chosen = globals().get("variant")
if isinstance(chosen, str):
    draw(target, chosen)
else:
    for name in VARIANTS:
        draw(os.path.join(target, name), name)
