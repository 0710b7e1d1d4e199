import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import (  # noqa: E402
    CAP_MODELS,
    CELL,
    DEVICES,
    Refused,
    leaves,
    logical_lines,
    number,
    read_table,
    resolve,
    signoff_run,
    simulate,
    subcircuits,
)

MISMATCH_LIB = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")
KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
COEFFICIENTS = ("delvto", "factuo", "dw", "dl")
PARAMETERS = ("delvto", "factuo", "w", "l")
REFERENCE = "vbn_ref"
SLOPE_RANGE = (-1.1, -0.9)  # cmc - vbn_ref against the threshold of a device gated by vbn_ref

TRIM_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim.sp")
CODE = ("e16", 1)  # code 16: the trim bench's first trial, one unit pair from zero injection


class Device:
    def __init__(self, role, leaf):
        element = leaf.element
        self.name = "x" + role.lower()  # the sizing report's instance name
        self.instance = leaf.path
        self.model = element.model
        self.kind = KINDS[element.model]
        self.gate = leaf.nets[1]
        self.w = element_number(element, "w")
        self.l = element_number(element, "l")
        self.m = element_number(element, "m", "1")

    def steps(self, kit):
        """Each mismatch parameter as the kit's models draw it for this instance: nominal and one sigma away."""
        coefficient = kit[self.kind]
        area = math.sqrt(self.m * self.w * self.l * 1e12)
        return [
            ("delvto", 0.0, coefficient["delvto"] / area),
            ("factuo", 1.0, 1.0 + coefficient["factuo"] / area),
            ("w", self.w, self.w + coefficient["dw"]),
            ("l", self.l, self.l + coefficient["dl"]),
        ]

    def path(self):
        # the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits name their PSP instance after themselves
        return f"@n.xdut.{self.instance}.n{self.model}"


def element_number(element, key, default=None):
    if key not in element.params and default is None:
        raise Refused(f"{element.name} has no {key}")
    return number(element.params.get(key, default))


# INPUTS
def kit_coefficients(text):
    kit = {}
    for kind in KINDS.values():
        kit[kind] = {}
        for name in COEFFICIENTS:
            found = re.findall(rf"^\s*\.param\s+sg13g2_hv_{kind}_{name}_mm\s*=\s*(\S+)\s*$", text, re.M | re.I)
            if len(found) != 1:
                raise Refused(f"the kit's mismatch library has {len(found)} values of sg13g2_hv_{kind}_{name}_mm, not one")
            value = finite(found[0], f"sg13g2_hv_{kind}_{name}_mm = {found[0]} is not a number")
            if value <= 0:
                raise Refused(f"sg13g2_hv_{kind}_{name}_mm = {found[0]} is not a positive number")
            kit[kind][name] = value
    return kit


def devices(text, table):
    """The MOS devices of fdota, by their roles in the device table. Every other MOS device must be a dummy, with all
    four terminals on one net, and anything but a MOS device or a capacitor is refused."""
    circuits = subcircuits(logical_lines(text))
    listed = set(table.values())
    for leaf in leaves(circuits, CELL):
        model = leaf.element.model
        if model in KINDS:
            if leaf.path not in listed and not leaf.dummy():
                raise Refused(f"{leaf.name} is an sg13_hv MOS device of {CELL} with no role in {DEVICES}")
        elif model not in CAP_MODELS and leaf.element.kind != "c":
            line = leaf.element.written(leaf.name, leaf.element.nodes)
            raise Refused(f"{leaf.name} is neither an sg13_hv MOS device nor a capacitor: {line}")
    found = []
    for role, path in table.items():
        leaf = resolve(circuits, CELL, path)
        if leaf.element.model in KINDS:
            found.append(Device(role, leaf))
    if not found:
        raise Refused(f"{CELL} has no MOS device")
    return found


def trim_circuit(text):
    """The trim bench's circuit: every line after its title and before its control section."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(lines) < 2 or len(starts) != 1:
        raise Refused("the trim bench has no title line or no single .control section")
    circuit = lines[1 : starts[0]]
    if not any(line.startswith("xdut ") for line in circuit) or not any(line.startswith(f"{CODE[0]} ") for line in circuit):
        raise Refused(f"the trim bench has no xdut or no trim source {CODE[0]}")
    return "\n".join(circuit)


# SIMULATION
def opening(title, header, netlist, circuit, nodes=None):
    """The deck up to its first .op at code 16, with a .nodeset for each node given."""
    nodesets = [f".nodeset v({name})={voltage!r}" for name, voltage in sorted((nodes or {}).items())]
    return [
        f"fdota mismatch budget of cmc - vbn_ref: {title}",
        f".include {header}",
        f".include {netlist}",
        circuit,
        *nodesets,
        ".control",
        "set num_threads = 1",
        "option reltol = 1e-6 vntol = 1e-10",
        f"alter {CODE[0]} gain = {CODE[1]}",
        "op",
    ]


def nominal_deck(header, netlist, circuit):
    return "\n".join([*opening("the nominal operating point", header, netlist, circuit), "print all", ".endc", ".end", ""])


def finite(text, says):
    try:
        value = float(text)
    except ValueError:
        raise Refused(says)
    if not math.isfinite(value):
        raise Refused(says)
    return value


def node_voltages(output):
    """Every node voltage that 'print all' gave; the devices' internal nodes and branch currents are passed over."""
    nodes = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M):
        if "#" in name or "(" in name:
            continue
        nodes[name] = finite(value, f"ngspice printed {name} = {value}")
    if "xdut.cmc" not in nodes or f"xdut.{REFERENCE}" not in nodes:
        raise Refused(f"the nominal operating point has no xdut.cmc or no xdut.{REFERENCE}")
    return nodes


def deck(header, netlist, circuit, found, kit, nodes):
    # Each .op starts from the nominal solution, which saves the gmin stepping that a cold start needs.
    lines = [
        *opening("one sigma of each parameter of each device in turn", header, netlist, circuit, nodes),
        "let cm = 1000*(v(xdut.cmc)-v(xdut.vbn_ref))",
        "print cm",
        'set nominal = "$&cm"',
        "destroy all",
    ]
    for device in found:
        for parameter, nominal, shifted in device.steps(kit):
            lines += [
                f"alter {device.path()}[{parameter}] = {shifted!r}",
                "op",
                "let shift = 1000*(v(xdut.cmc)-v(xdut.vbn_ref))-$nominal",
                f"echo budget {device.name} {parameter} $&shift",
                "destroy all",
                f"alter {device.path()}[{parameter}] = {nominal!r}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shifts(output, found):
    """The nominal cmc - vbn_ref and each device's shift per parameter, in mV; each must be printed once."""
    nominal = re.findall(r"^cm\s*=\s*(\S+)\s*$", output, re.M)
    if len(nominal) != 1:
        raise Refused(f"ngspice printed {len(nominal)} nominal values of cmc - vbn_ref, not one")
    printed = {}
    for line in output.splitlines():
        if not line.startswith("budget"):
            continue
        words = line.split()
        if len(words) != 4:
            raise Refused(f"ngspice printed '{line.strip()}'")
        key = (words[1], words[2])
        if key in printed:
            raise Refused(f"ngspice printed the shift of {words[1]} {words[2]} twice")
        printed[key] = words[3]
    values = {}
    for device in found:
        for parameter in PARAMETERS:
            text = printed.pop((device.name, parameter), None)
            if text is None:
                raise Refused(f"ngspice printed no shift of {device.name} {parameter}")
            says = f"ngspice printed the shift of {device.name} {parameter} as {text}"
            values[(device.name, parameter)] = finite(text, says)
    if printed:
        raise Refused(f"ngspice printed a shift of {' '.join(sorted(printed)[0])}, which is no device of {CELL}")
    return finite(nominal[0], f"ngspice printed cm = {nominal[0]}"), values


def check_reference(found, values, kit):
    """A device gated by vbn_ref must move it one for one with its threshold; otherwise an alter missed its device."""
    gated = [device for device in found if device.gate == REFERENCE]
    if not gated:
        raise Refused(f"no device of {CELL} has its gate on {REFERENCE}")
    for device in gated:
        sigma_mv = 1000 * device.steps(kit)[0][2]
        slope = values[(device.name, "delvto")] / sigma_mv
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise Refused(
                f"the threshold of {device.name} moves cmc - vbn_ref by {slope:.3f} times itself, not between "
                f"{SLOPE_RANGE[0]} and {SLOPE_RANGE[1]}"
            )


def main():
    try:
        netlist, header, folder = signoff_run()
        if "SIGNOFF_CORNER" not in os.environ:
            raise Refused("SIGNOFF_CORNER is not set; signoff runs this bench")
        corner, pdk_root = os.environ["SIGNOFF_CORNER"], os.environ["PDK_ROOT"]
        with open(os.path.join(pdk_root, MISMATCH_LIB)) as file:
            kit = kit_coefficients(file.read())
        table = read_table(DEVICES)
        with open(netlist) as file:
            found = devices(file.read(), table)
        with open(TRIM_DECK) as file:
            circuit = trim_circuit(file.read())
        header, netlist = os.path.abspath(header), os.path.abspath(netlist)
        nodes = node_voltages(simulate(folder, "xbudget_op", nominal_deck(header, netlist, circuit)))
        nominal, values = shifts(simulate(folder, "xbudget", deck(header, netlist, circuit, found, kit, nodes)), found)
        check_reference(found, values, kit)
    except (Refused, OSError, ValueError) as error:
        print(f"xbudget: error: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "budget.tsv"), "w") as file:
        file.write("device\tparameter\tsigma\tshift_mv\n")
        for device in found:
            for parameter, nominal_value, shifted in device.steps(kit):
                sigma = shifted - nominal_value
                file.write(f"{device.name}\t{parameter}\t{sigma:.6g}\t{values[(device.name, parameter)]:.6g}\n")
    print(f"xbudget: {len(found)} devices at {corner}")
    print(f"cm_error_mv = {nominal:.6g}")
    total = 0.0
    for device in found:
        part = math.sqrt(sum(values[(device.name, parameter)] ** 2 for parameter in PARAMETERS))
        total += part * part
        print(f"{device.name}_mv = {part:.6g}")
    print(f"sigma_mv = {math.sqrt(total):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
