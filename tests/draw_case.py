# Draws each layout check case of a folder as a GDS: klayout -zz -r tests/draw_case.py -rd cases=DIR -rd out=DIR
import os
import sys

import pya

ROW_PITCH = 8.0
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "oxide": (44, 0),
    "metal1": (8, 0),
    "label": (8, 25),
    "mim": (36, 0),
    "vmim": (129, 0),
    "metal5": (67, 0),
    "metal5_label": (67, 25),
    "topmetal1": (126, 0),
    "topmetal1_label": (126, 25),
}
SIDES = ("bottom", "top", "left", "right")

# RING
RING_GAP = 1.0
RING_WIDTH = 0.5
RING_GAP_LENGTH = 0.36  # one contact pitch, cut from the middle of a side
CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_MARGIN = 0.1
NWELL_MARGIN = 0.31
STRAY_DISTANCE = 0.1

# CAPACITORS
CAP_PITCH = 14.0  # in x and between rows
MIM_SIZE = 2.0
BOTTOM_PLATE_MARGIN = 0.6
TOP_PLATE_INSET = 0.3
VMIM_SIZE = 0.42


def fail(message):
    print(f"draw_case: {message}", file=sys.stderr)
    sys.exit(1)


def parse_ring(words, where):
    if not words or words[0] not in ("p", "n"):
        fail(f"{where}: a ring is p or n")
    ring = {"kind": words[0], "open": set(), "gap": set(), "nocont": set(), "label": True}
    rest = words[1:]
    while rest:
        if rest[0] == "unlabelled":
            ring["label"] = False
            rest = rest[1:]
        elif rest[0] in ("open", "nocont") and len(rest) > 1 and rest[1] in SIDES:
            ring[rest[0]].add(rest[1])
            rest = rest[2:]
        elif rest[0] == "gap" and len(rest) > 2 and rest[1] in ("activ", "metal1") and rest[2] in SIDES:
            ring["gap"].add((rest[1], rest[2]))
            rest = rest[3:]
        else:
            fail(f"{where}: cannot read the ring option '{' '.join(rest)}'")
    return ring


def parse(path):
    pitch, rows, unlabelled, extra, rings, stray, caps = None, [], set(), {}, [], None, None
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
            elif words[0] == "ring":
                rings.append(parse_ring(words[1:], f"{path}:{number}"))
            elif words[0] == "stray" and len(words) == 2 and words[1] in ("inside", "outside"):
                stray = words[1]
            elif words[0] == "caps" and set(words[1:]) <= {"nomim"}:
                caps = set(words[1:])
            else:
                fail(f"{path}:{number}: cannot read '{line.strip()}'")
    if stray and not rings:
        fail(f"{path}: a stray device needs a ring")
    if pitch is None:
        pitch = 3.0 if caps is None else CAP_PITCH
    return pitch, rows, unlabelled, extra, rings, stray, caps


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))


def draw_unit(layout, cell, x, y, nets, unlabelled, extra, pmos=False, flat_bottom=False):
    """One unit centred on (x, y). With flat_bottom, nothing of it reaches below its channel."""
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    box(cell, layer["activ"], x - 0.5, y - 1.0, x + 0.5, y + 1.0)
    if pmos:
        box(cell, layer["psd"], x - 0.5, y - 1.0, x + 0.5, y + 1.0)
    box(cell, layer["poly"], x - 0.15, y - (1.0 if flat_bottom else 1.2), x + 0.15, y + 1.8)
    box(cell, layer["poly"], x - 0.2, y + 1.4, x + 0.2, y + 1.8)
    box(cell, layer["oxide"], x - 0.9, y - (1.0 if flat_bottom else 1.5), x + 0.9, y + 2.1)
    terminals = [("gate", x, y + 1.6, 0.2, 0.15), ("source", x - 0.33, y, 0.12, 0.9), ("drain", x + 0.33, y, 0.12, 0.9)]
    for terminal, cx, cy, half_width, half_height in terminals:
        box(cell, layer["cont"], cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        box(cell, layer["metal1"], cx - half_width, cy - half_height, cx + half_width, cy + half_height)
        if nets[terminal] not in unlabelled:
            cell.shapes(layer["label"]).insert(pya.DText(nets[terminal], cx, cy))
        if nets[terminal] in extra:
            cell.shapes(layer["label"]).insert(pya.DText(extra[nets[terminal]], cx, cy + 0.1))


def draw_capacitor(layout, cell, x, y, nets, unlabelled, extra, mim=True):
    """One MIM capacitor unit centred on (x, y), with a text label on each plate."""
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    half = MIM_SIZE / 2
    if mim:
        box(cell, layer["mim"], x - half, y - half, x + half, y + half)
    bottom = half + BOTTOM_PLATE_MARGIN
    box(cell, layer["metal5"], x - bottom, y - bottom, x + bottom, y + bottom)
    top = half - TOP_PLATE_INSET
    box(cell, layer["topmetal1"], x - top, y - top, x + top, y + top)
    box(cell, layer["vmim"], x - VMIM_SIZE / 2, y - VMIM_SIZE / 2, x + VMIM_SIZE / 2, y + VMIM_SIZE / 2)

    # LABELS
    plates = [("top", "topmetal1_label", x, y), ("bottom", "metal5_label", x - half - BOTTOM_PLATE_MARGIN / 2, y)]
    for plate, label, cx, cy in plates:
        if nets[plate] not in unlabelled:
            cell.shapes(layer[label]).insert(pya.DText(nets[plate], cx, cy))
        if nets[plate] in extra:
            cell.shapes(layer[label]).insert(pya.DText(extra[nets[plate]], cx, cy + 0.1))


def snapped(value):
    return round(value * 200) / 200


def contact_centres(start, end):
    """Contacts at CONTACT_PITCH along a strip from start to end, centred on it."""
    count = int((end - start - 2 * CONTACT_MARGIN - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    first = snapped((start + end) / 2 - (count - 1) * CONTACT_PITCH / 2)
    return [first + index * CONTACT_PITCH for index in range(count)]


def part(strip, across, low, high):
    """The part of a strip from low to high along it."""
    if across:
        return pya.DBox(low, strip.bottom, high, strip.top)
    return pya.DBox(strip.left, low, strip.right, high)


def draw_ring(layout, cell, ring):
    """A ring at RING_GAP around everything drawn so far. Gives its inner and outer boxes."""
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    inner = cell.dbbox().enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    strips = {
        "bottom": pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": pya.DBox(outer.left, inner.top, outer.right, outer.top),
        "left": pya.DBox(outer.left, inner.bottom, inner.left, inner.top),
        "right": pya.DBox(inner.right, inner.bottom, outer.right, inner.top),
    }
    label = ("vss" if ring["kind"] == "p" else "vdd") if ring["label"] else None
    for side, strip in strips.items():
        if side in ring["open"]:
            continue
        across = side in ("bottom", "top")
        start, end = (strip.left, strip.right) if across else (strip.bottom, strip.top)
        middle = (start + end) / 2
        gap = (middle - RING_GAP_LENGTH / 2, middle + RING_GAP_LENGTH / 2)

        # STRIPS
        for name in ("activ", "metal1"):
            if (name, side) in ring["gap"]:
                pieces = [part(strip, across, start, gap[0]), part(strip, across, gap[1], end)]
            else:
                pieces = [strip]
            for piece in pieces:
                cell.shapes(layer[name]).insert(piece)
        if ring["kind"] == "p":
            cell.shapes(layer["psd"]).insert(strip)

        # CONTACTS
        cut = any(gap_side == side for _, gap_side in ring["gap"])
        centre = strip.center()
        for along in [] if side in ring["nocont"] else contact_centres(start, end):
            if cut and gap[0] < along + CONTACT / 2 and along - CONTACT / 2 < gap[1]:
                continue
            x, y = (along, centre.y) if across else (centre.x, along)
            box(cell, layer["cont"], x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

        # LABEL
        if label:
            quarter = start + (end - start) / 4
            x, y = (quarter, centre.y) if across else (centre.x, quarter)
            cell.shapes(layer["label"]).insert(pya.DText(label, x, y))
            label = None

    if ring["kind"] == "n":
        cell.shapes(layer["nwell"]).insert(outer.enlarged(NWELL_MARGIN, NWELL_MARGIN))
    return inner, outer


def draw(source, target):
    pitch, rows, unlabelled, extra, rings, stray, caps = parse(source)
    pmos = any(ring["kind"] == "n" for ring in rings)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    box(top, layout.layer(*LAYERS["metal1"]), -2.0, -4.0, 2.0, -3.0)
    top.shapes(layout.layer(*LAYERS["label"])).insert(pya.DText("vss", 0.0, -3.5))
    for row_index, units in enumerate(rows):
        for column, (role, shift) in enumerate(units):
            letter = role.lower()
            x = (column + shift) * pitch
            if caps is not None:
                if role == "D":
                    nets = {"top": "vss", "bottom": "vss"}
                else:
                    nets = {"top": f"c{letter}_top", "bottom": f"c{letter}_bot"}
                draw_capacitor(layout, top, x, row_index * CAP_PITCH, nets, unlabelled, extra, "nomim" not in caps)
            else:
                if role == "D":
                    nets = {"gate": "vss", "source": "vss", "drain": "vss"}
                else:
                    nets = {"gate": f"g{letter}", "source": "s", "drain": f"d{letter}"}
                draw_unit(layout, top, x, row_index * ROW_PITCH, nets, unlabelled, extra, pmos)

    # RINGS
    for ring in rings:
        inner, outer = draw_ring(layout, top, ring)

    # STRAY DEVICE
    if stray:
        # Its channel is its lowest part, 1 um below its centre.
        edge = inner.bottom if stray == "inside" else outer.top
        nets = {"gate": "gx", "source": "s", "drain": "dx"}
        y = edge + STRAY_DISTANCE + 1.0
        draw_unit(layout, top, inner.center().x, y, nets, unlabelled, extra, pmos, flat_bottom=True)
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
