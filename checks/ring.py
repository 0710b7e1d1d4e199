# Guard ring check of a cell: klayout -zz -r checks/ring.py -rd gds=FILE [-rd cell=NAME] [-rd labels=SIGNED.gds]
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import ACTIV, CONT, GATPOLY, NWELL, PSD, CheckFailed, mos_devices, netlist, run  # noqa: E402

METAL1 = (8, 0)
OPENING = 1.0  # um, so that gaps up to 2 um wide leave an open ring's inside where it is
SIDES = ["bottom", "top", "left", "right"]


def read(path, cell_name=None, labels=None):
    """The cell's name, with its layout, netlist and MOS devices. Device terminals need no labels here."""
    layout, top, l2n = netlist(path, cell_name, labels)
    return top.name, (layout, top, l2n, mos_devices(layout, top, l2n, labelled=False))


def shapes(layout, top, layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def span(box, dbu):
    return f"from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def largest(region):
    return max(region.each(), key=lambda polygon: polygon.bbox().area())


def outer_ring(layout, top):
    """The tie Activ polygon with the largest bounding box, and whether it is p+ or n+."""
    ties = shapes(layout, top, ACTIV).not_interacting(shapes(layout, top, GATPOLY))
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    kinds = {"p+": (ties & psd) - nwell, "n+": (ties - psd) & nwell}
    found = [(polygon, kind) for kind, region in kinds.items() for polygon in region.merged().each()]
    if not found:
        raise CheckFailed(f"cell {top.name} has no ring")
    polygon, kind = max(found, key=lambda pair: pair[0].bbox().area())
    return pya.Region(polygon), kind


def inner_box(ring, inside, dbu):
    """The box that the four sides of the ring surround, None where the ring has no inside at all.

    An open ring has no hole. Its inside is then the ring's bounding box minus the ring, shrunk and grown back by
    OPENING, so that a narrow gap in one side does not carry the inside out to the ring's outer edge.
    """
    if not inside.is_empty():
        return inside.bbox()
    opening = round(OPENING / dbu)
    notch = (pya.Region(ring.bbox()) - ring).sized(-opening).sized(opening)
    return None if notch.is_empty() else notch.bbox()


def side_of(point, inner):
    if point.y < inner.bottom:
        return "bottom"
    if point.y > inner.top:
        return "top"
    if point.x < inner.left:
        return "left"
    if point.x > inner.right:
        return "right"
    return None


def point_in(polygon, dbu):
    """A point inside the polygon, the mean of the corners of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    corners = list(piece.each_point())
    x = sum(corner.x for corner in corners) / len(corners)
    y = sum(corner.y for corner in corners) / len(corners)
    return pya.DPoint(x * dbu, y * dbu)


def judge(subject):
    layout, top, l2n, devices = subject
    dbu = layout.dbu
    ring, kind = outer_ring(layout, top)
    outer = ring.bbox()
    lines = []

    # ACTIV LOOP
    inside = ring.holes()
    if inside.is_empty():
        lines.append(f"FAIL the ring's Activ is not closed, the {kind} tie Activ {span(outer, dbu)} has no hole")
    else:
        size = f"{outer.width() * dbu:.3f} by {outer.height() * dbu:.3f} um"
        article = "an" if kind == "n+" else "a"
        lines.append(f"pass the ring's Activ forms one closed loop, {article} {kind} ring of {size} {span(outer, dbu)}")

    # METAL1 LOOP
    metal = (shapes(layout, top, METAL1) & ring).merged()
    metal_inside = pya.Region()
    if metal.is_empty():
        lines.append("FAIL no Metal1 lies on the ring")
    else:
        piece = largest(metal)
        metal_inside = pya.Region(piece).holes()
        if metal_inside.is_empty():
            lines.append(f"FAIL Metal1 over the ring is not closed, its largest piece {span(piece.bbox(), dbu)} has no hole")
        else:
            lines.append("pass Metal1 over the ring forms one closed loop")

    # DEVICES
    if not devices:
        lines.append(f"FAIL cell {top.name} holds no MOS device")
    elif not inside.is_empty() or not metal_inside.is_empty():
        strays = []
        for device in devices:
            if not inside.is_empty() and not (device.channel - inside).is_empty():
                strays.append(f"FAIL {device.where()} lies outside the ring")
            elif not metal_inside.is_empty() and not (device.channel - metal_inside).is_empty():
                strays.append(f"FAIL {device.where()} lies outside the ring's Metal1 loop")
        lines.extend(strays)
        if not strays:
            count = "the one device lies" if len(devices) == 1 else f"all {len(devices)} devices lie"
            lines.append(f"pass {count} inside the ring")

    # CONTACTS
    inner = inner_box(ring, inside, dbu)
    if inner is None:
        lines.append("FAIL the ring has no inside, so its sides and their contacts cannot be told apart")
    else:
        counts = dict.fromkeys(SIDES, 0)
        for contact in shapes(layout, top, CONT).inside(metal).each():
            side = side_of(contact.bbox().center(), inner)
            if side:
                counts[side] += 1
        text = (
            f"{counts['bottom']} at the bottom, {counts['top']} at the top, {counts['left']} on the left "
            f"and {counts['right']} on the right"
        )
        bare = [side for side in SIDES if counts[side] == 0]
        if bare:
            sides = f"{joined(bare)} side{'s' if len(bare) > 1 else ''}"
            lines.append(f"FAIL the ring has no contact under Metal1 on its {sides}, {text}")
        else:
            lines.append(f"pass the ring has contacts under Metal1 on every side, {text}")

    # NET
    if metal.is_empty():
        lines.append("FAIL the ring has no Metal1, so its net is unknown")
    else:
        names = set()
        for piece in metal.each():
            net = l2n.probe_net(l2n.layer_by_name("Metal1"), point_in(piece, dbu))
            names.add(net.name if net and net.name else None)
        if None in names:
            lines.append("FAIL the ring's Metal1 lies on a net without a label")
        elif len(names) > 1 or any("," in name for name in names):
            lines.append(f"FAIL the ring's Metal1 carries several labels ({','.join(sorted(names))})")
        else:
            lines.append(f"pass the ring lies on net {names.pop()}")

    return lines, all(line.startswith("pass") for line in lines)


run(
    "ring",
    "the outer ring is closed in Activ and Metal1 around every device, contacted on each side and labelled",
    judge,
    globals(),
    read,
)
