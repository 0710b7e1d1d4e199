import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

FIGURES = ("vos_before_mv", "delta_mv", "code", "vos_after_mv", "trim_ok", "cm_error_mv")
SOUND_UNITS = 31  # the DAC's units, all steered into the folding nodes
FAULT_UNITS = 23  # with the MSB group at 8 units
SIGMA_TOLERANCE = 0.02
BEFORE_BIN_MV = 0.5
AFTER_BIN_MV = 0.05


class Unreadable(Exception):
    pass


# RUN LOGS
def finite(text, where, shown):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{where}: '{shown}' is not a number")
    if not math.isfinite(value):
        raise Unreadable(f"{where}: '{shown}' is not a finite number")
    return value


def parse_log(text, where):
    """The trim bench's figures from one run log; each must be printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise Unreadable(f"{where}: {name} is printed twice")
        found[name] = finite(value, where, line.strip())
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise Unreadable(f"{where}: no {', '.join(missing)}")
    if found["trim_ok"] not in (0.0, 1.0):
        raise Unreadable(f"{where}: trim_ok is {found['trim_ok']}, not 0 or 1")
    if found["code"] not in range(32):
        raise Unreadable(f"{where}: code {found['code']} is not a code from 0 to 31")
    return found


def collect(folder, corners, seeds):
    rows = []
    for corner in corners:
        for seed in range(1, seeds + 1):
            log = os.path.join(folder, f"{corner}_sample_{seed}", "run.log")
            try:
                with open(log, errors="replace") as file:
                    text = file.read()
            except OSError as error:
                raise Unreadable(f"{corner} seed {seed}: {error}")
            rows.append({"corner": corner, "seed": seed, **parse_log(text, f"{corner} seed {seed}")})
    return rows


def signoff_sigmas(output):
    """signoff's own sigma of each figure at each corner, from its 'trim CORNER mismatch:' lines."""
    sigmas = {}
    for line in output.splitlines():
        match = re.match(r"^trim (\w+) mismatch: (.*)$", line)
        if not match:
            continue
        for name, sigma in re.findall(r"(\w+)=[^,(]*\(sigma ([0-9.eE+-]+)\)", match.group(2)):
            try:
                value = float(sigma)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise Unreadable(f"signoff printed a sigma of {sigma} for {name} at {match.group(1)}")
            if (match.group(1), name) in sigmas:
                raise Unreadable(f"signoff printed the sigma of {name} at {match.group(1)} twice")
            sigmas[(match.group(1), name)] = value
    return sigmas


def sha256(path):
    with open(path, "rb") as file:
        return hashlib.sha256(file.read()).hexdigest()


def predicted_sigmas(text):
    """sigma(cmc - vbn_ref) at each corner from the sizing report's table of predictions."""
    section = re.search(r"^## Predictions\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    section = section.group(1) if section else ""
    header = re.search(r"^\| Figure \|(.*)\|\s*$", section, re.M)
    row = re.search(r"^\| sigma of cmc - vbn_ref, mV \|(.*)\|\s*$", section, re.M)
    if not header or not row:
        raise Unreadable("the sizing report has no prediction of sigma of cmc - vbn_ref")
    corners = [cell.strip() for cell in header.group(1).split("|")]
    cells = [cell.strip() for cell in row.group(1).split("|")]
    if len(cells) != len(corners):
        raise Unreadable(f"the sizing report's sigma of cmc - vbn_ref has {len(cells)} values for {len(corners)} corners")
    sigmas = {}
    for corner, cell in zip(corners, cells):
        try:
            value = float(cell)
        except ValueError:
            raise Unreadable(f"the sizing report's sigma of cmc - vbn_ref at {corner} is '{cell}'")
        if not math.isfinite(value) or value <= 0:
            raise Unreadable(f"the sizing report's sigma of cmc - vbn_ref at {corner} is '{cell}'")
        sigmas[corner] = value
    return sigmas


# STATISTICS
def mean(values):
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise Unreadable("a sigma needs two samples at least")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def beyond(values, edge):
    """Samples whose |value| lies past edge."""
    return sum(1 for value in values if abs(value) > edge)


def corner_summary(rows, vos_max_mv):
    before = [row["vos_before_mv"] for row in rows]
    after = [row["vos_after_mv"] for row in rows]
    delta = mean([row["delta_mv"] for row in rows])
    if delta <= 0:
        raise Unreadable(f"the mean step from code 15 to 16 is {delta:.4f} mV; a sound DAC raises the output")
    return {
        "samples": len(rows),
        "yield": mean([row["trim_ok"] for row in rows]),
        "failing": sum(1 for row in rows if row["trim_ok"] == 0.0),
        "before_mean": mean(before),
        "before_sigma": sigma(before),
        "before_least": min(before),
        "before_greatest": max(before),
        "after_mean": mean(after),
        "after_sigma": sigma(after),
        "after_worst": max(after, key=abs),
        "cm_mean": mean([row["cm_error_mv"] for row in rows]),
        "cm_sigma": sigma([row["cm_error_mv"] for row in rows]),
        "delta": delta,
        "delta_sigma": sigma([row["delta_mv"] for row in rows]),
        "codes": (int(min(row["code"] for row in rows)), int(max(row["code"] for row in rows))),
        "range_edge": SOUND_UNITS / 2 * delta + vos_max_mv,
        "beyond_range": beyond(before, SOUND_UNITS / 2 * delta + vos_max_mv),
        "window_edge": FAULT_UNITS / 2 * delta + vos_max_mv,
        "in_window": beyond(before, FAULT_UNITS / 2 * delta + vos_max_mv),
    }


def histogram(values, width):
    """Counts per bin of the given width, centred on zero, from the least to the greatest occupied bin."""
    bins = {}
    for value in values:
        index = math.floor(value / width + 0.5)
        bins[index] = bins.get(index, 0) + 1
    return [(index * width, bins.get(index, 0)) for index in range(min(bins), max(bins) + 1)]


# OUTPUT
def write_csv(path, rows, header):
    with open(path, "w", newline="") as file:
        for line in header:
            file.write(f"# {line}\n")
        writer = csv.DictWriter(file, fieldnames=["corner", "seed", *FIGURES], lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path):
    with open(path, newline="") as file:
        lines = file.read().splitlines()
    header = [line[2:] for line in lines if line.startswith("# ")]
    table = list(csv.DictReader([line for line in lines if not line.startswith("#")]))
    if not table:
        raise Unreadable(f"{path} has no samples")
    rows = []
    for number, record in enumerate(table, start=1):
        try:
            row = {"corner": record["corner"], "seed": int(record["seed"])}
            row.update({name: float(record[name]) for name in FIGURES})
        except (KeyError, TypeError, ValueError):
            raise Unreadable(f"{path}: sample {number} is garbled: {record}")
        if None in record or row["trim_ok"] not in (0.0, 1.0):
            raise Unreadable(f"{path}: sample {number} is garbled: {record}")
        if not all(math.isfinite(row[name]) for name in FIGURES):
            raise Unreadable(f"{path}: sample {number} is not finite: {record}")
        rows.append(row)
    return header, rows


def svg(corner, summary, before, after):
    """Two histograms side by side: the offset before trim and after it."""
    width, height, margin = 320, 180, 30
    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * width}" height="{height + 40}" font-family="sans-serif" font-size="11">',
        f'<text x="{width}" y="14" text-anchor="middle">fdota trim at {corner}, {summary["samples"]} samples, yield {summary["yield"]:.3f}</text>',
    ]
    for panel, (title, bins, step) in enumerate(
        (("offset before trim, mV", before, BEFORE_BIN_MV), ("offset after trim, mV", after, AFTER_BIN_MV))
    ):
        left = panel * width + margin
        plot_width, plot_height, top = width - 2 * margin, height - margin, 24
        peak = max(count for _, count in bins)
        bar = plot_width / len(bins)
        for index, (centre, count) in enumerate(bins):
            tall = plot_height * count / peak
            parts.append(
                f'<rect x="{left + index * bar:.1f}" y="{top + plot_height - tall:.1f}" width="{max(bar - 1, 0.5):.1f}" '
                f'height="{tall:.1f}" fill="#4a7ab5"><title>{centre:+.3f} mV: {count}</title></rect>'
            )
        base = top + plot_height
        parts.append(f'<line x1="{left}" y1="{base}" x2="{left + plot_width}" y2="{base}" stroke="black"/>')
        low, high = bins[0][0] - step / 2, bins[-1][0] + step / 2
        parts.append(f'<text x="{left}" y="{base + 14}">{low:+.2f}</text>')
        parts.append(f'<text x="{left + plot_width}" y="{base + 14}" text-anchor="end">{high:+.2f}</text>')
        parts.append(f'<text x="{left + plot_width / 2}" y="{base + 28}" text-anchor="middle">{title}</text>')
        parts.append(f'<text x="{left - 4}" y="{top + 8}" text-anchor="end">{peak}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def report(header, rows, limits, predicted, out_folder, csv_name):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for corner in corners:
        if corner not in predicted:
            raise Unreadable(f"the sizing report predicts no sigma of cmc - vbn_ref at {corner}")
    vos_max = {corner["name"]: corner["params"]["vos_max"] * 1e3 for corner in limits["corner"]}
    summaries = {}
    for corner in corners:
        if corner not in vos_max:
            raise Unreadable(f"the limits have no corner {corner}")
        summaries[corner] = corner_summary([row for row in rows if row["corner"] == corner], vos_max[corner])
        if summaries[corner]["cm_sigma"] <= 0:
            raise Unreadable(f"every sample at {corner} has the same cmc - vbn_ref, which mismatch cannot give")
        summaries[corner]["cm_predicted"] = predicted[corner]

    seeds = max(summary["samples"] for summary in summaries.values())
    lines = [
        "# Trim over mismatch on the fdota schematic",
        "",
        f"Generated by `make trim-mc SEEDS={seeds}`, which runs `signoff sim signoff/fdota.toml trim --samples {seeds}"
        f" --schematic` and then scripts/trim_mc.py on the samples ({csv_name}); do not edit. "
        + " ".join(line for line in header if line.startswith(("Schematic ", "Bench "))),
        "",
        "Each sample is one run of the trim bench with the kit's mismatch models, a fixed seed per sample, and the"
        " successive-approximation search over the 5-bit code. A sample passes when |vos_after| is at most vos_max."
        " The step is the output step from code 15 to code 16, which is one trim step on a sound DAC.",
        "",
        "| | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]

    def row(label, value):
        lines.append(f"| {label} | " + " | ".join(value(summaries[corner]) for corner in corners) + " |")

    row("samples", lambda s: str(s["samples"]))
    row("yield (trim_ok = 1)", lambda s: f"{s['yield']:.4f}")
    row("failing samples", lambda s: str(s["failing"]))
    row("vos before trim: mean, mV", lambda s: f"{s['before_mean']:+.3f}")
    row("vos before trim: sigma, mV", lambda s: f"{s['before_sigma']:.3f}")
    row("vos before trim: least and greatest, mV", lambda s: f"{s['before_least']:+.2f} to {s['before_greatest']:+.2f}")
    row("vos after trim: mean, mV", lambda s: f"{s['after_mean']:+.4f}")
    row("vos after trim: sigma, mV", lambda s: f"{s['after_sigma']:.4f}")
    row("vos after trim: worst, mV", lambda s: f"{s['after_worst']:+.4f}")
    row("trim step: mean, mV", lambda s: f"{s['delta']:.4f}")
    row("trim step: sigma, mV", lambda s: f"{s['delta_sigma']:.4f}")
    row("codes found", lambda s: f"{s['codes'][0]} to {s['codes'][1]}")
    row("cmc - vbn_ref at the code found: mean, mV", lambda s: f"{s['cm_mean']:+.2f}")
    row("cmc - vbn_ref at the code found: sigma, mV", lambda s: f"{s['cm_sigma']:.2f}")
    row(
        "cmc - vbn_ref at the code found: mean - 3 sigma and mean + 3 sigma, mV",
        lambda s: f"{s['cm_mean'] - 3 * s['cm_sigma']:+.2f} and {s['cm_mean'] + 3 * s['cm_sigma']:+.2f}",
    )
    row("sigma of cmc - vbn_ref predicted by the sizing, mV", lambda s: f"{s['cm_predicted']:.2f}")
    row("prediction against the samples' sigma", lambda s: f"{100 * (s['cm_predicted'] / s['cm_sigma'] - 1):+.1f}%")
    row("untrimmable offset: beyond 15.5 steps + vos_max, mV", lambda s: f"{s['range_edge']:.2f}")
    row("samples beyond it", lambda s: str(s["beyond_range"]))
    row("with the MSB at 8 units: beyond 11.5 steps + vos_max, mV", lambda s: f"{s['window_edge']:.2f}")
    row("samples beyond it", lambda s: str(s["in_window"]))

    for name, field, width in (("before", "vos_before_mv", BEFORE_BIN_MV), ("after", "vos_after_mv", AFTER_BIN_MV)):
        lines += ["", f"## Distribution of vos {name} trim", "", f"Bins of {width} mV, named by their centre.", ""]
        tables = {corner: dict(histogram([r[field] for r in rows if r["corner"] == corner], width)) for corner in corners}
        centres = sorted(set().union(*tables.values()))
        lines += ["| bin, mV | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for centre in centres:
            lines.append(f"| {centre:+.2f} | " + " | ".join(str(tables[corner].get(centre, 0)) for corner in corners) + " |")

    lines += ["", "## Histograms", ""]
    for corner in corners:
        picture = f"trim_mc_{corner}.svg"
        before = histogram([r["vos_before_mv"] for r in rows if r["corner"] == corner], BEFORE_BIN_MV)
        after = histogram([r["vos_after_mv"] for r in rows if r["corner"] == corner], AFTER_BIN_MV)
        with open(os.path.join(out_folder, picture), "w") as file:
            file.write(svg(corner, summaries[corner], before, after))
        lines.append(f"![{corner}]({picture})")
    with open(os.path.join(out_folder, "trim_mc.md"), "w") as file:
        file.write("\n".join(lines) + "\n")
    return summaries


# COMMANDS
def run(arguments):
    corners = arguments.corners.split(",")
    command = ["signoff", "sim", arguments.config, "trim", "--samples", str(arguments.seeds), "--schematic"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    # signoff sim exits 1 for a missed row too; only a failed run voids the samples
    failed = [line for line in result.stdout.splitlines() if re.match(r"^trim \w+ mismatch: \d+ of \d+ runs failed", line)]
    if result.returncode not in (0, 1) or failed:
        sys.stderr.write(result.stderr)
        raise Unreadable(f"{' '.join(command)} exited with {result.returncode}" + (f": {failed[0]}" if failed else ""))
    rows = collect(arguments.runs, corners, arguments.seeds)
    theirs = signoff_sigmas(result.stdout)
    for corner in corners:
        for name in ("vos_before_mv", "vos_after_mv"):
            if (corner, name) not in theirs:
                raise Unreadable(f"signoff printed no sigma of {name} at {corner}")
            ours = sigma([row[name] for row in rows if row["corner"] == corner])
            if abs(ours - theirs[(corner, name)]) > SIGMA_TOLERANCE * theirs[(corner, name)]:
                raise Unreadable(f"sigma of {name} at {corner}: {ours:.4g} here against {theirs[(corner, name)]:.4g} from signoff")
    header = [
        f"Generated by scripts/trim_mc.py run --seeds {arguments.seeds}, which ran `{' '.join(command)}`; do not edit.",
        f"Schematic {arguments.schematic} sha256 {sha256(arguments.schematic)}.",
        f"Bench benches/trim.sp sha256 {sha256('benches/trim.sp')}.",
    ]
    write_csv(arguments.out, rows, header)
    print(f"trim_mc: {len(rows)} samples written to {arguments.out}")


def write_report(arguments):
    header, rows = read_csv(arguments.csv)
    with open(arguments.limits, "rb") as file:
        limits = tomllib.load(file)
    with open(arguments.sizing) as file:
        predicted = predicted_sigmas(file.read())
    summaries = report(header, rows, limits, predicted, arguments.out, os.path.basename(arguments.csv))
    for corner, summary in summaries.items():
        print(
            f"trim_mc {corner}: yield {summary['yield']:.4f} of {summary['samples']}, sigma before "
            f"{summary['before_sigma']:.3f} mV, step {summary['delta']:.4f} mV, {summary['in_window']} beyond "
            f"{summary['window_edge']:.2f} mV"
        )


def main(argv):
    parser = argparse.ArgumentParser(prog="trim_mc.py")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="runs the trim bench over mismatch and writes one CSV row per sample")
    runner.add_argument("--seeds", type=int, required=True)
    runner.add_argument("--out", required=True)
    runner.add_argument("--config", default="signoff/fdota.toml")
    runner.add_argument("--corners", default="tt,ss,ff")
    runner.add_argument("--schematic", default="views/fdota.spice")
    runner.add_argument("--runs", default="build/signoff/fdota.sim.trim/spec/trim")
    writer = commands.add_parser("report", help="writes trim_mc.md and one SVG histogram per corner")
    writer.add_argument("csv")
    writer.add_argument("--limits", default="signoff/fdota.limits.toml")
    writer.add_argument("--sizing", default="doc/fdota_sizing.md")
    writer.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            if arguments.seeds < 2:
                raise Unreadable("a run needs two seeds at least")
            run(arguments)
        else:
            write_report(arguments)
    except (OSError, Unreadable, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"trim_mc: FAIL, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
