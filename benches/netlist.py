import os
import re
import subprocess
import sys

CELL = "fdota"
SCHEMATIC = os.path.join("views", "fdota.spice")
DEVICES = os.path.join("build", "fdota", "devices.tsv")
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CAP_MODELS = {"cap_cmim"}
OTHER_MODELS = {"rsil", "rppd", "rhigh", "ntap1", "ptap1", "dantenna", "dpantenna"}
GROUND = {"0", "gnd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
TABLE_HEADER = "role\tpath"
ROLE = re.compile(r"[A-Z][A-Z0-9_]*")
PATH = re.compile(r"[a-z0-9_]+(?:\.[a-z0-9_]+)*")


class Refused(Exception):
    pass


# LINES AND ELEMENTS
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


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] not in "*.;"


class Element:
    def __init__(self, line, subcircuits=()):
        tokens = re.sub(r"\s*=\s*", "=", line.strip()).split()
        self.name = tokens[0]
        self.kind = self.name[0].lower()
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
        self.tail = []  # the model or the value, as written
        if self.kind == "x":
            if len(positional) < 2:
                raise Refused(f"an instance with no model: {line.strip()}")
            self.nodes, self.model, self.tail = positional[:-1], positional[-1].lower(), positional[-1:]
            if self.model not in MOS_MODELS | CAP_MODELS | OTHER_MODELS | set(subcircuits):
                raise Refused(f"{self.name} is an instance of an unknown model {positional[-1]}")
        elif self.kind in "crl":
            if len(positional) != 3:
                raise Refused(f"a two-terminal element without two nodes and a value: {line.strip()}")
            self.nodes, self.model, self.tail = positional[:2], None, positional[2:]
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

    def written(self, name, nodes):
        """The element's line under another name and on other nodes."""
        params = [f"{key}={value}" for key, value in self.params.items()]
        return " ".join([name, *nodes, *self.tail, *params])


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


# SUBCIRCUITS
class Subcircuit:
    def __init__(self, name, ports, start):
        self.name = name
        self.ports = ports
        self.start = start
        self.end = None
        self.elements = []  # (line index, Element)
        self.by_name = {}

    def add(self, index, element):
        if element.name.lower() in self.by_name:
            raise Refused(f"{self.name} holds {element.name} twice")
        self.elements.append((index, element))
        self.by_name[element.name.lower()] = element


def subcircuits(lines):
    """Every .subckt of the netlist by its name in lower case; a nested or unclosed definition is refused."""
    names = subcircuit_names(lines)
    found, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if current is not None:
                raise Refused(f"{current.name} holds a .subckt before its .ends")
            if len(words) < 2:
                raise Refused("a .subckt line without a name")
            ports = [port.lower() for port in words[2:]]
            if any("=" in port or port == "params:" for port in ports):
                raise Refused(f"{words[1]} has parameters, which the reader does not follow")
            if len(set(ports)) != len(ports):
                raise Refused(f"{words[1]} names a port twice")
            current = Subcircuit(words[1].lower(), ports, index)
        elif word == ".ends":
            if current is None:
                raise Refused(f"an .ends outside any .subckt, at line {index + 1}")
            if len(words) > 1 and words[1].lower() != current.name:
                raise Refused(f"{current.name} is closed by .ends {words[1]}")
            if current.name in found:
                raise Refused(f"the netlist holds 2 definitions of {current.name}, not one")
            current.end = index
            found[current.name] = current
            current = None
        elif word == ".global":
            raise Refused("the netlist declares global nets, which the reader does not follow")
        elif current is not None and is_element(line):
            current.add(index, Element(line, names))
    if current is not None:
        raise Refused(f"{current.name} has no .ends of its own")

    # port counts and loops
    for circuit in found.values():
        for _, element in circuit.elements:
            if element.model in found and len(element.nodes) != len(found[element.model].ports):
                raise Refused(
                    f"{element.name} in {circuit.name} has {len(element.nodes)} nodes, "
                    f"but {element.model} has {len(found[element.model].ports)} ports"
                )
    for name in found:
        check_loops(found, name, [])
    return found


def check_loops(circuits, name, stack):
    if name in stack:
        raise Refused(f"{name} holds an instance of itself")
    for _, element in circuits[name].elements:
        if element.model in circuits:
            check_loops(circuits, element.model, stack + [name])


def top(circuits, cell):
    if cell not in circuits:
        raise Refused(f"the netlist holds 0 definitions of {cell}, not one")
    return circuits[cell]


def inner_nets(circuit, nets, prefix):
    """Maps a net of the instance's subcircuit to the cell's: a port to the instance's node, an inner net to PREFIX.NET."""
    ports = dict(zip(circuit.ports, nets))

    def mapped(net):
        net = net.lower()
        if net in ports:
            return ports[net]
        return net if net in GROUND else prefix + net

    return mapped


class Leaf:
    def __init__(self, element, path, name, nets):
        self.element = element
        self.path = path  # lower case, as in devices.tsv
        self.name = name  # instance names as written, for messages
        self.nets = nets  # terminal nets, as nets of the cell

    def dummy(self):
        return self.element.model in MOS_MODELS | CAP_MODELS and len(set(self.nets)) == 1


def resolve(circuits, cell, path):
    """The device at an instance path inside cell, with its terminal nets mapped up to the cell's nets."""
    circuit = top(circuits, cell)
    mapped = str.lower
    parts = path.split(".")
    for depth, part in enumerate(parts):
        element = circuit.by_name.get(part.lower())
        if element is None:
            raise Refused(f"{cell} holds no {path}")
        nets = [mapped(node) for node in element.nodes]
        if depth == len(parts) - 1:
            if element.model in circuits:
                raise Refused(f"{path} is an instance of {element.model}, not a device")
            return Leaf(element, path.lower(), path, nets)
        if element.model not in circuits:
            raise Refused(f"{path} passes through {element.name}, which is no instance of a subcircuit")
        if element.params:
            raise Refused(f"{path} passes through {element.name}, whose parameters the reader does not follow")
        circuit = circuits[element.model]
        mapped = inner_nets(circuit, nets, ".".join(parts[: depth + 1]).lower() + ".")


def leaves(circuits, cell):
    """Every device inside cell, through every level of instances."""

    def walk(circuit, mapped, path, name):
        for _, element in circuit.elements:
            nets = [mapped(node) for node in element.nodes]
            if element.model in circuits:
                if element.params:
                    raise Refused(f"{name}{element.name} has parameters, which the reader does not follow")
                inner = circuits[element.model]
                prefix = f"{path}{element.name.lower()}."
                yield from walk(inner, inner_nets(inner, nets, prefix), prefix, f"{name}{element.name}.")
            else:
                yield Leaf(element, path + element.name.lower(), name + element.name, nets)

    return walk(top(circuits, cell), str.lower, "", "")


# DEVICE TABLE
def device_table(text, source):
    """Role to instance path, in the table's order. Comments come before the header; every other line is a row."""
    table, paths, header = {}, set(), False
    for line_number, line in enumerate(text.splitlines(), 1):
        if not header:
            if line.startswith("#"):
                continue
            if line != TABLE_HEADER:
                raise Refused(f"{source} has no header 'role<TAB>path' at line {line_number}")
            header = True
            continue
        fields = line.split("\t")
        if len(fields) != 2 or not ROLE.fullmatch(fields[0]) or not PATH.fullmatch(fields[1]):
            raise Refused(f"{source} line {line_number} is not a role and a lower-case instance path: '{line}'")
        role, path = fields
        if role in table:
            raise Refused(f"{source} lists role {role} twice")
        if path in paths:
            raise Refused(f"{source} lists path {path} twice")
        table[role] = path
        paths.add(path)
    if not header:
        raise Refused(f"{source} has no header 'role<TAB>path'")
    return table


def read_table(path):
    with open(path) as file:
        return device_table(file.read(), path)


def require(table, roles, source):
    missing = [role for role in roles if role not in table]
    if missing:
        raise Refused(f"{source} has no role {', '.join(missing)}")


# NGSPICE
def spiceinit(pdk_root):
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {os.path.join(kit, m)}\n" for m in models)


def signoff_run():
    """The netlist, header and run folder that signoff hands a command bench. The folder gets a .spiceinit that loads
    the kit's compiled models, which the header's MOS models need even where the netlist has none."""
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise Refused(f"{missing.args[0]} is not set; signoff runs this bench")
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(spiceinit(pdk_root))
    return netlist, header, folder


def simulate(folder, name, text):
    """Writes NAME.sp into folder, runs it and keeps ngspice's output as NAME.out; a failed or erring run is refused."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as file:
        file.write(text)
    ngspice = os.environ.get("NGSPICE", "ngspice")
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"{name}.out")
    with open(log, "w") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Refused(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise Refused(f"ngspice reported an error; see {log}")
    return result.stdout


def main(argv):
    try:
        if len(argv) != 3:
            raise Refused("usage: netlist.py NETLIST DEVICES")
        with open(argv[1]) as file:
            circuits = subcircuits(logical_lines(file.read()))
        for role, path in read_table(argv[2]).items():
            leaf = resolve(circuits, CELL, path)
            print(f"{role}\t{path}\t{leaf.element.model or leaf.element.kind}\t{' '.join(leaf.nets)}")
    except (Refused, OSError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
