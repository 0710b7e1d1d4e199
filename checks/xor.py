# Copy check of a placed cell: klayout -zz -r checks/xor.py -rd gds=BLOCK.gds -rd cell=NAME -rd against=SIGNED.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import CheckFailed, only_top, read_layout  # noqa: E402


def flat_layers(layout, cell, scale):
    """Every layer of the flattened cell that holds a shape, as merged regions by (layer, datatype), in the first
    layout's database units."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = pya.Shapes.SAll - pya.Shapes.STexts
        region = pya.Region(shapes).merged()
        if region.is_empty():
            continue
        if scale != 1:
            region.transform(pya.ICplxTrans(scale, 0, False, 0, 0))
        key = (info.layer, info.datatype)
        found[key] = found.get(key, pya.Region()) + region
    return found


def read(variables):
    cell_name = variables.get("cell")
    if not cell_name:
        raise CheckFailed("no cell given (-rd cell=NAME)")
    block_path, signed_path = variables.get("gds"), variables.get("against")
    block = read_layout(block_path)
    if not block.has_cell(cell_name):
        raise CheckFailed(f"{block_path} has no cell {cell_name}")
    signed = read_layout(signed_path, "against")
    signed_top = only_top(signed, signed_path)
    if signed_top.name != cell_name:
        raise CheckFailed(f"{signed_path} has top cell {signed_top.name}, not {cell_name}")

    return block, block.cell(cell_name), signed, signed_top


def span(box, dbu):
    return f"from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def judge(block, cell, signed_layout, signed_top):
    # A copy written at another database unit still compares on the block's grid.
    dbu = block.dbu
    placed = flat_layers(block, cell, 1)
    signed = flat_layers(signed_layout, signed_top, signed_layout.dbu / dbu)
    lines = []
    for key in sorted(set(placed) | set(signed)):
        name = f"{key[0]}/{key[1]}"
        here, there = placed.get(key, pya.Region()), signed.get(key, pya.Region())
        difference = here ^ there
        if difference.is_empty():
            count = there.count()
            lines.append(f"pass layer {name} is the same ({count} polygon{'' if count == 1 else 's'})")
            continue
        if there.is_empty():
            where = "holds shapes only in the placed copy"
        elif here.is_empty():
            where = "holds shapes only in the signed-off cell"
        else:
            where = "differs"
        area = difference.area() * dbu * dbu
        lines.append(f"FAIL layer {name} {where}, {area:.6f} um2 {span(difference.bbox(), dbu)}")
    if not lines:
        raise CheckFailed("neither cell holds a shape")
    return lines, all(line.startswith("pass") for line in lines)


check = f"xor {globals().get('cell')}" if globals().get("cell") else "xor"
try:
    lines, passed = judge(*read(globals()))
except CheckFailed as error:
    print(f"{check}: FAIL {error}")
    sys.exit(1)
for line in lines:
    print(f"{check}: {line}")
print(f"{check}: {'PASS' if passed else 'FAIL'} the placed cell equals its signed-off GDS on every layer")
sys.exit(0 if passed else 1)
