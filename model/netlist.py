"""Capacitors of the column, read from the netlist that the benches simulate and from the bench's ADC load."""

import re

from .parameters import Capacitors, ModelError

# sc_net node pairs of the three capacitors
PAIRS = {
    "cs": frozenset(("inn", "col")),
    "cf": frozenset(("inn", "ota")),
    "cser": frozenset(("out", "cser_b")),
}
NAMES = {"cs": "Cs (inn to col)", "cf": "CF (inn to ota)", "cser": "Cser (out to cser_b)"}

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    """A SPICE value with an optional scale suffix (5.75u, 5.75e-6, 21f) as a float."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def _lines(text):
    """Logical lines: comments dropped, continuations joined, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def subcircuit(text, name):
    """Ports and body lines of one .subckt."""
    lines = _lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            for end in range(index + 1, len(lines)):
                if lines[end].split()[0] == ".ends":
                    return words[2:], lines[index + 1:end]
                if lines[end].split()[0] == ".subckt":
                    break
            raise ModelError(f"subcircuit {name} has no .ends")
    raise ModelError(f"netlist has no subcircuit {name}")


def _instance(line):
    """Nodes, model and parameters of an X line."""
    words = line.split()
    nodes, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ModelError(f"garbled parameter {word!r} in: {line}")
            parameters[key] = value
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise ModelError(f"instance without a model: {line}")
    return nodes[:-1], nodes[-1], parameters


def _mims(lines):
    """(plus, minus, w, l, m) of every cap_cmim instance."""
    found = []
    for line in lines:
        if not line.startswith("x"):
            continue
        nodes, model, parameters = _instance(line)
        if model != "cap_cmim":
            continue
        if len(nodes) != 2:
            raise ModelError(f"cap_cmim needs two nodes: {line}")
        if "w" not in parameters or "l" not in parameters:
            raise ModelError(f"cap_cmim without w or l: {line}")
        multiplier = spice_number(parameters.get("m", "1"))
        found.append((nodes[0], nodes[1], _geometry(spice_number(parameters["w"])),
                      _geometry(spice_number(parameters["l"])), multiplier))
    return found


def _geometry(metres):
    if not 0 < metres < 1e-3:
        raise ModelError(f"MIM side of {metres} m is not a drawable size")
    return round(metres, 12)


def _wires(lines):
    """(node, node, farads) of every plain capacitor."""
    found = []
    for line in lines:
        if not line.startswith("c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ModelError(f"capacitor without a value: {line}")
        found.append((words[1], words[2], spice_number(words[3])))
    return found


# flat strips, in the order the model takes them
STRIPS = ("gr_column_held", "gr_column")


def _network(text):
    """Lines of the network and of the OTA, and the node pairs of Cs, CF and Cser.

    The strip extracted as one flat cell (gr_column_held, the strip between the array's end
    caps, or gr_column alone) holds every MIM itself, with the network's inner net cser_b
    renamed by its instance (xnet_cser_b) and the OTA's out being ota. Otherwise the MIMs are
    in sc_net and the OTA's wiring in ota.
    """
    lines = []
    for strip in STRIPS:
        try:
            _, lines = subcircuit(text, strip)
            break
        except ModelError:
            continue
    mims = _mims(lines)
    if not mims:
        _, lines = subcircuit(text, "sc_net")
        _, ota_lines = subcircuit(text, "ota")
        return lines, ota_lines, PAIRS
    plates = sorted({node for plus, minus, *_ in mims for node in (plus, minus) if node.endswith("cser_b")})
    if len(plates) != 1:
        raise ModelError(f"the strip has {len(plates)} nets for Cser's bottom plate, not one")
    return lines, [], dict(PAIRS, cser=frozenset(("out", plates[0])))


def adc_units(text):
    """(w, l, m) of every MIM unit of the ADC's sampling capacitor, the bench's adc_cap from out to vss."""
    _, lines = subcircuit(text, "adc_cap")
    units = []
    for plus, minus, w, l, multiplier in _mims(lines):
        if (plus, minus) != ("out", "vss"):
            raise ModelError(f"ADC capacitor unit from {plus} to {minus}, not from out to vss")
        units.append((w, l, multiplier))
    if not units:
        raise ModelError("the bench's adc_cap holds no MIM")
    return units


def source_level(text, name):
    """DC level of the voltage source NAME of a deck, such as the clamp level of vclamp."""
    for line in _lines(text):
        words = line.split()
        if words[0] != name.lower():
            continue
        values = words[4:] if len(words) > 4 and words[3] == "dc" else words[3:]
        if not values:
            raise ModelError(f"source {name} has no level: {line}")
        return spice_number(values[0])
    raise ModelError(f"the deck has no source {name}")


def mim_geometries(text, adc_text):
    """Every (w, l) of cap_cmim in the network and in the ADC's capacitor, in metres."""
    lines, _, _ = _network(text)
    shapes = {(w, l) for _, _, w, l, _ in _mims(lines)}
    shapes |= {(w, l) for w, l, _ in adc_units(adc_text)}
    return sorted(shapes)


def read_capacitors(text, mim, adc_text):
    """Cs, CF, Cser and the parasitics of inn and out, with the MIMs valued from mim {(w, l): F}.

    Each of Cs, CF and Cser is the sum of its MIM units and of the wiring between the same two
    nodes. Wiring from inn to any other node counts to cp_inn, and wiring from out to any node
    but Cser's bottom plate counts to cp_out: in the HCG read those nodes are held, and in
    the LCG read ota is held at vclamp. The OTA's own out is the column's ota. The ADC's
    capacitor is the bench's adc_cap, valued the same way.
    """
    values = {"cs": 0.0, "cf": 0.0, "cser": 0.0}
    units = {"cs": 0, "cf": 0, "cser": 0}
    cp_inn = cp_out = 0.0

    lines, ota_lines, pairs = _network(text)
    network = set().union(*pairs.values())
    for plus, minus, w, l, multiplier in _mims(lines):
        pair = frozenset((plus, minus))
        # dummies, and the strip's decoupling units on the bias lines
        if plus == minus or not pair & network:
            continue
        key = next((name for name, nodes in pairs.items() if nodes == pair), None)
        if key is None:
            raise ModelError(f"cap_cmim between {plus} and {minus} is none of Cs, CF, Cser or a dummy")
        if (w, l) not in mim:
            raise ModelError(f"no capacitance for the MIM of {w * 1e6:g} x {l * 1e6:g} um")
        values[key] += multiplier * mim[(w, l)]
        units[key] += 1
    for key, count in units.items():
        if count == 0:
            raise ModelError(f"netlist has no {NAMES[key]} in the network")

    for first, second, farads in _wires(lines):
        pair = frozenset((first, second))
        key = next((name for name, nodes in pairs.items() if nodes == pair), None)
        if key is not None:
            values[key] += farads
        elif "inn" in pair and first != second:
            cp_inn += farads
        elif "out" in pair and first != second:
            cp_out += farads

    # ota wiring on inn, its out being the column's ota
    for first, second, farads in _wires(ota_lines):
        pair = frozenset((first, second))
        if pair == frozenset(("inn", "out")):
            values["cf"] += farads
        elif "inn" in pair and first != second:
            cp_inn += farads

    adc = []
    for w, l, multiplier in adc_units(adc_text):
        if (w, l) not in mim:
            raise ModelError(f"no capacitance for the ADC's MIM of {w * 1e6:g} x {l * 1e6:g} um")
        adc.append(multiplier * mim[(w, l)])
    return Capacitors(cs=values["cs"], cf=values["cf"], cser=values["cser"], cp_inn=cp_inn,
                      cp_out=cp_out, c_adc=sum(adc), unit=sum(adc) / len(adc))
