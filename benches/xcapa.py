import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import Element, Refused, cell_body, is_element, logical_lines, number, signoff_run  # noqa: E402

CELL = "cmfb_caps"
MODEL = "cap_cmim"
FREQUENCY = 1e6


# NETLIST
def cell(text):
    """The cell's ports and elements; anything but a capacitor, a resistor or an instance is refused."""
    lines = logical_lines(text)
    start, end = cell_body(lines, CELL)
    ports = [port.lower() for port in lines[start].split()[2:] if "=" not in port]
    elements = []
    for line in filter(is_element, lines[start + 1 : end]):
        element = Element(line)
        if element.name[0].lower() not in "xcr":
            raise Refused(f"not a capacitor, resistor or instance: {line.strip()}")
        elements.append(element)
    return ports, elements


def pairs(ports):
    names = [port.removesuffix("_top") for port in ports if port.endswith("_top")]
    bottoms = [port.removesuffix("_bot") for port in ports if port.endswith("_bot")]
    unpaired = sorted(set(names) ^ set(bottoms))
    if unpaired:
        raise Refused(f"{CELL} has no pair of ports NAME_top and NAME_bot for {', '.join(unpaired)}")
    if not names:
        raise Refused(f"{CELL} has no ports NAME_top and NAME_bot")
    return names


def drawn(elements, name):
    """MIM area in um2 and perimeter in um of the devices between the two plates."""
    area = perimeter = 0.0
    found = 0
    for element in elements:
        if element.model != MODEL:
            continue
        if "w" not in element.params or "l" not in element.params:
            raise Refused(f"{element.name} is a {MODEL} without w and l")
        if {node.lower() for node in element.nodes} != {f"{name}_top", f"{name}_bot"}:
            continue
        width, length = number(element.params["w"]) * 1e6, number(element.params["l"]) * 1e6
        count = number(element.params.get("m", "1"))
        area += count * width * length
        perimeter += count * 2 * (width + length)
        found += 1
    if not found:
        raise Refused(f"no {MODEL} lies between {name}_top and {name}_bot")
    return area, perimeter


# SIMULATION
def deck(name, ports, header, netlist):
    sources = [f"v{port} {port} 0 dc 0" + (" ac 1" if port == f"{name}_top" else "") for port in ports]
    return "\n".join(
        [
            f"xcapa {name}: 1 V AC on {name}_top, current into {name}_bot",
            f".include {header}",
            f".include {netlist}",
            *sources,
            f"xdut {' '.join(ports)} {CELL}",
            ".control",
            "set num_threads = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let cap_ff = 1e15 * mag(i(v{name}_bot)) / (2 * pi * {FREQUENCY:g})",
            "print cap_ff",
            ".endc",
            ".end",
            "",
        ]
    )


def measure(name, ports, header, netlist, folder):
    with open(os.path.join(folder, f"xcapa_{name}.sp"), "w") as file:
        file.write(deck(name, ports, header, netlist))
    ngspice = os.environ.get("NGSPICE", "ngspice")
    result = subprocess.run([ngspice, "-b", f"xcapa_{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = os.path.join(folder, f"xcapa_{name}.out")
    with open(log, "w") as file:
        file.write(output)
    if result.returncode != 0:
        raise Refused(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"^\s*error", output, re.M | re.I):
        raise Refused(f"ngspice reported an error; see {log}")
    printed = re.findall(r"^cap_ff\s*=\s*(\S+)\s*$", result.stdout, re.M)
    if len(printed) != 1:
        raise Refused(f"ngspice printed {len(printed)} values of cap_ff, not one; see {log}")
    value = float(printed[0])
    if not math.isfinite(value) or value <= 0:
        raise Refused(f"ngspice printed cap_ff = {printed[0]}; see {log}")
    return value


def main():
    try:
        netlist, header, folder = signoff_run()
        with open(netlist) as file:
            ports, elements = cell(file.read())
        names = pairs(ports)
        sizes = {name: drawn(elements, name) for name in names}

        values = {name: measure(name, ports, os.path.abspath(header), os.path.abspath(netlist), folder) for name in names}
    except (Refused, OSError, ValueError) as error:
        print(f"xcapa: error: {error}", file=sys.stderr)
        return 1

    for name in names:
        area, perimeter = sizes[name]
        print(f"{name}_ff = {values[name]:.6g}")
        print(f"{name}_area_um2 = {area:.6g}")
        print(f"{name}_perimeter_um = {perimeter:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
