"""python3 -m measure.coupling TILE [--held HELD] [--alone STRIP]: coupling from the neighbouring
strips into the middle strip of the tile, and inn's and out's capacitance in the middle strip
against the strip between the end caps and the strip alone."""

import re
import sys

from .data import MeasureError

TILE = "gr_column_tile"
MIDDLE = 1
NEIGHBOURS = (0, 2)
VICTIMS = ("inn", "out")
AGGRESSORS = ("col", "out", "cser_b", "inn", "ota")
# the neighbours' nets that swing with their signal
SIGNALS = ("col", "out", "cser_b")

_SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpfa])?f?$")


def farads(text):
    match = _VALUE.match(text.lower())
    if not match:
        raise MeasureError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def tile_capacitors(text):
    """(node, node, farads) of every capacitor in the tile's subcircuit."""
    return subcircuit_capacitors(text, TILE)


def subcircuit_capacitors(text, cell):
    """(node, node, farads) of every capacitor in one subcircuit of an extracted netlist."""
    lines, inside, closed = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside, closed = False, True
        elif inside and words and words[0].startswith("c"):
            lines.append(line)
    if not closed:
        raise MeasureError(f"no complete subcircuit {cell}")
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 4:
            raise MeasureError(f"capacitor without a value: {line}")
        found.append((words[1].lower(), words[2].lower(), farads(words[3])))
    return found


def strip_net(node):
    """(strip, net) of a node of one strip, such as x1_inn, x0_xnet_cser_b or out_2, else None."""
    match = re.fullmatch(r"x(\d+)_(.+)", node)
    if match:
        strip, net = int(match.group(1)), match.group(2)
    else:
        match = re.fullmatch(r"(col|out)_(\d+)", node)
        if not match:
            return None
        strip, net = int(match.group(2)), match.group(1)
    for name in AGGRESSORS:
        if net == name or net.endswith("_" + name):
            return strip, name
    return strip, net


def neighbour_coupling(capacitors):
    """{(victim, aggressor): farads} from the neighbours' nets into the middle strip's inn and out."""
    table = {(victim, aggressor): 0.0 for victim in VICTIMS for aggressor in AGGRESSORS}
    seen = {victim: False for victim in VICTIMS}
    for first, second, value in capacitors:
        for this, other in ((first, second), (second, first)):
            mine, theirs = strip_net(this), strip_net(other)
            if mine is None or mine[0] != MIDDLE or mine[1] not in VICTIMS:
                continue
            seen[mine[1]] = True
            if theirs is not None and theirs[0] in NEIGHBOURS and theirs[1] in AGGRESSORS:
                table[(mine[1], theirs[1])] += value
    missing = [victim for victim, found in seen.items() if not found]
    if missing:
        raise MeasureError(f"the middle strip's {', '.join(missing)} has no capacitor in the tile")
    return table


def net_totals(capacitors, nodes):
    """{node: farads} of all capacitance at each node; a node that no capacitor reaches is an error."""
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for first, second, value in capacitors:
        for node in (first, second):
            if node in totals:
                totals[node] += value
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise MeasureError(f"no capacitor at {', '.join(missing)}")
    return totals


def strip_totals(text, cell):
    """{victim: farads} of inn and out in a strip's own extraction (gr_column or gr_column_held)."""
    totals = net_totals(subcircuit_capacitors(text, cell), VICTIMS)
    return {victim: totals[victim] for victim in VICTIMS}


def middle_totals(capacitors):
    """{victim: farads} of inn and out of the tile's middle strip."""
    nodes = {"inn": f"x{MIDDLE}_inn", "out": f"out_{MIDDLE}"}
    totals = net_totals(capacitors, list(nodes.values()))
    return {victim: totals[node] for victim, node in nodes.items()}


def _read(path):
    with open(path) as handle:
        return handle.read()


def main(argv):
    usage = "usage: python3 -m measure.coupling TILE [--held HELD] [--alone STRIP]"
    others = {"--held": ("held", "gr_column_held"), "--alone": ("alone", "gr_column")}
    if not argv or len(argv) % 2 != 1 or any(flag not in others for flag in argv[1::2]):
        print(usage, file=sys.stderr)
        return 2
    try:
        capacitors = tile_capacitors(_read(argv[0]))
        table = neighbour_coupling(capacitors)
        middle = middle_totals(capacitors)
        compared = []
        for flag, path in zip(argv[1::2], argv[2::2]):
            name, cell = others[flag]
            compared.append((name, strip_totals(_read(path), cell)))
    except (OSError, MeasureError) as error:
        print(f"error: coupling: {error}", file=sys.stderr)
        return 1
    for victim in VICTIMS:
        total = sum(value for (into, source), value in table.items() if into == victim and source in SIGNALS)
        print(f"{victim}_from_neighbours_ff = {total * 1e15:.4g}")
        for aggressor in AGGRESSORS:
            print(f"{victim}_from_{aggressor}_ff = {table[(victim, aggressor)] * 1e15:.4g}")
    for victim in VICTIMS:
        print(f"{victim}_middle_ff = {middle[victim] * 1e15:.5g}")
        for name, totals in compared:
            print(f"{victim}_{name}_ff = {totals[victim] * 1e15:.5g}")
            print(f"{victim}_{name}_less_middle_ff = {(totals[victim] - middle[victim]) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
