import math
import re
import sys
import tomllib

BOLTZMANN = 1.380649e-23
GM_TOLERANCE = 0.2
UGF_TOLERANCE = 0.2
NOISE_TOLERANCE = 0.2
MARGIN_TOLERANCE_V = 0.05
OVERSHOOT_TOLERANCE_PCT = 2.0  # plus a quarter of the predicted overshoot
MARGINS = {
    "m4_margin_v": "M4 and the DAC units: VSD - VDS,sat of M4, V",
    "m10_margin_v": "M10: VDS - VDS,sat, V",
}
NOISE_DEVICES = {"M1 (input pair)": "gm1_us", "M4 (folding source)": "gm4_us", "M10 (CMFB sink)": "gm10_us"}
USAGE = """usage: crosscheck.py ugf REPORT XCHECK LIMITS
       crosscheck.py noise REPORT XCHECK NOISE LIMITS
       crosscheck.py overshoot LOOP XSTEP
       crosscheck.py cmloop CMLOOP XCMSTEP"""


class Unreadable(Exception):
    pass


# INPUTS
def report_figures(text):
    gm = re.search(r"^\| gm of one input device, uS \| ([0-9.]+) \|", text, re.M)
    half = re.search(r"([0-9.]+) fF at cap_typ", text)
    if not gm or not half:
        raise Unreadable("the sizing report has no tt gm of the input device or no half-unit capacitance")
    margins = {}
    for name, row in MARGINS.items():
        found = re.search(rf"^\| {re.escape(row)} \| (-?[0-9.]+) \|", text, re.M)
        if not found:
            raise Unreadable(f"the sizing report has no row '{row}'")
        margins[name] = float(found.group(1))
    halves = {}
    for name in ("XCCP", "XCSP"):
        row = re.search(rf"^\| {name} \| [^|]+ \| cap_cmim \| [^|]+ \| [^|]+ \| (\d+) \|", text, re.M)
        if not row:
            raise Unreadable(f"the sizing report has no row for {name}")
        halves[name] = int(row.group(1))
    return float(gm.group(1)), float(half.group(1)) * sum(halves.values()), margins


def noise_parts(text):
    """Per device: gate area in um2, flicker x WL in V^2 um^2/Hz, and gamma."""
    parts = {}
    for device in NOISE_DEVICES:
        row = re.search(rf"^\| {re.escape(device)} \| ([0-9.eE+-]+) \| ([0-9.eE+-]+) \| ([0-9.eE+-]+) \| [0-9.]+ \|", text, re.M)
        if not row:
            raise Unreadable(f"the sizing report has no noise row for {device}")
        parts[device] = tuple(float(value) for value in row.groups())
    return parts


def sim_figures(text, bench, names, ranges=()):
    """The figures of the one 'BENCH tt:' line; a name in ranges may be 'least..greatest'."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} tt:")]
    if len(lines) != 1:
        raise Unreadable(f"the simulation output has no single '{bench} tt:' line")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        if name not in names:
            continue
        try:
            bounds = [float(part) for part in value.split("..")] if name in ranges else [float(value)]
        except ValueError:
            raise Unreadable(f"'{item.strip()}' is not a number or a range")
        if len(bounds) == 1:
            bounds *= 2
        if len(bounds) != 2 or bounds[0] > bounds[1] or not all(map(math.isfinite, bounds)):
            raise Unreadable(f"'{item.strip()}' is not a number or a range")
        figures[name] = tuple(bounds) if name in ranges else bounds[0]
    for name in names:
        if name not in figures:
            raise Unreadable(f"the simulation printed no {name}")
    return figures


def corner_tt(text):
    limits = tomllib.loads(text)
    for corner in limits.get("corner", []):
        if corner.get("name") == "tt":
            return corner
    raise Unreadable("the limits have no tt corner")


# COMPARISONS
def compare_volts(name, measured, expected, tolerance):
    verdict = "ok" if abs(measured - expected) <= tolerance else "FAIL"
    print(f"{name}: {measured:.3f} against {expected:.3f}, {1000 * (measured - expected):+.0f} mV (within {1000 * tolerance:.0f} mV): {verdict}")
    return verdict == "ok"


def compare(name, measured, expected, tolerance):
    error = measured / expected - 1.0
    verdict = "ok" if abs(error) <= tolerance else "FAIL"
    print(f"{name}: {measured:.4g} against {expected:.4g}, {100 * error:+.1f}% (within {100 * tolerance:.0f}%): {verdict}")
    return verdict == "ok"


def ugf(report, xcheck, limits):
    gm_report, capacitors, margins = report_figures(report)
    sim = sim_figures(xcheck, "xcheck", ("gm1_us", "gm2_us", "cgg1_ff", "ugf_mhz", *MARGINS))
    load = corner_tt(limits)["params"]["cload"] * 1e15 + capacitors + sim["cgg1_ff"]
    print(f"load per output: {load:.0f} fF (cload, Cc and Cs in phi2, and the input device's gate)")
    ugf_hand = sim["gm1_us"] * 1e-6 / (2 * math.pi * load * 1e-15) / 1e6
    results = [
        compare("gm of M1 from the .op against the sizing report, uS", sim["gm1_us"], gm_report, GM_TOLERANCE),
        compare("gm of M2 from the .op against the sizing report, uS", sim["gm2_us"], gm_report, GM_TOLERANCE),
        compare("UGF from the loop gain against gm1/(2 pi CL), MHz", sim["ugf_mhz"], ugf_hand, UGF_TOLERANCE),
    ]
    for name, row in MARGINS.items():
        label = row.removesuffix(", V")
        results.append(compare_volts(f"{label} from the .op against the sizing report, V", sim[name], margins[name], MARGIN_TOLERANCE_V))
    return results


def noise(report, xcheck, noise_output, limits):
    parts = noise_parts(report)
    gm = sim_figures(xcheck, "xcheck", NOISE_DEVICES.values())
    printed = sim_figures(noise_output, "noise", ("vn_10k_nv",), ranges=("vn_10k_nv",))["vn_10k_nv"]
    kt4 = 4 * BOLTZMANN * (corner_tt(limits)["temp"] + 273.15)
    flicker = thermal = 0.0
    for device, (area, flicker_wl, gamma) in parts.items():
        gain = (gm[NOISE_DEVICES[device]] / gm["gm1_us"]) ** 2
        flicker += 2 * gain * flicker_wl / area
        thermal += 2 * gain * kt4 * gamma / (gm[NOISE_DEVICES[device]] * 1e-6)
    total = math.sqrt(flicker + thermal) * 1e9
    print(
        f"input noise at 10 kHz by hand: flicker {math.sqrt(flicker) * 1e9:.1f}, thermal {math.sqrt(thermal) * 1e9:.1f}, "
        f"together {total:.1f} nV/rtHz (gm of M1, M4 and M10 from the .op)"
    )
    return [
        compare(f"{which} noise from the noise bench against the hand estimate, nV/rtHz", value, total, NOISE_TOLERANCE)
        for which, value in zip(("least", "greatest"), printed)
    ]


def damping(pm_deg):
    """The damping ratio of a two-pole loop with this phase margin, by bisection."""
    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))

    low, high = 1e-4, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < pm_deg else (low, middle)
    return (low + high) / 2


def overshoot_pct(pm_deg):
    zeta = damping(pm_deg)
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)) if zeta < 1 else 0.0


def compare_overshoot(margins, measured):
    """Pairs the least overshoot with the greatest phase margin, and the greatest with the least."""
    if margins[0] <= 0:
        raise Unreadable(f"a phase margin of {margins[0]} deg is an unstable loop, which has no overshoot")
    results = []
    for which, pm, value in zip(("least", "greatest"), reversed(margins), measured):
        expected = overshoot_pct(pm)
        tolerance = OVERSHOOT_TOLERANCE_PCT + expected / 4
        verdict = "ok" if abs(value - expected) <= tolerance else "FAIL"
        print(
            f"{which} overshoot of the small step: {value:.2f}% against {expected:.2f}% for a two-pole loop of "
            f"{pm:.1f} deg (damping {damping(pm):.2f}), within {tolerance:.1f} points: {verdict}"
        )
        results.append(verdict == "ok")
    return results


def overshoot(loop, xstep):
    margins = sim_figures(loop, "loop", ("pm_deg",), ranges=("pm_deg",))["pm_deg"]
    measured = sim_figures(xstep, "xstep", ("overshoot_pct",), ranges=("overshoot_pct",))["overshoot_pct"]
    return compare_overshoot(margins, measured)


def cmloop(cmloop_output, xcmstep):
    names = ("ugf_mhz", "pm_deg")
    loop = sim_figures(cmloop_output, "cmloop", names, ranges=names)
    names = ("cm_ugf_mhz", "cm_overshoot_pct")
    step = sim_figures(xcmstep, "xcmstep", names, ranges=names)
    results = [
        compare(f"{which} UGF of the common-mode loop against 1/(2 pi tau) of the common-mode step, MHz", value, expected, UGF_TOLERANCE)
        for which, value, expected in zip(("least", "greatest"), loop["ugf_mhz"], step["cm_ugf_mhz"])
    ]
    return results + compare_overshoot(loop["pm_deg"], step["cm_overshoot_pct"])


CHECKS = {"ugf": (ugf, 3), "noise": (noise, 4), "overshoot": (overshoot, 2), "cmloop": (cmloop, 2)}


def main(arguments):
    if not arguments or arguments[0] not in CHECKS or len(arguments) != CHECKS[arguments[0]][1] + 1:
        print(USAGE)
        return 2
    check, _ = CHECKS[arguments[0]]
    try:
        texts = []
        for path in arguments[1:]:
            with open(path) as file:
                texts.append(file.read())
        results = check(*texts)
    except (OSError, Unreadable, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"crosscheck {arguments[0]}: FAIL, unreadable input: {error}")
        return 1
    print(f"crosscheck {arguments[0]}: PASS" if all(results) else f"crosscheck {arguments[0]}: FAIL")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
