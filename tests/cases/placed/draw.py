import sys

import pya

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "oxide": (44, 0),
    "metal1": (8, 0),
    "pin": (8, 2),
    "label": (8, 25),
    "metal2": (10, 0),
}
LABEL_TYPES = (2, 25)
PITCH = 3.0
ORDERS = {"abba": "DABBAD", "aabb": "DAABBD"}
ROWS = {"row_ends": "DUUUUD", "row_open": "DUUUU"}  # rows of the block's own, without labels
TERMINALS = {"gate": (0.0, 1.6, 0.2, 0.15), "source": (-0.33, 0.0, 0.12, 0.9), "drain": (0.33, 0.0, 0.12, 0.9)}
RING = pya.DBox(-2.0, -3.0, 17.0, 3.5)  # inner edge
RING_WIDTH = 0.5
MOVED = pya.DPoint(3.33, 0.0)  # on the drain strap of the first A unit
SHIFT = 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))


def layers(layout):
    return {name: layout.layer(*number) for name, number in LAYERS.items()}


def draw_unit(layout, name, tied):
    """One sg13_hv_nmos unit at the origin. A tied unit joins its gate, source and drain in Metal1, as a dummy of a
    row without labels must."""
    cell = layout.create_cell(name)
    layer = layers(layout)
    box(cell, layer["activ"], -0.5, -1.0, 0.5, 1.0)
    box(cell, layer["poly"], -0.15, -1.2, 0.15, 1.8)
    box(cell, layer["poly"], -0.2, 1.4, 0.2, 1.8)
    box(cell, layer["oxide"], -0.9, -1.5, 0.9, 2.1)
    for x, y, half_width, half_height in TERMINALS.values():
        box(cell, layer["cont"], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, layer["metal1"], x - half_width, y - half_height, x + half_width, y + half_height)
    if tied:
        box(cell, layer["metal1"], -0.45, 0.9, -0.21, 2.1)
        box(cell, layer["metal1"], 0.21, 0.9, 0.45, 2.1)
        box(cell, layer["metal1"], -0.45, 1.9, 0.45, 2.1)
        box(cell, layer["metal1"], -0.2, 1.75, 0.2, 1.9)
    return cell


def draw_ring(cell, layer):
    """A p+ tie ring around the row, with three contacts on each side."""
    outer = RING.enlarged(RING_WIDTH, RING_WIDTH)
    strips = [
        pya.DBox(outer.left, outer.bottom, outer.right, RING.bottom),
        pya.DBox(outer.left, RING.top, outer.right, outer.top),
        pya.DBox(outer.left, RING.bottom, RING.left, RING.top),
        pya.DBox(RING.right, RING.bottom, outer.right, RING.top),
    ]
    for strip in strips:
        for name in ("activ", "psd", "metal1"):
            cell.shapes(layer[name]).insert(strip)
        across = strip.width() > strip.height()
        for share in (0.25, 0.5, 0.75):
            centre = strip.center()
            if across:
                centre.x = strip.left + share * strip.width()
            else:
                centre.y = strip.bottom + share * strip.height()
            box(cell, layer["cont"], centre.x - 0.08, centre.y - 0.08, centre.x + 0.08, centre.y + 0.08)

    # PIN
    pin = pya.DBox(4.0, outer.bottom, 6.0, RING.bottom)
    cell.shapes(layer["pin"]).insert(pin)
    cell.shapes(layer["pin"]).insert(pya.DText("vss", pin.center().x, pin.center().y))


def draw_signed(target, name):
    """A signed-off cell: one row in the order ORDERS[name] inside a p+ ring, with a text on every terminal."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layer = layers(layout)
    unit = draw_unit(layout, "nmos_unit", tied=False)
    cell = layout.create_cell(name)
    for column, role in enumerate(ORDERS[name]):
        x = column * PITCH
        cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, 0.0)))
        letter = role.lower()
        nets = {"gate": "vss", "source": "vss", "drain": "vss"} if role == "D" else {
            "gate": f"g{letter}", "source": "s", "drain": f"d{letter}"}
        for terminal, (dx, dy, _, _) in TERMINALS.items():
            cell.shapes(layer["label"]).insert(pya.DText(nets[terminal], x + dx, dy))
    draw_ring(cell, layer)
    layout.write(target)
    return layout


def label_free_copy(block, signed, flat):
    """The signed-off cell copied into the block under its own name, without a text on a label datatype."""
    source = signed.top_cell()
    copy = block.create_cell(source.name)
    copy.copy_tree(source)
    if flat:
        copy.flatten(True)
    for index in [copy.cell_index()] + list(copy.called_cells()):
        cell = block.cell(index)
        for layer in block.layer_indexes():
            if block.get_info(layer).datatype in LABEL_TYPES:
                shapes = cell.shapes(layer)
                for text in list(shapes.each(pya.Shapes.STexts)):
                    shapes.erase(text)
    return copy


def draw_row(block, name, order, unit, dummy):
    cell = block.create_cell(f"block_{name}")
    for column, role in enumerate(order):
        leaf = dummy if role == "D" else unit
        cell.insert(pya.DCellInstArray(leaf.cell_index(), pya.DTrans(column * PITCH, 0.0)))
    return cell


def draw_block(target, signed, variant):
    """The block: label-free copies of both signed-off cells (abba flat, aabb as drawn) and the rows of ROWS.

    The variant moved shifts one Metal1 shape of the abba copy by SHIFT, and extra adds a Metal2 box to it.
    """
    block = pya.Layout()
    block.dbu = 0.001
    layer = layers(block)
    top = block.create_cell("block")
    abba = label_free_copy(block, signed["abba"], flat=True)
    aabb = label_free_copy(block, signed["aabb"], flat=False)
    unit = draw_unit(block, "row_unit", tied=False)
    dummy = draw_unit(block, "row_dummy", tied=True)
    placed = [abba, aabb] + [draw_row(block, name, order, unit, dummy) for name, order in ROWS.items()]
    for index, cell in enumerate(placed):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0.0, index * 20.0)))
    top.shapes(layer["label"]).insert(pya.DText("vss", 0.0, 0.0))

    # VARIANTS
    if variant == "moved":
        shapes = abba.shapes(layer["metal1"])
        found = [shape for shape in shapes.each() if shape.dbbox().contains(MOVED)]
        shapes.transform(found[0], pya.DTrans(SHIFT, 0.0))
    elif variant == "extra":
        box(abba, layer["metal2"], 3.0, 1.0, 4.0, 2.0)
    block.write(target)


try:
    folder = out  # noqa: F821
except NameError:
    print("draw: missing variable out", file=sys.stderr)
    sys.exit(1)

signed = {name: draw_signed(f"{folder}/{name}.gds", name) for name in ORDERS}
draw_block(f"{folder}/block.gds", signed, None)
draw_block(f"{folder}/block_moved.gds", signed, "moved")
draw_block(f"{folder}/block_extra.gds", signed, "extra")
