# Mirror symmetry of the placed block: klayout -zz -r checks/symmetry.py -rd gds=FILE -rd placement=FILE
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import METALS, CheckFailed, read_top, run  # noqa: E402

PIN_TYPE = 2
KINDS = {int: "an integer", str: "a string", bool: "true or false", list: "a list", dict: "an object"}


class Plan:
    def __init__(self, block, axis, items, units, rows, mirrored, pin_pairs):
        self.block = block
        self.axis = axis  # nm
        self.items = items
        self.units = units  # by name
        self.rows = rows
        self.mirrored = mirrored
        self.pin_pairs = pin_pairs


# PLACEMENT


def field(record, key, kind, where, nullable=False):
    if not isinstance(record, dict) or key not in record:
        raise CheckFailed(f"{where} has no {key}")
    value = record[key]
    if value is None and nullable:
        return value
    if isinstance(value, bool) and kind is not bool or not isinstance(value, kind):
        raise CheckFailed(f"{where}: {key} is not {KINDS[kind]}")
    return value


def entries(record, key, where):
    values = field(record, key, list, where)
    return [(f"{where}.{key}[{index}]", value) for index, value in enumerate(values)]


def pairs(record, key, where):
    found = []
    for place, pair in entries(record, key, where):
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(name, str) for name in pair):
            raise CheckFailed(f"{place} is not a pair of names")
        found.append(tuple(pair))
    return found


def read_placement(path):
    if not path:
        raise CheckFailed("no placement given (-rd placement=FILE)")
    if not os.path.isfile(path):
        raise CheckFailed(f"{path} is not a file")
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckFailed(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not isinstance(data, dict):
        raise CheckFailed(f"{path} holds no JSON object")

    block = field(data, "block", str, path)
    floorplan = field(data, "floorplan", dict, path)
    where = f"{path}: floorplan"
    axis = field(floorplan, "axis", int, where)

    items = []
    for place, item in entries(floorplan, "items", where):
        for key, kind in [("name", str), ("gds", str), ("x", int), ("y", int), ("on_axis", bool)]:
            field(item, key, kind, place)
        items.append(item)

    rows = []
    for place, row in entries(floorplan, "rows", where):
        field(row, "name", str, place)
        for slot_place, slot in entries(row, "slots", place):
            field(slot, "unit", str, slot_place, nullable=True)
            for key, kind in [("leaf", str), ("x", int), ("y", int)]:
                field(slot, key, kind, slot_place)
        rows.append(row)

    mirrored = pairs(floorplan, "mirrored", where)
    pin_pairs = pairs(floorplan, "pin_pairs", where)

    # Only the units of a mirrored pair need a leaf and a position here.
    units = {}
    paired = {name for pair in mirrored for name in pair}
    for index, unit in enumerate(field(data, "units", list, path)):
        place = f"{path}: units[{index}]"
        name = field(unit, "name", str, place)
        if name in paired:
            for key, kind in [("leaf", str), ("x", int), ("y", int)]:
                field(unit, key, kind, f"{place} ({name})")
        units[name] = unit

    return Plan(block, axis, items, units, rows, mirrored, pin_pairs)


def read(gds, _cell, _labels=None):
    plan = read_placement(globals().get("placement"))
    layout, top = read_top(gds, plan.block)
    return top.name, (layout, top, plan)


# GEOMETRY


def plain(trans):
    return trans.angle == 0 and not trans.is_mirror() and not trans.is_mag()


def half(twice):
    """A length given twice over, in nm, as text."""
    return f"{twice // 2}" if twice % 2 == 0 else f"{twice / 2:.1f}"


def span(box):
    return f"x = {box.left} to {box.right} nm"


def mirror_miss(left, right, axis2):
    """How far the right box lies from the mirror image of the left one, as text."""
    low, high = right.left - (axis2 - left.right), right.right - (axis2 - left.left)
    if low == high:
        return f"{abs(low)} nm too far {'right' if low > 0 else 'left'}"
    return f"its edges {low:+d} and {high:+d} nm off"


def mirror_fault(left, right, axis2, p, n):
    """Where box right, of n, misses the mirror image of box left, of p, as ("x" or "y", text); None if it is."""
    if left.left + right.right != axis2 or left.right + right.left != axis2:
        image = f"x = {axis2 - left.right} to {axis2 - left.left} nm"
        return "x", f"{n} lies at {span(right)} and the mirror image of {p} at {image}, {mirror_miss(left, right, axis2)}"
    if (left.bottom, left.top) != (right.bottom, right.top):
        return "y", f"{p} at y = {left.bottom} to {left.top} nm and {n} at y = {right.bottom} to {right.top} nm"
    return None


def leaf_box(layout, leaf, x, y):
    return layout.cell(leaf).bbox().moved(x, y)


def leaf_placements(layout, top, names):
    """Every placement of the named structs below the top cell, by name, as transformations into the top cell."""
    wanted = {layout.cell(name).cell_index() for name in names if layout.has_cell(name)}
    holders = {index for index in top.called_cells() if wanted & set(layout.cell(index).called_cells())}
    found = {}

    def walk(cell, trans):
        for inst in cell.each_inst():
            for member in inst.cell_inst.each_cplx_trans():
                absolute = trans * member
                if inst.cell_index in wanted:
                    found.setdefault(inst.cell.name, []).append(absolute)
                if inst.cell_index in holders:
                    walk(inst.cell, absolute)

    walk(top, pya.ICplxTrans())
    return found


def pin_shapes(layout, top):
    """The top cell's pins by net name, each as its metal's name and the bounding box of its boundary."""
    found = {}
    for number, metal in METALS:
        layer = layout.find_layer(number, PIN_TYPE)
        if layer is None:
            continue
        shapes = top.shapes(layer)
        boundaries = [shape.polygon for shape in shapes.each() if shape.is_box() or shape.is_polygon()]
        for shape in shapes.each(pya.Shapes.STexts):
            point = pya.Point(shape.text.x, shape.text.y)
            for boundary in boundaries:
                if boundary.inside(point):
                    found.setdefault(shape.text.string, set()).add((metal, boundary.bbox()))
    return {name: sorted(pins, key=lambda pin: (pin[0], pin[1].left, pin[1].bottom)) for name, pins in found.items()}


# ITEMS


def judge_items(layout, top, plan):
    lines = []
    placed = {}
    for inst in top.each_inst():
        placed.setdefault(inst.cell.name, []).append(inst)

    for item in plan.items:
        name, struct, wanted = item["name"], item["gds"], (item["x"], item["y"])
        if not layout.has_cell(struct):
            lines.append(f"FAIL item {name}: the GDS has no struct {struct}")
            continue
        found = placed.get(struct, [])
        count = sum(inst.size() for inst in found)
        if count == 0:
            lines.append(f"FAIL item {name}: struct {struct} is not placed in {top.name}")
            continue
        if count > 1:
            lines.append(f"FAIL item {name}: struct {struct} is placed {count} times in {top.name}, once expected")
            continue
        trans = found[0].cplx_trans
        if not plain(trans):
            lines.append(
                f"FAIL item {name}: struct {struct} is placed with {trans}, without rotation or mirroring expected"
            )
            continue
        origin = (trans.disp.x, trans.disp.y)
        if origin != wanted:
            lines.append(f"FAIL item {name} ({struct}) sits at {origin} in the GDS and at {wanted} in the placement")
        else:
            lines.append(f"pass item {name} ({struct}) is placed once at {origin}")

        if item["on_axis"]:
            box = layout.cell(struct).bbox()
            if box.empty():
                lines.append(f"FAIL {name}: struct {struct} is empty, so it has no centre")
                continue
            box = box.moved(*origin)
            twice = box.left + box.right - 2 * plan.axis
            if twice == 0:
                lines.append(f"pass {name} is centred on the axis at x = {plan.axis} nm, {span(box)}")
            else:
                side = "right" if twice > 0 else "left"
                lines.append(
                    f"FAIL {name} lies {half(abs(twice))} nm {side} of the axis at x = {plan.axis} nm, {span(box)}"
                )
    return lines


# MIRRORED UNITS


def unit_spots(plan, name):
    """The leaf and absolute origin of each of the unit's slots from left to right, or of the unit alone."""
    unit = plan.units[name]
    slots = [slot for row in plan.rows for slot in row["slots"] if slot["unit"] == name]
    if not slots:
        return [(unit["leaf"], unit["x"], unit["y"])], []
    spots = sorted(((slot["leaf"], slot["x"], slot["y"]) for slot in slots), key=lambda spot: (spot[1], spot[2]))
    lines = []
    if (unit["x"], unit["y"]) not in [(x, y) for _, x, y in spots]:
        lines.append(f"FAIL {name} sits at ({unit['x']}, {unit['y']}) in units, where none of its slots lies")
    return spots, lines


def find_spot(layout, top, placements, name, spot):
    """Whether the leaf is placed at the spot, with a line on any miss."""
    leaf, x, y = spot
    if not layout.has_cell(leaf):
        return False, f"FAIL {name}: the GDS has no struct {leaf}"
    found = placements.get(leaf, [])
    at = [trans for trans in found if (trans.disp.x, trans.disp.y) == (x, y)]
    if any(plain(trans) for trans in at):
        return True, None
    if at:
        return False, f"FAIL {name}: {leaf} at ({x}, {y}) is placed with {at[0]}, without rotation or mirroring"
    text = f"FAIL {name}: no SREF of {leaf} at ({x}, {y}) below {top.name}"
    others = [trans.disp for trans in found if plain(trans)]
    if others:
        nearest = min(others, key=lambda disp: (abs(disp.x - x) + abs(disp.y - y), disp.x, disp.y))
        text += f", the nearest lies at ({nearest.x}, {nearest.y})"
    return False, text


def judge_pair(layout, top, plan, placements, p, n):
    lines = []
    missing = [name for name in (p, n) if name not in plan.units]
    if missing:
        return [f"FAIL mirrored pair {p} and {n}: no unit {name} in the placement" for name in missing]
    p_spots, p_lines = unit_spots(plan, p)
    n_spots, n_lines = unit_spots(plan, n)
    lines += p_lines + n_lines
    if len(p_spots) != len(n_spots):
        return lines + [f"FAIL {p} has {len(p_spots)} slots and {n} has {len(n_spots)}, so they are no mirror images"]

    p_found, n_found = [], []
    for name, spots, found in [(p, p_spots, p_found), (n, n_spots, n_found)]:
        for spot in spots:
            ok, line = find_spot(layout, top, placements, name, spot)
            found.append(ok)
            if line:
                lines.append(line)

    # The k-th slot of p from the left faces the k-th slot of n from the right.
    count = len(p_spots)
    axis2 = 2 * plan.axis
    for k in range(count):
        if not (p_found[k] and n_found[count - 1 - k]):
            continue
        left = leaf_box(layout, *p_spots[k])
        right = leaf_box(layout, *n_spots[count - 1 - k])
        pair = f"{p} and {n}" if count == 1 else f"{p} slot {k + 1} and {n} slot {count - k}"
        if left.left + left.right >= axis2:
            centre = half(left.left + left.right)
            lines.append(f"FAIL {pair}: {p} lies at {span(left)}, its centre x = {centre} nm not left of the axis")
        fault = mirror_fault(left, right, axis2, p, n)
        if fault and fault[0] == "x":
            lines.append(f"FAIL {pair} do not sit at mirrored x about x = {plan.axis} nm: {fault[1]}")
        elif fault:
            lines.append(f"FAIL {pair} do not sit at the same y: {fault[1]}")
        else:
            lines.append(f"pass {pair} sit at mirrored x ({span(left)} and {span(right)} about x = {plan.axis} nm)")
    return lines


# PINS


def judge_pins(layout, top, plan):
    lines = []
    pins = pin_shapes(layout, top)
    axis2 = 2 * plan.axis
    for p, n in plan.pin_pairs:
        shapes = {}
        for name in (p, n):
            found = pins.get(name, [])
            if not found:
                lines.append(f"FAIL pin {name} is missing, no boundary on a metal pin datatype holds a text {name}")
            elif len(found) > 1:
                lines.append(f"FAIL pin {name} has {len(found)} pin shapes in {top.name}, one expected")
            else:
                shapes[name] = found[0]
        if len(shapes) < 2:
            continue

        (p_metal, left), (n_metal, right) = shapes[p], shapes[n]
        if p_metal != n_metal:
            lines.append(f"FAIL pin {p} is on {p_metal} and pin {n} on {n_metal}")
            continue
        if left.right > plan.axis:
            where = "across" if left.left < plan.axis else "right of"
            lines.append(f"FAIL pin {p} lies {where} the axis at x = {plan.axis} nm, {span(left)}")
        fault = mirror_fault(left, right, axis2, f"pin {p}", f"pin {n}")
        if fault and fault[0] == "x":
            lines.append(f"FAIL {fault[1]}")
        elif fault:
            lines.append(f"FAIL pins {p} and {n} do not sit at the same y: {fault[1]}")
        else:
            lines.append(
                f"pass pin {n} on {n_metal} is the mirror image of pin {p} ({span(left)} and {span(right)} "
                f"about x = {plan.axis} nm)"
            )
    return lines


def judge(subject):
    layout, top, plan = subject
    lines = judge_items(layout, top, plan)

    leaves = {unit.get("leaf") for unit in plan.units.values()} | {
        slot["leaf"] for row in plan.rows for slot in row["slots"]
    }
    placements = leaf_placements(layout, top, [leaf for leaf in leaves if isinstance(leaf, str)])
    for p, n in plan.mirrored:
        lines += judge_pair(layout, top, plan, placements, p, n)

    lines += judge_pins(layout, top, plan)
    return lines, all(line.startswith("pass") for line in lines)


run(
    "symmetry",
    "every mirrored pair at mirrored x, every cell on the axis centred, every n-side pin the mirror image of its "
    "p-side pin",
    judge,
    globals(),
    read,
)
