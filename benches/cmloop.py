import math
import os
import re
import shutil
import subprocess
import sys

CELL = "fdota"
NET = "cmc"
GATE_NET = "cmc_gate"
SINKS = ("xm10", "xm11")
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CAP_MODELS = {"cap_cmim"}
OTHER_MODELS = {"rsil", "rppd", "rhigh", "ntap1", "ptap1", "dantenna", "dpantenna"}
WIDTH_TOLERANCE = 1e-3
FIGURES = ("cm_error_mv", "ugf_mhz", "pm_deg")
PHASES = 2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Refused(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not found:
        raise Refused(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Refused("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def on_net(node):
    node = node.lower()
    return node == NET or re.fullmatch(rf"{NET}__\d+", node) is not None


class Element:
    def __init__(self, line, subcircuits=()):
        tokens = re.sub(r"\s*=\s*", "=", line.strip()).split()
        self.name = tokens[0]
        self.params = {}
        positional = []
        for token in tokens[1:]:
            key, equals, value = token.partition("=")
            if equals:
                if not key or not value:
                    raise Refused(f"garbled parameter '{token}' in: {line.strip()}")
                self.params[key.lower()] = value
            elif self.params:
                raise Refused(f"a node after the parameters in: {line.strip()}")
            else:
                positional.append(token)
        kind = self.name[0].lower()
        if kind == "x":
            if len(positional) < 2:
                raise Refused(f"an instance with no model: {line.strip()}")
            self.nodes, self.model = positional[:-1], positional[-1].lower()
            if self.model not in MOS_MODELS | CAP_MODELS | OTHER_MODELS | set(subcircuits):
                raise Refused(f"{self.name} is an instance of an unknown model {positional[-1]}")
        elif kind in "crl":
            if len(positional) != 3:
                raise Refused(f"a two-terminal element without two nodes and a value: {line.strip()}")
            self.nodes, self.model = positional[:2], None
            number(positional[2])
        else:
            self.nodes, self.model = positional, None
        if self.model in MOS_MODELS:
            if len(self.nodes) != 4:
                raise Refused(f"a MOS device without four nodes: {line.strip()}")
            self.width()
        if self.model in CAP_MODELS and len(self.nodes) != 2:
            raise Refused(f"a capacitor without two nodes: {line.strip()}")

    def width(self):
        if "w" not in self.params:
            raise Refused(f"{self.name} has no width")
        return number(self.params["w"]) * number(self.params.get("m", "1"))


def cell_body(lines, cell):
    """Index of the .subckt line of cell and of its .ends."""
    starts = [i for i, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"]
    mine = [i for i in starts if len(lines[i].split()) > 1 and lines[i].split()[1].lower() == cell]
    if len(mine) != 1:
        raise Refused(f"the netlist holds {len(mine)} definitions of {cell}, not one")
    for end in range(mine[0] + 1, len(lines)):
        word = lines[end].split()[0].lower() if lines[end].split() else ""
        if word == ".ends":
            return mine[0], end
        if word == ".subckt":
            break
    raise Refused(f"{cell} has no .ends of its own")


def subcircuit_names(lines):
    return {line.split()[1].lower() for line in lines if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] not in "*.;"


def sink_width(schematic_text):
    lines = logical_lines(schematic_text)
    start, end = cell_body(lines, CELL)
    found = {}
    for line in lines[start + 1 : end]:
        if is_element(line):
            element = Element(line)
            if element.name.lower() in SINKS:
                found[element.name.lower()] = element.width()
    missing = [name for name in SINKS if name not in found]
    if missing:
        raise Refused(f"the schematic has no {', '.join(missing)}")
    return sum(found.values())


def break_loop(netlist_text, expected_width):
    """Moves every gate on cmc and its pieces to cmc_gate and brings both nets out as ports."""
    lines = logical_lines(netlist_text)
    start, end = cell_body(lines, CELL)
    ports = [port.lower() for port in lines[start].split()[2:]]
    if NET in ports or GATE_NET in ports:
        raise Refused(f"{CELL} already has a port {NET} or {GATE_NET}")

    subcircuits = subcircuit_names(lines)
    moved, width, seen = 0, 0.0, False
    edited = list(lines)
    for index in range(start + 1, end):
        if not is_element(lines[index]):
            continue
        element = Element(lines[index], subcircuits)
        touching = [i for i, node in enumerate(element.nodes) if on_net(node)]
        if any(node.lower() == GATE_NET for node in element.nodes):
            raise Refused(f"the netlist already has a net {GATE_NET}")
        if not touching:
            continue
        seen = True
        if element.model in MOS_MODELS:
            if 1 in touching:
                tokens = lines[index].split()
                tokens[2] = GATE_NET
                edited[index] = " ".join(tokens)
                moved += 1
                width += element.width()
        elif element.model not in CAP_MODELS and element.name[0].lower() not in "cr":
            raise Refused(f"{element.name} on {NET} is neither a MOS device, a capacitor nor a resistor")

    if not seen:
        raise Refused(f"no element of {CELL} is on {NET}")
    if not moved:
        raise Refused(f"no gate of {CELL} is on {NET}")
    if abs(width - expected_width) > WIDTH_TOLERANCE * expected_width:
        raise Refused(
            f"the moved gates are {width * 1e6:.3f} um wide, the schematic's M10 and M11 {expected_width * 1e6:.3f} um"
        )
    edited[start] = f"{lines[start]} {NET} {GATE_NET}"
    return "\n".join(edited) + "\n", moved, width


def figures(output):
    values = {name: [] for name in FIGURES}
    for line in output.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found.group(1) in values:
            try:
                value = float(found.group(2))
            except ValueError:
                raise Refused(f"ngspice printed {line.strip()}")
            if not math.isfinite(value):
                raise Refused(f"ngspice printed {line.strip()}")
            values[found.group(1)].append(value)
    for name, printed in values.items():
        if len(printed) != PHASES:
            raise Refused(f"ngspice printed {len(printed)} values of {name}, not {PHASES}")
    return values


def spiceinit(pdk_root):
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {os.path.join(kit, m)}\n" for m in models)


def run(root, deck):
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise Refused(f"{missing.args[0]} is not set; signoff runs this bench")

    with open(os.path.join(root, "views", f"{CELL}.spice")) as file:
        expected = sink_width(file.read())
    with open(netlist) as file:
        text, moved, width = break_loop(file.read(), expected)
    with open(os.path.join(folder, "cells_broken.spice"), "w") as file:
        file.write(text)
    if os.path.abspath(header) != os.path.join(os.path.abspath(folder), "header.spice"):
        shutil.copy(header, os.path.join(folder, "header.spice"))
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(spiceinit(pdk_root))
    shutil.copy(os.path.join(root, deck), os.path.join(folder, "cmloop.sp"))

    ngspice = os.environ.get("NGSPICE", "ngspice")
    result = subprocess.run([ngspice, "-b", "cmloop.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "cmloop.out"), "w") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Refused(f"ngspice exited with {result.returncode}; see {folder}/cmloop.out")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise Refused(f"ngspice reported an error; see {folder}/cmloop.out")
    values = figures(result.stdout)

    print(f"cmloop: {moved} gates, {width * 1e6:.2f} um, moved from {NET} to {GATE_NET}")
    for phase in range(PHASES):
        print(f"cmloop: phi{phase + 1} held")
        for name in FIGURES:
            print(f"{name} = {values[name][phase]:.6g}")


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "break":
            with open(argv[3]) as file:
                expected = sink_width(file.read())
            with open(argv[2]) as file:
                text, moved, width = break_loop(file.read(), expected)
            with open(argv[4], "w") as file:
                file.write(text)
            print(f"cmloop: {moved} gates, {width * 1e6:.2f} um, moved from {NET} to {GATE_NET}")
        elif len(argv) == 2 and argv[1] != "break":
            run(os.getcwd(), argv[1])
        else:
            raise Refused("usage: cmloop.py DECK, or cmloop.py break NETLIST SCHEMATIC OUT")
    except (Refused, OSError) as error:
        print(f"cmloop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
