import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import (  # noqa: E402
    CELL,
    DEVICES,
    Refused,
    logical_lines,
    read_table,
    require,
    resolve,
    signoff_run,
    simulate,
    subcircuits,
)

PLACEHOLDER = re.compile(r"<<([A-Z][A-Z0-9_]*)>>")
LOOKUP = re.compile(r"<<([A-Z][A-Z0-9_]*)>>\.n(\w+)")  # the kit's MOS subcircuits name their PSP instance n + model
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def filled(deck, table, circuits):
    """The deck with each <<ROLE>> replaced by the role's instance path in fdota."""
    roles = list(dict.fromkeys(PLACEHOLDER.findall(deck)))
    require(table, roles, DEVICES)
    leaves = {role: resolve(circuits, CELL, table[role]) for role in roles}
    for role, model in LOOKUP.findall(deck):
        element = leaves[role].element
        if element.model != model.lower():
            kind = f"an instance of {element.model}" if element.model else f"a {element.kind.upper()} element"
            raise Refused(f"the deck reads {role} as n{model}, but {table[role]} is {kind}")

    text = PLACEHOLDER.sub(lambda found: table[found.group(1)], deck)
    for number, line in enumerate(text.splitlines(), 1):
        if "<<" in line or ">>" in line:
            raise Refused(f"line {number} of the deck holds a placeholder that is not <<ROLE>>: {line.strip()}")
    return text


def figures(output):
    printed = []
    for line in output.splitlines():
        found = FIGURE.fullmatch(line)
        if found:
            printed.append(f"{found.group(1)} = {found.group(2)}")
    if not printed:
        raise Refused("ngspice printed no figure")
    return printed


def run(deck_path):
    netlist, header, folder = signoff_run()
    with open(deck_path) as file:
        deck = file.read()
    table = read_table(DEVICES)
    with open(netlist) as file:
        circuits = subcircuits(logical_lines(file.read()))
    lines = filled(deck, table, circuits).splitlines()
    if not lines:
        raise Refused(f"{deck_path} is empty")

    # The includes go below the title line, which ngspice never reads as a statement.
    text = "\n".join([lines[0], f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}", *lines[1:]])
    name = os.path.splitext(os.path.basename(deck_path))[0]
    return figures(simulate(folder, name, text + "\n"))


def main(argv):
    try:
        if len(argv) != 2:
            raise Refused("usage: named.py DECK")
        printed = run(argv[1])
    except (Refused, OSError) as error:
        print(f"named: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
