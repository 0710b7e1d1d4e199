import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TIMEOUT = 1200  # s, a few seconds per matched cell today
DRC_DIR = "ihp-sg13g2/libs.tech/klayout/tech/drc"

# ANTENNA RULES
# Every category the kit's antenna deck writes. A database without all of them comes from a run that
# stopped early or from another deck, so it proves nothing about the antenna rules.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (
    ["Ant.a", "Ant.c"]
    + [f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"]
    + [f"Ant.{kind}_{via}" for via in VIAS for kind in "df"]
    + ["Ant.g", "Ant.h", "Ant.i"]
)

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


def drc_dir():
    # Only the tests set ANTENNA_DRC_DIR, to run a stand-in deck.
    if os.environ.get("ANTENNA_DRC_DIR"):
        return Path(os.environ["ANTENNA_DRC_DIR"])
    if not os.environ.get("PDK_ROOT"):
        raise Failed("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / DRC_DIR


def timeout():
    # Only the tests set ANTENNA_TIMEOUT.
    try:
        return float(os.environ.get("ANTENNA_TIMEOUT", TIMEOUT))
    except ValueError:
        raise Failed(f"ANTENNA_TIMEOUT={os.environ['ANTENNA_TIMEOUT']} is no number of seconds")


def tail(path, count=3):
    try:
        lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return []
    return lines[-count:]


def run_deck(gds, cell, run_dir):
    folder = drc_dir()
    runner = folder / "run_drc.py"
    deck = folder / "rule_decks" / "antenna.drc"
    for needed in (runner, deck):
        if not needed.is_file():
            raise Failed(f"{needed} is missing")

    # STALE REPORTS
    stem = Path(gds).stem
    pattern = f"{stem}_{cell}_antenna.lyrdb" if cell else f"{stem}_*_antenna.lyrdb"
    for old in [*run_dir.glob(pattern), *run_dir.glob("drc_run_*.log")]:
        old.unlink()

    # RUN
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(runner), f"--path={gds}", "--antenna_only", f"--run_dir={run_dir}"]
    if cell:
        command.append(f"--topcell={cell}")
    output = run_dir / "run_drc.out"
    with open(output, "w") as sink:
        # The runner starts klayout through a shell, so a timeout must end the whole process group.
        process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout())
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Failed(f"run_drc.py did not finish within {timeout():g} s, see {output}")

    reports = sorted(run_dir.glob(pattern))
    return status, reports, output


def location(value):
    numbers = [float(number) for number in re.findall(NUMBER, value.split(":", 1)[-1])]
    if len(numbers) < 2:
        return ""
    xs, ys = numbers[0::2], numbers[1::2]
    return f" at ({min(xs):.3f},{min(ys):.3f};{max(xs):.3f},{max(ys):.3f}) um"


def read_report(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise Failed(f"cannot parse {path}: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise Failed(f"{path} is no KLayout report database")

    categories = {name.text.strip() for name in root.iterfind("./categories/category/name") if name.text}
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise Failed(f"the antenna rules did not run, {len(missing)} of {len(RULES)} missing from {path} ({shown})")

    violations = []
    for item in root.iterfind("./items/item"):
        rule = (item.findtext("category") or "?").strip().strip("'")
        cell = (item.findtext("cell") or "?").strip()
        values = [value.text or "" for value in item.iterfind("./values/value")]
        shapes = [value for value in values if value and not value.startswith("[")]  # "[#name] float: ..." are ratios
        violations.append(f"{rule} in {cell}{location(shapes[0]) if shapes else ''}")
    return violations


def judge(gds, cell, run_dir):
    if not os.path.isfile(gds):
        raise Failed(f"{gds} is not a file")
    if not os.access(gds, os.R_OK):
        raise Failed(f"{gds} cannot be read")

    status, reports, output = run_deck(os.path.abspath(gds), cell, run_dir)
    if not reports:
        for line in tail(output):
            print(f"  {line}")
        raise Failed(f"run_drc.py exited {status} and wrote no result database in {run_dir}")
    if len(reports) > 1:
        raise Failed(f"{run_dir} holds {len(reports)} antenna databases; name the cell with --cell")

    violations = read_report(reports[0])
    for violation in violations:
        print(violation)
    if violations:
        rules = sorted({violation.split()[0] for violation in violations})
        raise Failed(f"{len(violations)} violation{'s' if len(violations) > 1 else ''} of {', '.join(rules)}")
    if status != 0:
        for line in tail(output):
            print(f"  {line}")
        raise Failed(f"run_drc.py exited {status} without a violation, see {output}")


def main():
    parser = argparse.ArgumentParser(description="Runs the SG13G2 antenna deck on one cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the GDS has several")
    parser.add_argument("--run-dir", help="keeps the reports here; a temporary folder otherwise")
    arguments = parser.parse_args()

    name = arguments.cell or re.sub(r"\.(gds2?|oas)(\.gz)?$", "", Path(arguments.gds).name, flags=re.IGNORECASE)
    if arguments.run_dir:
        run_dir = Path(arguments.run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
    else:
        run_dir = Path(tempfile.mkdtemp(prefix="antenna-"))

    try:
        judge(arguments.gds, arguments.cell, run_dir)
    except Failed as error:
        if not arguments.run_dir and any(run_dir.iterdir()):
            print(f"  reports kept in {run_dir}")
        elif not arguments.run_dir:
            run_dir.rmdir()
        print(f"antenna {name}: FAIL {error}")
        sys.exit(1)
    if not arguments.run_dir:
        shutil.rmtree(run_dir, ignore_errors=True)
    print(f"antenna {name}: PASS")


main()
