import argparse
import csv
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim_mc import FIGURES, Unreadable, finite, mean, parse_log, sigma  # noqa: E402

TRIM_ROWS = ("trimmed_offset", "cm_error_mc")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


# CONFIGURATION
def load_config(path, root, seen=()):
    """Corners and rows of a signoff configuration and of every file that it includes, from the project's root."""
    if path in seen:
        raise Unreadable(f"{path} includes itself")
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{path}: {error}")
    corners, rows = [], []
    if "include" in data:
        included = data["include"]
        for name in [included] if isinstance(included, str) else included:
            inner_corners, inner_rows = load_config(os.path.join(root, name), root, seen + (path,))
            corners += inner_corners
            rows += inner_rows
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def corner_table(corners, names):
    found = {}
    for corner in corners:
        if corner.get("name") in names:
            if corner["name"] in found:
                raise Unreadable(f"the corner {corner['name']} is defined twice")
            found[corner["name"]] = corner
    missing = [name for name in names if name not in found]
    if missing:
        raise Unreadable(f"no corner {', '.join(missing)} in the configuration")
    return [found[name] for name in names]


# RUN FOLDERS
def read_values(path, corner):
    """Every value of signoff's values.csv at one corner, by row."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise Unreadable(f"{corner}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise Unreadable(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise Unreadable(f"{path} line {number}: {len(line)} fields")
        row, where, value, unit, netlist = line
        if where.split(",")[0] != corner:
            raise Unreadable(f"{path} line {number}: a value at {where}, not at {corner}")
        if netlist != "schematic":
            raise Unreadable(f"{path} line {number}: a value on the {netlist} netlist")
        values.setdefault(row, []).append((finite(value, f"{path} line {number}", value), unit))
    return values


def read_samples(folder, corner, seed, samples):
    """Each trim sample's figures, or None for a sample whose run stopped on an error before its last figure."""
    found = []
    for index in range(1, samples + 1):
        name = f"{corner}_sample_{seed * 10000 + index}"
        log = os.path.join(folder, name, "run.log")
        try:
            with open(log, errors="replace") as file:
                text = file.read()
        except OSError as error:
            raise Unreadable(f"{corner} sample {index}: {error}")
        lines = text.splitlines()
        printed = {line.split("=")[0].strip() for line in lines if "=" in line}
        failed = any(line.lower().startswith("error") for line in lines)
        if failed and not printed.issuperset(FIGURES):
            found.append(None)
        else:
            found.append(parse_log(text, f"{corner} sample {index}"))
    return found


def read_op_gain(folder, corner):
    """The op bench's DC gain from its two .op points, which must be printed once."""
    log = os.path.join(folder, "op", corner, "run.log")
    try:
        with open(log, errors="replace") as file:
            lines = [line for line in file.read().splitlines() if line.split("=")[0].strip() == "dc_gain_db"]
    except OSError as error:
        raise Unreadable(f"{corner}: {error}")
    if len(lines) != 1:
        raise Unreadable(f"{log}: dc_gain_db is printed {len(lines)} times")
    return finite(lines[0].split("=", 1)[1], log, lines[0].strip())


# JUDGEMENT
def margin(row, value):
    """How far value lies inside the row's limits, in its unit; negative past them."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise Unreadable(f"the row {row['name']} has no limit")
    return min(margins)


def worst(row, values):
    """The value with the least margin."""
    if not values:
        raise Unreadable(f"no value of the row {row['name']}")
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def judge(rows, corners, values, benches):
    """For each row, its worst value and margin at each corner, and the worst corner over all."""
    known = {row["name"] for row in rows}
    for corner in corners:
        strangers = sorted(set(values[corner]) - known)
        if strangers:
            raise Unreadable(f"{corner}: a value of {', '.join(strangers)}, which is no row of the configuration")
    judged = []
    for row in rows:
        entry = {"row": row, "cells": {}, "worst": None}
        if row["figure"].split(".")[0] not in benches:
            entry["skipped"] = f"{row['figure']} is no bench figure of the study"
            judged.append(entry)
            continue
        for corner in corners:
            printed = values[corner].get(row["name"], [])
            if any(unit != row.get("unit", unit) for _, unit in printed):
                raise Unreadable(f"the row {row['name']} is printed in another unit than {row['unit']} at {corner}")
            if not printed:
                entry["cells"][corner] = None
                continue
            value = worst(row, [value for value, _ in printed])
            entry["cells"][corner] = (value, margin(row, value))
        measured = {corner: cell[1] for corner, cell in entry["cells"].items() if cell is not None}
        if measured:
            least = min(measured.values())
            tied = [corner for corner in corners if measured.get(corner) == least]
            entry["worst"] = ("every crossing" if len(tied) == len(corners) else ", ".join(tied), least)
        judged.append(entry)
    return judged


def trim_summary(samples):
    ran = [sample for sample in samples if sample is not None]
    summary = {"samples": len(samples), "ran": len(ran)}
    if len(ran) >= 2:
        cm = [sample["cm_error_mv"] for sample in ran]
        after = [sample["vos_after_mv"] for sample in ran]
        summary.update({
            "passed": sum(1 for sample in ran if sample["trim_ok"] == 1.0),
            "codes": (int(min(sample["code"] for sample in ran)), int(max(sample["code"] for sample in ran))),
            "after": (min(after), max(after)),
            "cm_mean": mean(cm),
            "cm_sigma": sigma(cm),
            "cm_range": (min(cm), max(cm)),
        })
    return summary


# REPORT
def number(value):
    return f"{value:.5g}"


def report(corners, judged, trims, gains, benches, made_by, seed):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Corner crossings of fdota",
        "",
        f"Generated by scripts/crossings.py from {made_by}; do not edit.",
        "",
        f"The schematic is run at {len(corners)} crossings that the operating range allows beyond the corners of the "
        f"specification. Each crossing runs {', '.join(benches[:-1])} and {benches[-1]} on nominal devices, and the "
        f"trim bench on {trims[names[0]]['samples']} mismatch samples drawn with seed {seed}.",
        "",
        "| Crossing | Process | vdd, V | Temperature, C | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
            f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |"
        )
    lines += [
        "",
        "## Rows",
        "",
        "Each cell is the row's worst value at that crossing, the one with the least margin to its limits.",
        "",
        "| Row | Limit | Unit | " + " | ".join(names) + " | Worst crossing | Margin |",
        "|---|---|---|" + "---|" * len(names) + "---|---|",
    ]
    for entry in judged:
        row = entry["row"]
        title = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if "skipped" in entry:
            lines.append(f"| {title} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join("not run" for _ in names) + f" | {entry['skipped']} | |")
            continue
        cells = []
        for name in names:
            cell = entry["cells"][name]
            if cell is None:
                cells.append("not measured")
            else:
                cells.append(number(cell[0]) + ("" if cell[1] >= 0 else " missed"))
        worst_text, margin_text = "", ""
        if entry["worst"] is not None:
            worst_text = entry["worst"][0]
            margin_text = number(entry["worst"][1])
        lines.append(f"| {title} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {worst_text} | {margin_text} |")
    loop_gain = next((entry for entry in judged if entry["row"]["figure"] == "loop.dc_gain_db"), None)
    if loop_gain is not None:
        lines += [
            "",
            "## DC gain",
            "",
            "The op bench finds the DC gain from two .op points with +10 mV and -10 mV in the feedback paths. A "
            "device that leaves saturation at a crossing shows in both it and the loop bench's gain at 10 Hz.",
            "",
            "| Crossing | op bench, dB | loop bench, dB | Difference, dB |",
            "|---|---|---|---|",
        ]
        for name in names:
            cell = loop_gain["cells"][name]
            looped = "not measured" if cell is None else number(cell[0])
            difference = "" if cell is None else number(gains[name] - cell[0])
            lines.append(f"| {name} | {number(gains[name])} | {looped} | {difference} |")
    lines += [
        "",
        "## Trim samples",
        "",
        "cm_error_mv is cmc - vbn_ref at the trimmed code.",
        "",
        "| Crossing | Samples with an .op | trim_ok | Codes | vos_after_mv | cm_error_mv mean | sigma | least | greatest |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        trim = trims[name]
        ran = f"{trim['ran']} of {trim['samples']}"
        if "passed" not in trim:
            lines.append(f"| {name} | {ran} | | | | | | | |")
            continue
        lines.append(
            f"| {name} | {ran} | {trim['passed']} of {trim['ran']} | {trim['codes'][0]} to {trim['codes'][1]} | "
            f"{number(trim['after'][0])} to {number(trim['after'][1])} | {number(trim['cm_mean'])} | "
            f"{number(trim['cm_sigma'])} | {number(trim['cm_range'][0])} | {number(trim['cm_range'][1])} |"
        )
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="the corner crossing table from the run folders of make crossings")
    parser.add_argument("runs", help="folder with a CORNER/benches and a CORNER/trim run folder per crossing")
    parser.add_argument("corners", nargs="+", help="the crossings, each a corner of the configuration")
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--root", default=".", help="the project's root, where included paths start")
    parser.add_argument("--benches", default="op,loop,cmloop,noise,step,dac")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--seed", type=int, default=8086)
    parser.add_argument("--made-by", default="make crossings")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        names = arguments.corners
        if len(set(names)) != len(names):
            raise Unreadable("a crossing is named twice")
        if arguments.samples < 2:
            raise Unreadable("the trim spread needs two samples at least")
        corners, rows = load_config(os.path.join(arguments.root, arguments.config), arguments.root)
        corners = corner_table(corners, names)
        benches = [bench for bench in arguments.benches.split(",") if bench]
        values, trims, gains = {}, {}, {}
        for name in names:
            folder = os.path.join(arguments.runs, name)
            measured = read_values(os.path.join(folder, "benches", "spec", "values.csv"), name)
            trim_values = read_values(os.path.join(folder, "trim", "spec", "values.csv"), name)
            for row, printed in trim_values.items():
                if row not in TRIM_ROWS or row in measured:
                    raise Unreadable(f"{name}: the trim run printed the row {row}")
                measured[row] = printed
            values[name] = measured
            gains[name] = read_op_gain(os.path.join(folder, "benches", "spec"), name)
            samples = read_samples(os.path.join(folder, "trim", "spec", "trim"), name, arguments.seed,
                                   arguments.samples)
            trims[name] = trim_summary(samples)
        judged = judge(rows, names, values, set(benches) | {"trim"})
    except Unreadable as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    with open(arguments.out, "w") as file:
        file.write(report(corners, judged, trims, gains, benches, arguments.made_by, arguments.seed))

    status = 0
    for entry in judged:
        for name, cell in entry["cells"].items():
            if cell is None:
                print(f"crossings: {entry['row']['name']} not measured at {name}")
                status = 1
            elif cell[1] < 0:
                print(f"crossings: {entry['row']['name']} missed at {name}: {number(cell[0])}")
    for name, trim in trims.items():
        if trim["ran"] < trim["samples"]:
            print(f"crossings: {trim['samples'] - trim['ran']} of {trim['samples']} trim samples at {name} found no .op")
            status = 1
    print(f"crossings: wrote {arguments.out}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
