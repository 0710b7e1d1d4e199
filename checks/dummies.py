# End-dummy check: klayout -zz -r checks/dummies.py -rd gds=FILE [-rd cell=NAME] [-rd labels=SIGNED.gds|none]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import extract_by_net, group_name, rows, run  # noqa: E402


def describe(device):
    return "a dummy" if device.is_dummy() else f"{group_name(device.group())} at x = {device.x:.3f} um"


def judge(devices):
    found = rows(devices)
    lines = []
    every_row = True
    for number, row in enumerate(found, 1):
        first, last = row[0], row[-1]
        passed = first.is_dummy() and last.is_dummy()
        every_row = every_row and passed
        y = sum(d.y for d in row) / len(row)
        lines.append(
            f"{'pass' if passed else 'FAIL'} row {number} of {len(found)} at y = {y:.3f} um, {len(row)} devices, "
            f"begins with {describe(first)} and ends with {describe(last)}"
        )
    return lines, every_row


# An unlabelled row has no net names, so with labels=none a device is a dummy when its gate, source and drain are one
# extracted net.
run("dummies", "every row begins and ends with a dummy", judge, globals(), unlabelled=extract_by_net)
