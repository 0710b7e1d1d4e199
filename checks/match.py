import argparse
import json
import math
import re
import sys
from collections import defaultdict
from decimal import Decimal, DecimalException

LIMIT_RELATIVE = 0.02  # of the larger total
LIMIT_FF = 1.0  # floor of the bound

# Values are summed as decimals, so that a pair exactly on its bound is judged on the digits of the netlist and not
# on binary rounding.
SCALE = {
    "t": "1e12",
    "g": "1e9",
    "meg": "1e6",
    "k": "1e3",
    "m": "1e-3",
    "u": "1e-6",
    "n": "1e-9",
    "p": "1e-12",
    "f": "1e-15",
    "a": "1e-18",
}
# A unit F is taken only after a scale suffix (1.2fF), because a bare F is femto to SPICE.
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpfa])f?)?")
FEMTO = Decimal("1e15")


class Failed(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"match: FAIL {message}")
        sys.exit(2)


def farads(text, where):
    found = VALUE.fullmatch(text.lower())
    if not found:
        raise Failed(f"{where}: '{text}' is not a capacitance")
    try:
        value = Decimal(found.group(1)) * Decimal(SCALE.get(found.group(2), "1"))
    except DecimalException:
        value = None
    if value is None or not math.isfinite(float(value)) or value < 0:
        raise Failed(f"{where}: '{text}' is not a finite capacitance of zero or more")
    return value


def logical_lines(text, path):
    """Lines with their continuations joined, each with the number of its first line; comments and blanks dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Failed(f"{path} line {number}: a continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def read_netlist(path):
    try:
        with open(path) as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failed(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    cell = None
    ended = False
    capacitors = []
    outside = []
    for number, line in logical_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path} line {number}"
        if keyword == ".subckt":
            if cell:
                raise Failed(f"{where}: a second .subckt, but the check reads a flat netlist of one cell")
            if len(words) < 2:
                raise Failed(f"{where}: a .subckt without a name")
            cell = words[1]
        elif keyword == ".ends":
            if not cell or ended:
                raise Failed(f"{where}: .ends without a .subckt")
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise Failed(f"{where}: .ends {words[1]} closes .subckt {cell}")
            ended = True
        elif keyword[0] == "c":
            if not cell or ended:
                outside.append(f"{where}: capacitor {words[0]} outside the .subckt")
            if len(words) != 4:
                raise Failed(f"{where}: capacitor {words[0]} does not have exactly two nets and one value")
            capacitors.append((words[1].lower(), words[2].lower(), farads(words[3], where)))

    if not cell:
        raise Failed(f"{path} has no .subckt line")
    if not ended:
        raise Failed(f"{path} has no .ends for {cell}")
    if outside:
        raise Failed(outside[0])
    return cell, capacitors


def read_pairs(path):
    try:
        with open(path) as file:
            placement = json.load(file)
    except (OSError, UnicodeDecodeError) as error:
        raise Failed(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    except json.JSONDecodeError as error:
        raise Failed(f"{path} is not JSON: {error}")

    if not isinstance(placement, dict) or "pairs" not in placement:
        raise Failed(f"{path} has no pairs")
    pairs = placement["pairs"]
    if not isinstance(pairs, list) or not pairs:
        raise Failed(f"{path} has no pairs, only {json.dumps(pairs)}")
    for pair in pairs:
        named = isinstance(pair, list) and len(pair) == 2
        if not named or not all(isinstance(net, str) and net and net.split() == [net] for net in pair):
            raise Failed(f"{path} has a malformed pair {json.dumps(pair)}; a pair is [p net, n net]")
        if pair[0].lower() == pair[1].lower():
            raise Failed(f"{path} has a pair that names {pair[0]} twice")

    # A neighbour on one side is matched with its partner on the other, so a net must have one partner.
    partners = {}
    for pair in pairs:
        for net, partner in (pair, pair[::-1]):
            known = partners.setdefault(net.lower(), partner.lower())
            if known != partner.lower():
                raise Failed(f"{path} pairs {net} with both {known} and {partner}")
    for net in partners:
        for other in partners:
            if other != net and on_net(other, net):
                raise Failed(f"{path} has a pair net {other} that would be taken for a piece of {net}")
    return pairs, partners


def on_net(terminal, net):
    return terminal == net or terminal.startswith(net + "__")


def total(net, capacitors):
    """The capacitance on net and its pieces in F, or None where no capacitor touches them."""
    net = net.lower()
    found = False
    value = Decimal(0)
    for first, second, farad in capacitors:
        first_on, second_on = on_net(first, net), on_net(second, net)
        found = found or first_on or second_on

        # Both plates of a capacitor between two pieces of the net sit on the net, so it adds nothing.
        if first_on != second_on:
            value += farad
    return value if found else None


def net_of(terminal, pair_nets):
    """The net that a capacitor terminal is on: a pair net that it is a piece of, or the name before any __."""
    for net in pair_nets:
        if on_net(terminal, net):
            return net
    return terminal.split("__", 1)[0]


def couplings(capacitors, pair_nets):
    """The capacitance between every two nets in F, pieces added up on both ends, looked up from either net."""
    between = defaultdict(lambda: defaultdict(Decimal))
    for first, second, farad in capacitors:
        first, second = net_of(first, pair_nets), net_of(second, pair_nets)
        if first != second:
            between[first][second] += farad
            between[second][first] += farad
    return between


def compare(p_value, n_value):
    larger = max(p_value, n_value)
    difference = abs(p_value - n_value)
    bound = max(Decimal(str(LIMIT_RELATIVE)) * larger, Decimal(str(LIMIT_FF)))
    share = 100 * difference / larger if larger else Decimal(0)
    return difference, bound, share, difference <= bound


def judge_neighbours(p_net, n_net, between, partners):
    """One line per neighbour that misses and one for the worst neighbour, and whether any missed."""
    p, n = p_net.lower(), n_net.lower()

    # A net that couples to neither side still counts where its partner couples to n.
    nets = set(between[p]) | set(between[n])
    nets |= {partners.get(net, net) for net in nets}
    nets -= {p, n}

    lines = []
    worst = None
    missed = False
    for net in sorted(nets):
        mate = partners.get(net, net)
        p_value = between[p].get(net, Decimal(0)) * FEMTO
        n_value = between[n].get(mate, Decimal(0)) * FEMTO
        if not p_value and not n_value:
            continue
        difference, bound, share, passed = compare(p_value, n_value)
        values = f"C({p_net}, {net}) {p_value:.3f} fF, C({n_net}, {mate}) {n_value:.3f} fF: {difference:.3f} fF apart"
        if not passed:
            lines.append(f"FAIL {values} ({share:.2f}% of the larger), bound {bound:.3f} fF")
            missed = True
        if worst is None or difference / bound > worst[0]:
            worst = (difference / bound, values, bound)

    if worst is None:
        lines.append(f"worst neighbour of {p_net}/{n_net}: none, the pair couples to no other net")
        return lines, False
    lines.append(f"worst neighbour of {p_net}/{n_net}: {worst[1]}, {worst[0]:.2f} times its bound of {worst[2]:.3f} fF")
    return lines, missed


def judge(cell, capacitors, pairs, partners):
    totals = {}
    for pair in pairs:
        for net in pair:
            value = total(net, capacitors)
            if value is None:
                raise Failed(f"net {net} of pair {pair[0]}/{pair[1]} is on no capacitor of {cell}")
            totals[net] = value * FEMTO

    between = couplings(capacitors, partners)
    lines = []
    results = []
    neighbours_missed = 0
    for p_net, n_net in pairs:
        p_value, n_value = totals[p_net], totals[n_net]
        difference, bound, share, passed = compare(p_value, n_value)
        lines.append(
            f"{'pass' if passed else 'FAIL'} {p_net} {p_value:.3f} fF, {n_net} {n_value:.3f} fF: "
            f"{difference:.3f} fF apart ({share:.2f}% of the larger), bound {bound:.3f} fF"
        )
        results.append((difference / bound, f"{p_net}/{n_net}", difference, bound, passed))

        neighbour_lines, missed = judge_neighbours(p_net, n_net, between, partners)
        lines += neighbour_lines
        neighbours_missed += missed

    worst = max(results, key=lambda result: result[0])
    lines.append(f"worst pair {worst[1]}: {worst[2]:.3f} fF apart, {worst[0]:.2f} times its bound of {worst[3]:.3f} fF")
    totals_missed = sum(not result[4] for result in results)
    return lines, totals_missed, neighbours_missed


def main():
    parser = Parser(
        description="Compares the extracted capacitance of the two nets of each differential pair, in total and to "
        "each neighbour."
    )
    parser.add_argument("netlist", help="flat netlist extracted from the layout")
    parser.add_argument("--placement", required=True, help="placement description of the cell, with its pairs")
    arguments = parser.parse_args()

    try:
        cell, capacitors = read_netlist(arguments.netlist)
        pairs, partners = read_pairs(arguments.placement)
        lines, totals_missed, neighbours_missed = judge(cell, capacitors, pairs, partners)
    except Failed as error:
        print(f"match: FAIL {error}")
        sys.exit(2)

    limit = f"{LIMIT_RELATIVE:.0%} or {LIMIT_FF:g} fF"
    for line in lines:
        print(f"match {cell}: {line}")
    if totals_missed or neighbours_missed:
        print(
            f"match {cell}: FAIL {totals_missed} of {len(pairs)} differential pairs differ by more than {limit} "
            f"in total and {neighbours_missed} of {len(pairs)} to a neighbour"
        )
        sys.exit(1)
    print(f"match {cell}: PASS every differential pair agrees within {limit} in total and to each neighbour")


main()
