# Common-centroid check of a matched cell: klayout -zz -r checks/centroid.py -rd gds=FILE [-rd cell=NAME] [-rd labels=SIGNED.gds]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import CheckFailed, group_name, most_common, rows, run  # noqa: E402

LIMIT = 0.1  # unit pitches, in x and in y
SLACK = 1e-9  # rounding of the division only


def unit_pitches(devices):
    """The unit pitch in x (most common step along a row) and in y (most common step between rows)."""
    found = rows(devices)
    x = most_common(b.x - a.x for row in found for a, b in zip(row, row[1:]))
    if not x:
        raise CheckFailed("no row holds two devices, so the unit pitch is unknown")
    centres = [sum(d.y for d in row) / len(row) for row in found]
    y = most_common(b - a for a, b in zip(centres, centres[1:]))
    return x, y or x, len(found)


def centroid(devices):
    area = sum(d.area for d in devices)
    return sum(d.area * d.x for d in devices) / area, sum(d.area * d.y for d in devices) / area


def judge(devices):
    pitch_x, pitch_y, row_count = unit_pitches(devices)
    matched = [d for d in devices if not d.is_dummy()]
    groups = {}
    for device in matched:
        groups.setdefault(device.group(), []).append(device)
    if len(groups) < 2:
        raise CheckFailed(f"{len(groups)} group of matched devices; a matched cell has at least two")

    rows_text = "1 row" if row_count == 1 else f"{row_count} rows"
    lines = [f"unit pitch {pitch_x:.3f} um in x and {pitch_y:.3f} um in y, {rows_text}, {len(groups)} groups"]
    centre_x, centre_y = centroid(matched)
    offsets = []
    for key in sorted(groups):
        members = groups[key]
        x, y = centroid(members)
        dx, dy = (x - centre_x) / pitch_x, (y - centre_y) / pitch_y
        passed = abs(dx) <= LIMIT + SLACK and abs(dy) <= LIMIT + SLACK
        size = "one unit, which must sit on the centre position" if len(members) == 1 else f"{len(members)} units"
        lines.append(
            f"{'pass' if passed else 'FAIL'} group {group_name(key)} ({size}) lies {dx:+.3f} unit pitch from the common "
            f"centre in x and {dy:+.3f} in y (limit {LIMIT})"
        )
        offsets.append((max(abs(dx), abs(dy)), key, x, y, passed))

    worst = max(offsets, key=lambda o: o[0])
    lines.append(f"worst group {group_name(worst[1])}: {worst[0]:.3f} unit pitch (limit {LIMIT})")
    spread_x = (max(o[2] for o in offsets) - min(o[2] for o in offsets)) / pitch_x
    spread_y = (max(o[3] for o in offsets) - min(o[3] for o in offsets)) / pitch_y
    lines.append(f"group centroids lie up to {spread_x:.3f} unit pitch apart in x and {spread_y:.3f} in y")
    return lines, all(o[4] for o in offsets)


run("centroid", "every group shares the common centre", judge, globals())
