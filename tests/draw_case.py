# Draws each layout check case of a folder as a GDS: klayout -zz -r tests/draw_case.py -rd cases=DIR -rd out=DIR
import os
import sys

import pya

ROW_PITCH = 8.0
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "oxide": (44, 0), "metal1": (8, 0), "label": (8, 25)}


def fail(message):
    print(f"draw_case: {message}", file=sys.stderr)
    sys.exit(1)


def parse(path):
    pitch, rows, unlabelled, extra = 3.0, [], set(), {}
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "pitch" and len(words) == 2:
                pitch = float(words[1])
            elif words[0] == "row":
                units = []
                for token in words[1:]:
                    role, _, shift = token.partition("@")
                    if len(role) != 1 or not role.isalpha():
                        fail(f"{path}:{number}: '{token}' is not a unit")
                    units.append((role, float(shift or 0)))
                rows.append(units)
            elif words[0] == "unlabelled" and len(words) == 2:
                unlabelled.add(words[1])
            elif words[0] == "also" and len(words) == 3:
                extra[words[1]] = words[2]
            else:
                fail(f"{path}:{number}: cannot read '{line.strip()}'")
    return pitch, rows, unlabelled, extra


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))


def draw_unit(layout, cell, x, y, nets, unlabelled, extra):
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    box(cell, layer["activ"], x - 0.5, y - 1.0, x + 0.5, y + 1.0)
    box(cell, layer["poly"], x - 0.15, y - 1.2, x + 0.15, y + 1.8)
    box(cell, layer["poly"], x - 0.2, y + 1.4, x + 0.2, y + 1.8)
    box(cell, layer["oxide"], x - 0.9, y - 1.5, x + 0.9, y + 2.1)
    terminals = [("gate", x, y + 1.6, 0.2, 0.15), ("source", x - 0.33, y, 0.12, 0.9), ("drain", x + 0.33, y, 0.12, 0.9)]
    for terminal, cx, cy, half_width, half_height in terminals:
        box(cell, layer["cont"], cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        box(cell, layer["metal1"], cx - half_width, cy - half_height, cx + half_width, cy + half_height)
        if nets[terminal] not in unlabelled:
            cell.shapes(layer["label"]).insert(pya.DText(nets[terminal], cx, cy))
        if nets[terminal] in extra:
            cell.shapes(layer["label"]).insert(pya.DText(extra[nets[terminal]], cx, cy + 0.1))


def draw(source, target):
    pitch, rows, unlabelled, extra = parse(source)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    box(top, layout.layer(*LAYERS["metal1"]), -2.0, -4.0, 2.0, -3.0)
    top.shapes(layout.layer(*LAYERS["label"])).insert(pya.DText("vss", 0.0, -3.5))
    for row_index, units in enumerate(rows):
        for column, (role, shift) in enumerate(units):
            if role == "D":
                nets = {"gate": "vss", "source": "vss", "drain": "vss"}
            else:
                letter = role.lower()
                nets = {"gate": f"g{letter}", "source": "s", "drain": f"d{letter}"}
            draw_unit(layout, top, (column + shift) * pitch, row_index * ROW_PITCH, nets, unlabelled, extra)
    layout.write(target)


try:
    folder, target = cases, out  # noqa: F821
except NameError as missing:
    fail(f"missing variable: {missing}")

names = sorted(name for name in os.listdir(folder) if name.endswith(".case"))
if not names:
    fail(f"{folder} holds no .case file")
for name in names:
    draw(os.path.join(folder, name), os.path.join(target, name[: -len(".case")] + ".gds"))
