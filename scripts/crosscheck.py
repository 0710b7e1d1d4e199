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
    "mr10_margin_v": "XMR10 (replica M10): VDS - VDS,sat, V",
    "m3_margin_v": "M3: VDS - VDS,sat at vcm, V",
    "mr3_margin_v": "XMR3 (replica tail): VDS - VDS,sat at vcm, V",
}
NOISE_DEVICES = {"M1 (input pair)": "gm1_us", "M4 (folding source)": "gm4_us", "M10 (CMFB sink)": "gm10_us"}
TRIM_STEP_TOLERANCE = 0.2
TRIM_RESIDUAL_MARGIN_MV = 0.05  # beyond half a step
TRIM_EDGE_MV = 0.05  # the edge cases sit this far either side of vos_max
TRIM_EDGE_TOLERANCE_MV = 0.01
TRIM_FIXED_MV = {"plus_2mv": 2.0, "minus_2mv": -2.0}
DAC_STEP_TOLERANCE = 0.2
CM_TRIM_TOLERANCE_MV = 3.0
SLEW_TOLERANCE = 0.3
STEP_CINT_FF = 1000.0  # Cint and Cs of benches/step.sp, per side
STEP_CS_FF = 1000.0
CM_SHIFT_MV = 20.0  # the crosscheck runs the step bench with vcm_shift at -20 mV, 0 and +20 mV
CM_SHIFT_TOLERANCE_MV = 2.0
CMIM_AREA_FF_UM2 = 1.5  # the kit's cmim_caspec and cmim_cpspec
CMIM_PERIMETER_FF_UM = 0.04
CAPA_HAND_TOLERANCE = 0.02
CAPA_EXTRACTED_TOLERANCE = 0.1
BUDGET_DEVICE_TOLERANCE = 0.2
BUDGET_TOTAL_TOLERANCE = 0.1
BUDGET_FLOOR_MV = 0.002  # twice the last digit of the report's shares, for a share that it rounds to zero
BUDGET_CORNERS = ("tt", "ss", "ff")
USAGE = """usage: crosscheck.py ugf REPORT XCHECK LIMITS
       crosscheck.py noise REPORT XCHECK NOISE LIMITS
       crosscheck.py overshoot LOOP XSTEP
       crosscheck.py cmloop CMLOOP XCMSTEP
       crosscheck.py trim-offsets XTRIM LIMITS
       crosscheck.py trim XTRIM OFFSETS TRIM LIMITS
       crosscheck.py dac XTRIM DAC
       crosscheck.py slew REPORT XCHECK STEP LIMITS
       crosscheck.py cm-shift STEP
       crosscheck.py cm-trim TRIM STEP
       crosscheck.py capa REPORT XCAPA
       crosscheck.py budget REPORT XBUDGET_TT XBUDGET_SS XBUDGET_FF"""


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


def compare(name, measured, expected, tolerance, places=None):
    """With places, values and the error are printed to that many decimals, for bounds that four digits blur."""
    error = measured / expected - 1.0
    verdict = "ok" if abs(error) <= tolerance else "FAIL"
    value, percent = (".4g", "+.1f") if places is None else (f".{places}f", f"+.{places}f")
    print(
        f"{name}: {measured:{value}} against {expected:{value}}, {100 * error:{percent}}% (within {100 * tolerance:.0f}%): "
        f"{verdict}"
    )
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


# TRIM
def trim_step(xtrim):
    sim = sim_figures(xtrim, "xtrim", ("vout0_mv", "vout16_mv", "vout17_mv", "vout31_mv", "gm1_us", "iu_ua"))
    if sim["gm1_us"] <= 0 or sim["iu_ua"] <= 0:
        raise Unreadable("gm1 and the unit current must be positive")
    return sim, sim["vout17_mv"] - sim["vout16_mv"]


def trim_offsets(xtrim, limits):
    """The offset source of each case, in volts. The edge cases put the output at the end codes just inside and just
    past vos_max, from the outputs that xtrim printed there."""
    sim, delta = trim_step(xtrim)
    if delta <= 0:
        raise Unreadable(f"the step from code 16 to 17 is {delta:.4f} mV; raising the code must raise the output")
    vos_max = corner_tt(limits)["params"]["vos_max"] * 1e3
    offsets = dict(TRIM_FIXED_MV)
    offsets["steps_16_5"] = 16.5 * delta
    for name, past in (("inside", -TRIM_EDGE_MV), ("past", TRIM_EDGE_MV)):
        offsets[f"{name}_high"] = vos_max + past - sim["vout0_mv"]
        offsets[f"{name}_low"] = -(vos_max + past) - sim["vout31_mv"]
    for name, millivolts in offsets.items():
        print(f"{name} {millivolts * 1e-3:.6e}")
    return []


def swept_runs(text, bench, parameter, names, ranges=()):
    """The figures of each 'BENCH tt PARAMETER=V:' line that signoff sim --at prints, by V in mV."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} tt {parameter}=([^:]+):", line)
        if not match:
            continue
        try:
            volts = float(match.group(1))
        except ValueError:
            raise Unreadable(f"'{match.group(1)}' is not a value of {parameter}")
        runs[round(volts * 1e3, 6)] = sim_figures(line.replace(match.group(0), f"{bench} tt:", 1), bench, names, ranges)
    return runs


def trim_runs(text):
    return swept_runs(text, "trim", "vos_in", ("vos_before_mv", "code", "vos_after_mv", "trim_ok"))


def trim(xtrim, offsets, trim_output, limits):
    sim, delta = trim_step(xtrim)
    vos_max = corner_tt(limits)["params"]["vos_max"] * 1e3
    hand = 2 * sim["iu_ua"] / sim["gm1_us"] * 1e3
    results = [compare("trim step from code 16 to 17 against 2 Iu/gm1, mV", delta, hand, TRIM_STEP_TOLERANCE)]
    cases = {}
    for line in offsets.splitlines():
        name, _, volts = line.partition(" ")
        try:
            cases[name] = round(float(volts) * 1e3, 6)
        except ValueError:
            raise Unreadable(f"'{line}' is not a case and its offset")
    expected = {*TRIM_FIXED_MV, "steps_16_5", "inside_high", "past_high", "inside_low", "past_low"}
    if set(cases) != expected:
        raise Unreadable(f"the offsets name {sorted(cases)}, not {sorted(expected)}")
    runs = trim_runs(trim_output)
    for name, millivolts in cases.items():
        if millivolts not in runs:
            raise Unreadable(f"no trim run with vos_in of {millivolts} mV ({name})")

    def verdict(name, ok, says):
        print(f"trim {name}: {says}: {'ok' if ok else 'FAIL'}")
        results.append(ok)

    for name in TRIM_FIXED_MV:
        run = runs[cases[name]]
        code = min(range(32), key=lambda c: abs(run["vos_before_mv"] + delta * (c - 15.5)))
        verdict(name, run["code"] == code, f"code {run['code']:.0f} against {code} by hand from {run['vos_before_mv']:+.3f} mV")
        bound = delta / 2 + TRIM_RESIDUAL_MARGIN_MV
        verdict(name, abs(run["vos_after_mv"]) <= bound, f"|vos_after| {abs(run['vos_after_mv']):.3f} mV, at most {bound:.3f}")

    run = runs[cases["steps_16_5"]]
    ok = run["code"] == 0 and abs(run["vos_after_mv"] - delta) <= TRIM_RESIDUAL_MARGIN_MV
    verdict("steps_16_5", ok, f"code {run['code']:.0f} and vos_after {run['vos_after_mv']:+.3f} mV against 0 and one step, {delta:.3f}")
    verdict("steps_16_5", run["trim_ok"] == float(delta <= vos_max), f"trim_ok {run['trim_ok']:.0f} with one step against {vos_max} mV")

    for name, code, sign, passes in (
        ("inside_high", 0, 1, 1.0),
        ("past_high", 0, 1, 0.0),
        ("inside_low", 31, -1, 1.0),
        ("past_low", 31, -1, 0.0),
    ):
        run = runs[cases[name]]
        aim = sign * (vos_max - TRIM_EDGE_MV if passes else vos_max + TRIM_EDGE_MV)
        ok = run["code"] == code and abs(run["vos_after_mv"] - aim) <= TRIM_EDGE_TOLERANCE_MV and run["trim_ok"] == passes
        verdict(name, ok, f"code {run['code']:.0f}, vos_after {run['vos_after_mv']:+.3f} mV, trim_ok {run['trim_ok']:.0f} against {code}, {aim:+.3f} and {passes:.0f}")
    return results


def dac(xtrim, dac_output):
    sim, _ = trim_step(xtrim)
    step = sim_figures(dac_output, "dac", ("step_mv",))["step_mv"]
    hand = 2 * sim["iu_ua"] / sim["gm1_us"] * 1e3
    return [compare("mean step of the dac bench against 2 Iu/gm1, mV", step, hand, DAC_STEP_TOLERANCE)]


# STEP
def step_runs(text):
    """The step runs by vcm_shift in mV; each figure is a (least, greatest) pair."""
    names = ("cm_error_mv", "slew_v_us")
    runs = swept_runs(text, "step", "vcm_shift", names, ranges=names)
    for millivolts in (-CM_SHIFT_MV, 0.0, CM_SHIFT_MV):
        if millivolts not in runs:
            raise Unreadable(f"no step run with vcm_shift of {millivolts:+.0f} mV")
    return runs


def slew(report, xcheck, step_output, limits):
    """Both edges against Itail / CL. CL per side is cload, Cc and Cs of the CMFB in phi2, and Cint in series with
    the bench's Cs and the input device's gate, since the summing node moves while the block slews."""
    _, capacitors, _ = report_figures(report)
    sim = sim_figures(xcheck, "xcheck", ("itail_ua", "cgg1_ff"))
    if sim["itail_ua"] <= 0:
        raise Unreadable(f"a tail current of {sim['itail_ua']} uA")
    feedback = STEP_CINT_FF * (STEP_CS_FF + sim["cgg1_ff"]) / (STEP_CINT_FF + STEP_CS_FF + sim["cgg1_ff"])
    load = corner_tt(limits)["params"]["cload"] * 1e15 + capacitors + feedback
    hand = sim["itail_ua"] * 1e-6 / (load * 1e-15) / 1e6
    print(f"load per output while slewing: {load:.0f} fF (cload, Cc and Cs, and Cint in series with Cs and the gate, {feedback:.0f} fF)")
    edges = step_runs(step_output)[0.0]["slew_v_us"]
    return [
        compare(f"{which} slew of the two edges against Itail/CL, V/us", value, hand, SLEW_TOLERANCE)
        for which, value in zip(("least", "greatest"), edges)
    ]


def cm_shift(step_output):
    """With the block's vcm moved by +20 mV, each signed error e moves to e + 20 mV, so printed errors of one sign s
    read |e| + 20 under the shift of sign s and 20 - |e| under the other. The check asks both ends of the printed
    range to do so, for one sign."""
    runs = step_runs(step_output)
    zero, plus, minus = (runs[m]["cm_error_mv"] for m in (0.0, CM_SHIFT_MV, -CM_SHIFT_MV))
    grown = (zero[0] + CM_SHIFT_MV, zero[1] + CM_SHIFT_MV)
    shrunk = (CM_SHIFT_MV - zero[1], CM_SHIFT_MV - zero[0])
    results = []
    for sign, along, against in (("above", plus, minus), ("below", minus, plus)):
        errors = [a - b for a, b in zip((*along, *against), (*grown, *shrunk))]
        results.append((max(map(abs, errors)), sign, along, against))
    worst, sign, along, against = min(results)
    verdict = "ok" if worst <= CM_SHIFT_TOLERANCE_MV else "FAIL"
    print(
        f"cm_error with the block's vcm moved by {CM_SHIFT_MV:.0f} mV: {zero[0]:.3f}..{zero[1]:.3f} mV at 0, "
        f"{along[0]:.3f}..{along[1]:.3f} mV with the shift on the outputs' side ({sign} vcm) against {grown[0]:.3f}..{grown[1]:.3f}, "
        f"{against[0]:.3f}..{against[1]:.3f} mV the other way against {shrunk[0]:.3f}..{shrunk[1]:.3f}, "
        f"within {CM_SHIFT_TOLERANCE_MV:.0f} mV: {verdict}"
    )
    return [verdict == "ok"]


def cm_trim(trim_output, step_output):
    """cmc - vbn_ref at the nominal trim bench's .op against the output common-mode error at the end of phi2 in the
    step bench, where Cs and Cc share their charge, so that in steady state the two are equal."""
    reference = sim_figures(trim_output, "trim", ("cm_error_mv",))["cm_error_mv"]
    runs = swept_runs(step_output, "step", "vcm_shift", ("cm_phi2",), ranges=("cm_phi2",))
    if 0.0 not in runs:
        raise Unreadable("no step run with vcm_shift of 0 mV")
    results = []
    for which, value in zip(("least", "greatest"), runs[0.0]["cm_phi2"]):
        verdict = "ok" if abs(value - reference) <= CM_TRIM_TOLERANCE_MV else "FAIL"
        print(
            f"{which} output common-mode error at the end of phi2 in the step bench: {value:+.3f} mV against "
            f"cmc - vbn_ref of the trim bench, {reference:+.3f} mV (within {CM_TRIM_TOLERANCE_MV:.0f} mV): {verdict}"
        )
        results.append(verdict == "ok")
    return results


# CAPA
def capa_report(text):
    """cap_typ in fF of each capacitor in the table of a capa report, by name."""
    lines = text.splitlines()
    headers = [i for i, line in enumerate(lines) if line.startswith("| Capacitor |")]
    if len(headers) != 1:
        raise Unreadable("the capa report has no single table of capacitors")
    columns = [cell.strip() for cell in lines[headers[0]].strip().strip("|").split("|")]
    if columns[:3] != ["Capacitor", "Top plate", "Bottom plate"] or "cap_typ, fF" not in columns:
        raise Unreadable("the capa report's table has no capacitor, plates and cap_typ columns")
    typical = columns.index("cap_typ, fF")
    values = {}
    for line in lines[headers[0] + 2 :]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(columns):
            raise Unreadable(f"the row '{line}' has {len(cells)} columns, not {len(columns)}")
        name = cells[0]
        if cells[1:3] != [f"{name}_top", f"{name}_bot"]:
            raise Unreadable(f"the row '{line}' does not lie between {name}_top and {name}_bot")
        try:
            value = float(cells[typical])
        except ValueError:
            raise Unreadable(f"the row '{line}' has no number for cap_typ")
        if name in values or not math.isfinite(value) or value <= 0:
            raise Unreadable(f"the row '{line}' repeats a capacitor or has no positive cap_typ")
        values[name] = value
    if not values:
        raise Unreadable("the capa report's table has no rows")
    return values


def capa(report, xcapa):
    """Each capacitor's cap_typ in the report against the kit's coefficients times the MIM that xcapa found in the
    extracted netlist, and against the capacitance that xcapa measured there with the wiring."""
    typical = capa_report(report)
    names = [f"{capacitor}_{figure}" for capacitor in typical for figure in ("ff", "area_um2", "perimeter_um")]
    sim = sim_figures(xcapa, "xcapa", names)
    line = next(line for line in xcapa.splitlines() if line.startswith("xcapa tt:"))
    extra = sorted(set(re.findall(r"[:,]\s*(\w+)_ff=", line)) - set(typical))
    if extra:
        raise Unreadable(f"xcapa measured {', '.join(extra)}, which the report does not hold")
    for name in names:
        if sim[name] <= 0:
            raise Unreadable(f"xcapa printed {name} = {sim[name]}")

    results = []
    for capacitor, expected in typical.items():
        area, perimeter = sim[f"{capacitor}_area_um2"], sim[f"{capacitor}_perimeter_um"]
        hand = CMIM_AREA_FF_UM2 * area + CMIM_PERIMETER_FF_UM * perimeter
        says = f"{capacitor} by hand from {area:.2f} um2 and {perimeter:.2f} um of extracted MIM against the report's cap_typ, fF"
        results.append(compare(says, hand, expected, CAPA_HAND_TOLERANCE, places=2))
        says = f"{capacitor} from the AC current of the extracted cell against the report's cap_typ, fF"
        results.append(compare(says, sim[f"{capacitor}_ff"], expected, CAPA_EXTRACTED_TOLERANCE, places=2))
    return results


def budget_report(text):
    """The sizing report's share of each instance in sigma(cmc - vbn_ref) and their root sum of squares, by corner."""
    section = re.search(r"^## Spread of cmc - vbn_ref\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not section:
        raise Unreadable("the sizing report has no section 'Spread of cmc - vbn_ref'")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or [cell.strip() for cell in rows[0].strip("|").split("|")][:2] != ["Instance", "Role"]:
        raise Unreadable("the spread of cmc - vbn_ref has no table of instances")
    corners = [cell.strip() for cell in rows[0].strip("|").split("|")][2:]
    if sorted(corners) != sorted(BUDGET_CORNERS):
        raise Unreadable(f"the spread of cmc - vbn_ref is given at {', '.join(corners)}, not at {', '.join(BUDGET_CORNERS)}")
    parts = {corner: {} for corner in corners}
    totals = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) != 2 + len(corners):
            raise Unreadable(f"'{row}' is not a row of the spread table")
        try:
            values = [float(cell) for cell in cells[2:]]
        except ValueError:
            raise Unreadable(f"'{row}' is not a row of numbers")
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise Unreadable(f"'{row}' is not a row of sigmas")
        for corner, value in zip(corners, values):
            if cells[0].startswith("root sum of squares"):
                totals[corner] = value
            elif cells[0].lower() in parts[corner]:
                raise Unreadable(f"the spread of cmc - vbn_ref lists {cells[0]} twice")
            else:
                parts[corner][cells[0].lower()] = value
    if not totals or not parts[corners[0]]:
        raise Unreadable("the spread of cmc - vbn_ref has no instances or no root sum of squares")
    return parts, totals


def budget_log(text):
    """The corner and the figures of one run of benches/xbudget.py."""
    corner = re.findall(r"^xbudget: \d+ devices at (\w+)$", text, re.M)
    if len(corner) != 1:
        raise Unreadable("the xbudget log does not name its corner once")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name in figures:
            raise Unreadable(f"the xbudget log at {corner[0]} prints {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise Unreadable(f"the xbudget log at {corner[0]} prints {name} = {value}")
        if not math.isfinite(figures[name]):
            raise Unreadable(f"the xbudget log at {corner[0]} prints {name} = {value}")
    if "sigma_mv" not in figures:
        raise Unreadable(f"the xbudget log at {corner[0]} has no sigma_mv")
    return corner[0], figures


def compare_share(name, measured, expected, tolerance):
    if expected > 0:
        return compare(name, measured, expected, tolerance, places=3)
    verdict = "ok" if abs(measured) <= BUDGET_FLOOR_MV else "FAIL"
    print(f"{name}: {measured:.3f} against a share that the report rounds to zero (within {BUDGET_FLOOR_MV} mV): {verdict}")
    return verdict == "ok"


def budget(report, *logs):
    parts, totals = budget_report(report)
    runs = {}
    for text in logs:
        corner, figures = budget_log(text)
        if corner in runs:
            raise Unreadable(f"two xbudget logs are at {corner}")
        runs[corner] = figures
    results = []
    for corner in BUDGET_CORNERS:
        if corner not in runs:
            raise Unreadable(f"no xbudget log is at {corner}")
        for device, predicted in parts[corner].items():
            if f"{device}_mv" not in runs[corner]:
                raise Unreadable(f"the xbudget run at {corner} printed no {device}_mv")
            says = f"{device} at {corner}: its share of sigma(cmc - vbn_ref) in xbudget against the sizing report, mV"
            results.append(compare_share(says, runs[corner][f"{device}_mv"], predicted, BUDGET_DEVICE_TOLERANCE))
        says = f"sigma(cmc - vbn_ref) at {corner}: every device in xbudget against the sizing report's sum, mV"
        results.append(compare_share(says, runs[corner]["sigma_mv"], totals[corner], BUDGET_TOTAL_TOLERANCE))
    return results


CHECKS = {
    "ugf": (ugf, 3),
    "noise": (noise, 4),
    "overshoot": (overshoot, 2),
    "cmloop": (cmloop, 2),
    "trim-offsets": (trim_offsets, 2),
    "trim": (trim, 4),
    "dac": (dac, 2),
    "slew": (slew, 4),
    "cm-shift": (cm_shift, 1),
    "cm-trim": (cm_trim, 2),
    "capa": (capa, 2),
    "budget": (budget, 4),
}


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
    if arguments[0] == "trim-offsets":
        return 0
    print(f"crosscheck {arguments[0]}: PASS" if all(results) else f"crosscheck {arguments[0]}: FAIL")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
