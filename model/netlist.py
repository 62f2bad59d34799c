"""Capacitors of the DAC netlists and the charge model built from them."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from model.charge import SarModel, UNIT_NAMES, TWIN_NAMES

# node roles by subcircuit, node names compared in lower case
SIGNAL_DAC = "sar_sigdac"
REFERENCE_DAC = "sar_refdac"
TOP = "sar10"
SIGNAL_NODES = {"s": "s", **{name: name for name in UNIT_NAMES}}
REFERENCE_NODES = {"r": "r", "load": "replica", **dict(zip(TWIN_NAMES, UNIT_NAMES))}
TOP_NODES = {"s": "s", "r": "r"}
SLOPE_BITS = 4
SLOPE_NODES = {bit: (f"slope{bit}a", f"slope{bit}b") for bit in range(SLOPE_BITS)}
NOMINAL_SLOPE = 8

# cap_cmim at typical, fF per um2 and fF per um of edge
CAP_AREA = 1.5e-15
CAP_PERIMETER = 0.04e-15
CORNER_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    w: float = 0.0
    l: float = 0.0
    c: float = 0.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    cmim: list = field(default_factory=list)
    parasitic: list = field(default_factory=list)


def parse_value(text, where=""):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read value '{text}'")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def split_instance(text, where):
    """Name, nodes, model and parameters of an X line."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = text.split()
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: broken parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise NetlistError(f"{where}: instance needs a name, nodes and a subcircuit")
    return positional[0], tuple(node.lower() for node in positional[1:-1]), positional[-1].lower(), parameters


def parse_netlist(path):
    """Subcircuits of a netlist with their cap_cmim and cparasitic instances."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist not found: {path}")
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        keyword = text.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            words = text.split()
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1].lower(), [port.lower() for port in words[2:] if "=" not in port])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            name, nodes, model, parameters = split_instance(text, where)
            if model == "cap_cmim":
                if len(nodes) != 2 or "w" not in parameters or "l" not in parameters:
                    raise NetlistError(f"{where}: cap_cmim needs two nodes, w and l")
                current.cmim.append(Capacitor(name, nodes, w=parse_value(parameters["w"], where),
                                              l=parse_value(parameters["l"], where)))
            elif model == "cparasitic":
                if len(nodes) != 2 or "c" not in parameters:
                    raise NetlistError(f"{where}: cparasitic needs two nodes and c")
                current.parasitic.append(Capacitor(name, nodes, c=parse_value(parameters["c"], where)))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} is not closed")
    return subcircuits


def cmim_capacitance(w, l, corner="typ"):
    """cap_cmim value from drawn w and l in metres, the corner scaling the area term."""
    if corner not in CORNER_FACTOR:
        raise ValueError(f"unknown cap corner '{corner}', expected one of {sorted(CORNER_FACTOR)}")
    w_um, l_um = w * 1e6, l * 1e6
    return CORNER_FACTOR[corner] * CAP_AREA * w_um * l_um + CAP_PERIMETER * 2 * (w_um + l_um)


def node_capacitance(subcircuit, corner="typ"):
    """Total cap_cmim and cparasitic on each top node, in farad."""
    totals = {}
    for capacitor in subcircuit.cmim:
        top = capacitor.nodes[0]
        totals[top] = totals.get(top, 0.0) + cmim_capacitance(capacitor.w, capacitor.l, corner)
    for capacitor in subcircuit.parasitic:
        top = capacitor.nodes[0]
        totals[top] = totals.get(top, 0.0) + capacitor.c * CORNER_FACTOR[corner]
    return totals


def dac_capacitances(subcircuits, corner="typ"):
    """Capacitance by role: s, r, replica, units, twins and each slope bit's halves."""
    for required in (SIGNAL_DAC, REFERENCE_DAC):
        if required not in subcircuits:
            raise NetlistError(f"netlist has no subcircuit {required}")
    signal = node_capacitance(subcircuits[SIGNAL_DAC], corner)
    reference = node_capacitance(subcircuits[REFERENCE_DAC], corner)

    missing = [node for node in SIGNAL_NODES if node not in signal]
    missing += [node for node in REFERENCE_NODES if node not in reference]
    if missing:
        raise NetlistError(f"no capacitor on DAC nodes {missing}")

    roles = {
        "s": signal["s"],
        "r": reference["r"],
        "replica": reference["load"],
        "units": [signal[name] for name in UNIT_NAMES],
        "twins": [reference[name] for name in TWIN_NAMES],
        "slope": {bit: (signal.get(a, 0.0), signal.get(b, 0.0)) for bit, (a, b) in SLOPE_NODES.items()},
        "slope_twin": sum(reference.get(node, 0.0) for pair in SLOPE_NODES.values() for node in pair),
    }

    # route loads placed by the top level
    if TOP in subcircuits:
        top = node_capacitance(subcircuits[TOP], corner)
        roles["s"] += top.get("s", 0.0)
        roles["r"] += top.get("r", 0.0)
    return roles


def parse_netlists(paths):
    """Subcircuits of several netlist files, as signoff writes one file per cell."""
    subcircuits = {}
    for path in paths:
        for name, subcircuit in parse_netlist(path).items():
            if name in subcircuits:
                raise NetlistError(f"{path}: subcircuit {name} defined twice")
            subcircuits[name] = subcircuit
    return subcircuits


def model_from_netlist(netlist, corner="typ", vdd=1.2, slope_code=NOMINAL_SLOPE, extra_s=0.0,
                       extra_r=0.0, **effects):
    """SarModel from a netlist file, a list of files or parsed subcircuits, at a cap corner.

    Selected slope bits sample VIN with S, the others join S after sampling. The slope
    twins on R are precharged with R. extra_s and extra_r add load that the DAC files do
    not carry as capacitors (comparator inputs, switch junctions).
    """
    if isinstance(netlist, dict):
        subcircuits = netlist
    elif isinstance(netlist, (list, tuple)):
        subcircuits = parse_netlists(netlist)
    else:
        subcircuits = parse_netlist(netlist)
    roles = dac_capacitances(subcircuits, corner)
    if not 0 <= slope_code < 1 << SLOPE_BITS:
        raise ValueError(f"slope code {slope_code} outside 0..{(1 << SLOPE_BITS) - 1}")

    selected = sum(sum(roles["slope"][bit]) for bit in range(SLOPE_BITS) if slope_code >> bit & 1)
    held = sum(sum(roles["slope"][bit]) for bit in range(SLOPE_BITS) if not slope_code >> bit & 1)
    return SarModel(cs=roles["s"] + selected + extra_s, c_hold=held, units=roles["units"],
                    twins=roles["twins"], c_r0=roles["r"], c_r_parasitic=roles["slope_twin"] + extra_r,
                    c_replica=roles["replica"], vdd=vdd, **effects)
