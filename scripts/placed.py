import json
import sys

CHECKS = ("drc", "lef")
VERDICT = "PARTIAL"  # --only leaves the other checks out
BLOCK = "fdota"


class Unreadable(Exception):
    pass


def read(path):
    try:
        with open(path) as file:
            return json.load(file)
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise Unreadable(f"{path} is garbled: {error.msg} at line {error.lineno}")


def judge(report):
    """The finding lines and whether the placed block passed drc and lef with the verdict that --only gives."""
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise Unreadable("the report has no checks")
    lines = []
    passed = True
    for check in CHECKS:
        found = report["checks"].get(check)
        if not isinstance(found, dict) or not isinstance(found.get("items"), list):
            raise Unreadable(f"the report has no {check} check")
        names = []
        for item in found["items"]:
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise Unreadable(f"an item of {check} has no name or status")
            names.append(item["name"])
            if item["status"] != "pass":
                passed = False
                lines.append(f"FAIL {check} {item['name']}: {item['status']}, {item.get('text', '')}")
        if not any(name == BLOCK or name.startswith(BLOCK + "/") for name in names):
            passed = False
            lines.append(f"FAIL {check} has no item {BLOCK}, so the placed block was not judged")
        else:
            lines.append(f"{'pass' if found.get('status') == 'pass' else 'FAIL'} {check}: {len(names)} items")
        passed = passed and found.get("status") == "pass"
    verdict = report.get("verdict")
    if verdict != VERDICT:
        passed = False
        lines.append(f"FAIL the verdict is {verdict}, not {VERDICT}")
    return lines, passed


def main(argv):
    if len(argv) != 2:
        print("usage: placed.py REPORT.json", file=sys.stderr)
        return 2
    try:
        lines, passed = judge(read(argv[1]))
    except Unreadable as error:
        print(f"placed: FAIL {error}")
        return 1
    for line in lines:
        print(f"placed {BLOCK}: {line}")
    print(f"placed {BLOCK}: {'PASS' if passed else 'FAIL'} the placed block in drc and lef")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
