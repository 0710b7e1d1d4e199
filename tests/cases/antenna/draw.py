import sys

import pya

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "label": (8, 25),
    "oxide": (44, 0),
}
STRAP_WIDTH = 0.5
STRAPS = {"long_strap": 300.0, "short_strap": 4.0, "past_limit": 184.0, "inside_limit": 176.0}  # Metal1 on the gate, um


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))


def contact(cell, layer, name, x, y, half_width, half_height):
    box(cell, layer["cont"], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, layer["metal1"], x - half_width, y - half_height, x + half_width, y + half_height)
    cell.shapes(layer["label"]).insert(pya.DText(name, x, y))


def draw(target, name, strap):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*number) for key, number in LAYERS.items()}

    # DEVICE
    # One sg13_hv_nmos gate, W = 1.0 um and L = 0.45 um, with its gate contact on field poly.
    box(cell, layer["activ"], -0.8, -0.5, 0.8, 0.5)
    box(cell, layer["poly"], -0.225, -0.7, 0.225, 1.2)
    box(cell, layer["oxide"], -1.2, -1.0, 1.2, 1.6)
    contact(cell, layer, "s", -0.55, 0.0, 0.12, 0.4)
    contact(cell, layer, "d", 0.55, 0.0, 0.12, 0.4)
    contact(cell, layer, "g", 0.0, 1.0, 0.2, 0.15)

    # STRAP
    # The strap reaches no diffusion, so the gate net has no diode.
    box(cell, layer["metal1"], -STRAP_WIDTH / 2, 0.85, STRAP_WIDTH / 2, 0.85 + strap)

    layout.write(target)


try:
    folder = out  # noqa: F821
except NameError:
    print("draw: missing variable out", file=sys.stderr)
    sys.exit(1)

for name, strap in STRAPS.items():
    draw(f"{folder}/{name}.gds", name, strap)
