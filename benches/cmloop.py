import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import (  # noqa: E402
    CAP_MODELS,
    CELL,
    DEVICES,
    GROUND,
    MOS_MODELS,
    SCHEMATIC,
    Element,
    Refused,
    logical_lines,
    read_table,
    require,
    resolve,
    signoff_run,
    simulate,
    subcircuits,
    top,
)

NET = "cmc"
GATE_NET = "cmc_gate"
SINKS = ("M10", "M11")
WIDTH_TOLERANCE = 1e-3
FIGURES = ("cm_error_mv", "ugf_mhz", "pm_deg")
PHASES = 2


def on_net(node):
    node = node.lower()
    return node == NET or re.fullmatch(rf"{NET}__\d+", node) is not None


def passive(element):
    return element.model in CAP_MODELS or (element.model is None and element.kind in "cr")


def sink_width(schematic_text, table, source):
    """M10 plus M11, each found in the schematic at its path in the device table."""
    circuits = subcircuits(logical_lines(schematic_text))
    require(table, SINKS, source)
    width = 0.0
    for role in SINKS:
        leaf = resolve(circuits, CELL, table[role])
        if leaf.element.model not in MOS_MODELS:
            raise Refused(f"{role} at {table[role]} in the schematic is no MOS device")
        width += leaf.element.width()
    return width


# THE BREAK
class Break:
    def __init__(self, circuits):
        self.circuits = circuits
        self.names = set(circuits)
        self.seen = False
        self.gates = []  # (name, width)
        self.notes = []

    def reach(self, circuit, net, prefix):
        """The gates and the other terminals that a net of a subcircuit reaches, through its own instances."""
        gates, others = [], []
        for _, element in circuit.elements:
            touching = [index for index, node in enumerate(element.nodes) if node.lower() == net]
            if not touching:
                continue
            name = prefix + element.name
            if element.model in MOS_MODELS:
                if 1 in touching:
                    gates.append((name, element.width()))
                if touching != [1]:
                    others.append(name)
            elif element.model in self.circuits:
                if element.params:
                    raise Refused(f"{name} on {NET} has parameters, which the edit does not follow")
                inner = self.circuits[element.model]
                for index in touching:
                    found = self.reach(inner, inner.ports[index], name + ".")
                    gates += found[0]
                    others += found[1]
            elif passive(element):
                others.append(name)
            else:
                raise Refused(f"{name} on {NET} is neither a MOS device, a capacitor nor a resistor")
        return gates, others

    def edit(self, element, line):
        """The lines that stand for one element of fdota after the break."""
        touching = [index for index, node in enumerate(element.nodes) if on_net(node)]
        if not touching:
            return [line]
        self.seen = True
        if element.model in MOS_MODELS:
            if 1 not in touching:
                return [line]
            tokens = line.split()
            tokens[2] = GATE_NET
            self.gates.append((element.name, element.width()))
            return [" ".join(tokens)]
        if element.model in self.circuits:
            return self.descend(element, line, touching)
        if passive(element):
            return [line]
        raise Refused(f"{element.name} on {NET} is neither a MOS device, a capacitor nor a resistor")

    def descend(self, element, line, touching):
        """A port that reaches gates only moves to cmc_gate, and an instance with a port that reaches gates and
        other terminals is flattened one level."""
        if element.params:
            raise Refused(f"{element.name} on {NET} has parameters, which the edit does not follow")
        inner = self.circuits[element.model]
        reached = {index: self.reach(inner, inner.ports[index], element.name + ".") for index in touching}
        mixed = [inner.ports[index] for index, (gates, others) in reached.items() if gates and others]
        if mixed:
            self.notes.append(f"{element.name} flattened, its port {mixed[0]} reaches gates and other terminals")
            prefix = element.name.lower() + "."
            lines = []
            for _, part in inner.elements:
                lines += self.edit(*self.flattened(part, element, inner, prefix))
            return lines
        tokens = line.split()
        for index, (gates, others) in reached.items():
            if gates:
                tokens[1 + index] = GATE_NET
                self.gates += gates
                self.notes.append(f"{element.name} port {inner.ports[index]} on {GATE_NET}")
        return [" ".join(tokens)]

    def flattened(self, part, instance, inner, prefix):
        """An element of an instance written into fdota, named and netted as ngspice names them."""
        if part.kind not in "xcrl":
            raise Refused(f"{instance.name} cannot be flattened, its {part.name} is neither an instance, R, C nor L")
        ports = dict(zip(inner.ports, instance.nodes))
        nodes = []
        for node in part.nodes:
            node = node.lower()
            nodes.append(ports[node] if node in ports else node if node in GROUND else prefix + node)
        name = prefix + part.name.lower() if part.kind == "x" else f"{part.kind}.{prefix}{part.name.lower()}"
        line = part.written(name, nodes)
        return Element(line, self.names), line


def break_loop(netlist_text, expected_width):
    """Moves every gate on cmc and its pieces to cmc_gate, through the instances, and brings both nets out as ports."""
    lines = logical_lines(netlist_text)
    circuits = subcircuits(lines)
    cell = top(circuits, CELL)
    if NET in cell.ports or GATE_NET in cell.ports:
        raise Refused(f"{CELL} already has a port {NET} or {GATE_NET}")
    if any(node.lower() == GATE_NET for _, element in cell.elements for node in element.nodes):
        raise Refused(f"the netlist already has a net {GATE_NET}")

    edit = Break(circuits)
    elements = dict(cell.elements)
    body = []
    for index in range(cell.start + 1, cell.end):
        body += edit.edit(elements[index], lines[index]) if index in elements else [lines[index]]

    if not edit.seen:
        raise Refused(f"no element of {CELL} is on {NET}")
    if not edit.gates:
        raise Refused(f"no gate of {CELL} is on {NET}")
    width = sum(width for _, width in edit.gates)
    if abs(width - expected_width) > WIDTH_TOLERANCE * expected_width:
        raise Refused(
            f"the moved gates are {width * 1e6:.3f} um wide, the schematic's M10 and M11 {expected_width * 1e6:.3f} um"
        )
    edited = [*lines[: cell.start], f"{lines[cell.start]} {NET} {GATE_NET}", *body, *lines[cell.end :]]
    return "\n".join(edited) + "\n", edit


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


def expected_width(schematic, devices):
    with open(schematic) as file:
        text = file.read()
    return sink_width(text, read_table(devices), devices)


def report(edit):
    width = sum(width for _, width in edit.gates)
    print(f"cmloop: {len(edit.gates)} gates, {width * 1e6:.2f} um, moved from {NET} to {GATE_NET}")
    for note in edit.notes:
        print(f"cmloop: {note}")


def run(root, deck):
    netlist, header, folder = signoff_run()
    expected = expected_width(os.path.join(root, SCHEMATIC), os.path.join(root, DEVICES))
    with open(netlist) as file:
        text, edit = break_loop(file.read(), expected)
    with open(os.path.join(folder, "cells_broken.spice"), "w") as file:
        file.write(text)
    if os.path.abspath(header) != os.path.join(os.path.abspath(folder), "header.spice"):
        shutil.copy(header, os.path.join(folder, "header.spice"))
    with open(os.path.join(root, deck)) as file:
        values = figures(simulate(folder, "cmloop", file.read()))

    report(edit)
    for phase in range(PHASES):
        print(f"cmloop: phi{phase + 1} held")
        for name in FIGURES:
            print(f"{name} = {values[name][phase]:.6g}")


def main(argv):
    try:
        if len(argv) == 6 and argv[1] == "break":
            expected = expected_width(argv[3], argv[4])
            with open(argv[2]) as file:
                text, edit = break_loop(file.read(), expected)
            with open(argv[5], "w") as file:
                file.write(text)
            report(edit)
        elif len(argv) == 2 and argv[1] != "break":
            run(os.getcwd(), argv[1])
        else:
            raise Refused("usage: cmloop.py DECK, or cmloop.py break NETLIST SCHEMATIC DEVICES OUT")
    except (Refused, OSError) as error:
        print(f"cmloop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
