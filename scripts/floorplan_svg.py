import argparse
import json
import os
import sys
from xml.sax.saxutils import escape

BLOCK_HEIGHT = 900  # px, the block's outline from bottom to top
LEFT, TOP, RIGHT, BOTTOM = 100, 120, 110, 100  # px around the block, room for the pin names
LEGEND_WIDTH = 240
AXIS_OVERHANG = 10  # px past the block's top and bottom
PIN_LEAST = 4  # px, the least side of a drawn pin
NAME_GAP = 6  # px from the block's edge to a pin's name
SCALE_BAR_MOST = 120  # px
SIDES = ("left", "right", "top", "bottom")

# Presentation attributes rather than CSS, which some SVG renderers ignore
PAINT = {
    "paper": 'fill="#ffffff"',
    "outline": 'fill="none" stroke="#000000" stroke-width="1.5"',
    "nwell": 'fill="#e3ecfa" stroke="#9db5dc" stroke-width="0.5"',
    "tap-p": 'fill="#f4d0d8" stroke="#c08090" stroke-width="0.3"',
    "tap-n": 'fill="#d4ecd0" stroke="#80a878" stroke-width="0.3"',
    "strap": 'fill="#a070c0" fill-opacity="0.15" stroke="#a070c0" stroke-width="0.3"',
    "item": 'fill="none" stroke="#404040" stroke-width="1"',
    "slot": 'fill="#f7d9a8" stroke="#8a6a32" stroke-width="0.5"',
    "dummy": 'fill="#dddddd" stroke="#808080" stroke-width="0.5"',
    "ring": 'fill="none" stroke="#b03030" stroke-width="1.5"',
    "axis": 'fill="none" stroke="#2060c0" stroke-width="1" stroke-dasharray="6 4"',
    "pin": 'fill="#c02020"',
    "label": 'fill="#207020"',
    "bar": 'fill="none" stroke="#000000" stroke-width="1"',
}
HALO = 'fill="none" stroke="#ffffff" stroke-width="3" stroke-linejoin="round"'
TITLE_SIZE, NAME_SIZE, UNIT_SIZE, PIN_SIZE, NET_SIZE, LEGEND_SIZE = 16, 10, 5, 9, 8, 10  # px


class Unreadable(Exception):
    pass


# READING
def field(record, key, where):
    if not isinstance(record, dict):
        raise Unreadable(f"{where} is not an object")
    if key not in record:
        raise Unreadable(f"{where} has no {key}")
    return record[key]


def integer(record, key, where):
    value = field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, int):
        raise Unreadable(f"{where}.{key} is not an integer")
    return value


def string(record, key, where, null=False):
    value = field(record, key, where)
    if value is None and null:
        return None
    if not isinstance(value, str):
        raise Unreadable(f"{where}.{key} is not a string")
    return value


def entries(record, key, where):
    value = field(record, key, where)
    if not isinstance(value, list):
        raise Unreadable(f"{where}.{key} is not a list")
    return [(entry, f"{where}.{key}[{index}]") for index, entry in enumerate(value)]


def bounds(value, where):
    x0, y0, x1, y1 = (integer(value, corner, where) for corner in ("x0", "y0", "x1", "y1"))
    if x1 < x0 or y1 < y0:
        raise Unreadable(f"{where} has its upper right corner below or left of its lower left one")
    return (x0, y0, x1, y1)


def rect(record, key, where):
    return bounds(field(record, key, where), f"{where}.{key}")


def read_placement(path):
    try:
        with open(path, encoding="utf-8") as file:
            placement = json.load(file)
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}")
    except ValueError as error:
        raise Unreadable(f"{path} is not JSON: {error}")
    if not isinstance(placement, dict) or "floorplan" not in placement:
        raise Unreadable(f"{path} has no floorplan, so the block is not placed")
    plan = placement["floorplan"]
    where = "floorplan"

    bbox = rect(plan, "bbox", where)
    if bbox[2] == bbox[0] or bbox[3] == bbox[1]:
        raise Unreadable(f"{where}.bbox is empty")
    items = [
        {
            "name": string(item, "name", place),
            "kind": string(item, "kind", place),
            "gds": string(item, "gds", place),
            "bbox": rect(item, "bbox", place),
        }
        for item, place in entries(plan, "items", where)
    ]
    slots = []
    for row, place in entries(plan, "rows", where):
        for slot, spot in entries(row, "slots", place):
            slots.append({"unit": string(slot, "unit", spot, null=True), "bbox": rect(slot, "bbox", spot)})
    pins = []
    for pin, place in entries(plan, "pins", where):
        side = field(pin, "side", place)
        if side not in SIDES:
            raise Unreadable(f"{place}.side is {json.dumps(side)}, not one of {', '.join(SIDES)}")
        pins.append({"name": string(pin, "name", place), "rect": rect(pin, "rect", place), "side": side})
    taps = []
    for tap, place in entries(plan, "taps", where):
        psd = field(tap, "psd", place)
        if not isinstance(psd, bool):
            raise Unreadable(f"{place}.psd is not true or false")
        taps.append({"rect": rect(tap, "rect", place), "psd": psd})
    return {
        "block": string(placement, "block", "the placement"),
        "axis": integer(plan, "axis", where),
        "bbox": bbox,
        "nwell": [bounds(well, place) for well, place in entries(plan, "nwell", where)],
        "rings": [bounds(ring, place) for ring, place in entries(plan, "rings", where)],
        "taps": taps,
        "straps": [rect(strap, "rect", place) for strap, place in entries(plan, "straps", where)],
        "items": items,
        "slots": slots,
        "pins": pins,
        "labels": [
            {"name": string(label, "name", place), "rect": rect(label, "rect", place)}
            for label, place in entries(plan, "labels", where)
        ],
    }


# DRAWING
def number(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def microns(nm):
    whole, part = divmod(abs(nm), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return "-" + text if nm < 0 else text


class Frame:
    """Pixels from nm, with y up in the layout and down in the SVG."""

    def __init__(self, bbox):
        self.x0, self.y0, self.x1, self.y1 = bbox
        self.scale = BLOCK_HEIGHT * 1000 / (self.y1 - self.y0)  # px per µm

    def x(self, nm):
        return LEFT + (nm - self.x0) * self.scale / 1000

    def y(self, nm):
        return TOP + (self.y1 - nm) * self.scale / 1000

    def box(self, corners, least=0):
        x0, y0, x1, y1 = corners
        left, top, width, height = self.x(x0), self.y(y1), (x1 - x0) * self.scale / 1000, (y1 - y0) * self.scale / 1000
        if width < least:
            left, width = left - (least - width) / 2, least
        if height < least:
            top, height = top - (least - height) / 2, least
        return left, top, width, height


def rectangle(paint, left, top, width, height):
    return (f'<rect x="{number(left)}" y="{number(top)}" width="{number(width)}" height="{number(height)}" '
            f"{PAINT[paint]}/>")


def text(size, x, y, words, anchor="start", turned=False, halo=False):
    """Text centred on y, or on x when turned to read upwards; a white outline behind it where it covers shapes."""
    shift = number(size * 0.35)  # baseline below the centre line, since renderers differ on dominant-baseline
    if turned:
        place = f'transform="translate({number(x)} {number(y)}) rotate(-90)" x="0.00" y="{shift}"'
    else:
        place = f'x="{number(x)}" y="{number(y + size * 0.35)}"'
    common = f'{place} font-size="{size}" text-anchor="{anchor}"'
    lines = [f"<text {common} {HALO}>{escape(words)}</text>"] if halo else []
    return lines + [f"<text {common}>{escape(words)}</text>"]


def group(name, lines):
    return [f'<g id="{name}">', *lines, "</g>"]


def pin_name(frame, pin):
    x0, y0, x1, y1 = pin["rect"]
    across, along = frame.x((x0 + x1) / 2), frame.y((y0 + y1) / 2)
    name, side = pin["name"], pin["side"]
    if side == "left":
        return text(PIN_SIZE, frame.x(frame.x0) - NAME_GAP, along, name, "end", halo=True)
    if side == "right":
        return text(PIN_SIZE, frame.x(frame.x1) + NAME_GAP, along, name, halo=True)
    if side == "top":
        return text(PIN_SIZE, across, frame.y(frame.y1) - NAME_GAP, name, turned=True, halo=True)
    return text(PIN_SIZE, across, frame.y(frame.y0) + NAME_GAP, name, "end", turned=True, halo=True)


def scale_bar_length(scale):
    length = 1
    for power in range(6):
        for step in (1, 2, 5):
            if step * 10**power * scale <= SCALE_BAR_MOST:
                length = step * 10**power
    return length


def legend(left, top, scale):
    swatches = [
        ("outline", "block outline"),
        ("nwell", "NWell"),
        ("item", "placed structure, name (GDS struct)"),
        ("slot", "unit of a row"),
        ("dummy", "dummy of a row (d)"),
        ("ring", "guard ring, outer edge"),
        ("tap-p", "p+ tap"),
        ("tap-n", "n+ tap"),
        ("strap", "strap"),
    ]
    lines = []
    y = top
    for paint, words in swatches:
        lines.append(rectangle(paint, left, y, 16, 10))
        lines += text(LEGEND_SIZE, left + 24, y + 5, words)
        y += 18
    lines.append(f'<line x1="{number(left)}" y1="{number(y + 5)}" x2="{number(left + 16)}" y2="{number(y + 5)}" '
                 f'{PAINT["axis"]}/>')
    lines += text(LEGEND_SIZE, left + 24, y + 5, "symmetry axis")
    y += 18
    lines.append(rectangle("pin", left + 4, y + 1, 8, 8))
    lines += text(LEGEND_SIZE, left + 24, y + 5, "pin")
    y += 18
    lines.append(f'<circle cx="{number(left + 8)}" cy="{number(y + 5)}" r="2.50" {PAINT["label"]}/>')
    lines += text(LEGEND_SIZE, left + 24, y + 5, "label of an internal net")
    y += 30

    length = scale_bar_length(scale)
    end = left + length * scale
    lines.append(f'<path d="M {number(left)} {number(y)} V {number(y + 6)} H {number(end)} V {number(y)}" '
                 f'{PAINT["bar"]}/>')
    lines += text(LEGEND_SIZE, end + 8, y + 3, f"{length} µm")
    y += 24
    lines += text(LEGEND_SIZE, left, y, "Lengths in µm, y up, the origin")
    lines += text(LEGEND_SIZE, left, y + 14, "at the block's lower left.")
    return lines


def comment(words):
    if "--" in words or words.endswith("-"):
        raise Unreadable(f"'{words}' cannot go into an XML comment, which may not hold '--'")
    return words


def drawing(plan, source, made_by):
    frame = Frame(plan["bbox"])
    outline = frame.box(plan["bbox"])
    legend_left = outline[0] + outline[2] + RIGHT
    width = legend_left + LEGEND_WIDTH
    height = TOP + BLOCK_HEIGHT + BOTTOM
    size = f"{microns(frame.x1 - frame.x0)} × {microns(frame.y1 - frame.y0)} µm"

    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- Generated by scripts/floorplan_svg.py from {comment(source)}; do not edit.",
        f"     Made by {comment(made_by)} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{number(width)}" height="{number(height)}" '
        f'viewBox="0 0 {number(width)} {number(height)}" font-family="sans-serif">',
        rectangle("paper", 0, 0, width, height),
        *text(TITLE_SIZE, LEFT, 30, f"{plan['block']} floorplan, {size}, {number(frame.scale)} px/µm"),
    ]
    lines += group("nwell", [rectangle("nwell", *frame.box(well)) for well in plan["nwell"]])
    lines += group("taps", [rectangle("tap-p" if tap["psd"] else "tap-n", *frame.box(tap["rect"])) for tap in plan["taps"]])
    lines += group("straps", [rectangle("strap", *frame.box(strap)) for strap in plan["straps"]])
    lines += group("items", [rectangle("item", *frame.box(item["bbox"])) for item in plan["items"]])

    # slots, named along the longer side
    slots = []
    for slot in plan["slots"]:
        left, top, across, down = frame.box(slot["bbox"])
        dummy = slot["unit"] is None
        slots.append(rectangle("dummy" if dummy else "slot", left, top, across, down))
        slots += text(UNIT_SIZE, left + across / 2, top + down / 2, "d" if dummy else slot["unit"], "middle",
                      turned=down > across)
    lines += group("slots", slots)

    lines += group("rings", [rectangle("ring", *frame.box(ring)) for ring in plan["rings"]])
    lines.append(rectangle("outline", *outline))
    axis = frame.x(plan["axis"])
    lines.append(f'<line id="axis" x1="{number(axis)}" y1="{number(TOP - AXIS_OVERHANG)}" x2="{number(axis)}" '
                 f'y2="{number(TOP + BLOCK_HEIGHT + AXIS_OVERHANG)}" {PAINT["axis"]}/>')

    pins = []
    for pin in plan["pins"]:
        pins.append(rectangle("pin", *frame.box(pin["rect"], PIN_LEAST)))
        pins += pin_name(frame, pin)
    lines += group("pins", pins)

    labels = []
    for label in plan["labels"]:
        x0, y0, x1, y1 = label["rect"]
        x, y = frame.x((x0 + x1) / 2), frame.y((y0 + y1) / 2)
        labels.append(f'<circle cx="{number(x)}" cy="{number(y)}" r="2.50" {PAINT["label"]}/>')
        labels += text(NET_SIZE, x + 4, y, label["name"], halo=True)
    lines += group("labels", labels)

    # item names, above everything they cover
    names = []
    for item in plan["items"]:
        x0, y0, x1, y1 = item["bbox"]
        name, size = f"{item['name']} ({item['gds']})", f"{microns(x1 - x0)} × {microns(y1 - y0)} µm"
        if item["kind"] == "row":  # its slots fill the box, so the name goes on one line above it
            names += text(NAME_SIZE, frame.x(x0), frame.y(y1) - 8, f"{name}, {size}", halo=True)
        else:
            names += text(NAME_SIZE, frame.x(x0) + 3, frame.y(y1) + 8, name, halo=True)
            names += text(NAME_SIZE, frame.x(x0) + 3, frame.y(y1) + 20, size, halo=True)
    lines += group("names", names)

    lines += group("legend", legend(legend_left, TOP, frame.scale))
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="the floorplan drawing of a placed block")
    parser.add_argument("placement", help="the block's placement.json after pattern-tiler block")
    parser.add_argument("--made-by", default="make floorplan")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        plan = read_placement(arguments.placement)
        svg = drawing(plan, os.path.relpath(arguments.placement), arguments.made_by)
        with open(arguments.out, "w", encoding="utf-8", newline="\n") as file:
            file.write(svg)
    except Unreadable as error:
        print(f"floorplan_svg: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"floorplan_svg: {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"floorplan_svg: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
