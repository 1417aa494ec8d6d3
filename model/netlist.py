import re
from collections import defaultdict
from pathlib import Path

from .checks import positive
from .filter import Filter

# RPPD MODEL CARD
RPPD_SHEET = 260.0  # ohm/sq, typical
RPPD_WIDTH_OFFSET = 0.012e-6  # 0.006 um in the subcircuit and 0.006 um in the r3_cmc card
RPPD_CONTACT = 35e-6  # ohm·m per contact, divided by the drawn width
RPPD_HEAD = 0.86e-6
RPPD_KAPPA = 1.85
RPPD_BEND = 0.18e-6
RPPD_AREA_CAP = 90e-18  # F/um² at each end
RPPD_PERIMETER_CAP = 25e-18  # F/um at each end
RPPD_TC = (170e-6, 0.4e-6)
RPPD_CONTACT_TC = -950e-6

# CAP_CMIM MODEL CARD
CMIM_AREA = 1.5e-15  # F/um², typical
CMIM_PERIMETER = 40e-18  # F/um, the same at every cap corner
CMIM_TC = (3.6e-6, 2e-9)

TNOM = 27.0
GROUNDS = {"0", "vss", "gnd", "vdd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 69u, 1.5meg or 10f, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def rppd_length(w, l, b=0):
    weff = w + 0.006e-6
    return (b + 1) * l + (2 / RPPD_KAPPA * weff + RPPD_BEND) * b


def rppd_resistance(w, l, b=0, sheet=RPPD_SHEET, temp_c=TNOM):
    """Resistance of an rppd instance at zero bias: body plus one contact at each end."""
    w = positive("w", w)
    l = positive("l", l)
    d = temp_c - TNOM
    body = sheet * rppd_length(w, l, b) / (w + RPPD_WIDTH_OFFSET)
    contacts = 2 * RPPD_CONTACT / w
    return body * (1 + RPPD_TC[0] * d + RPPD_TC[1] * d * d) + contacts * (1 + RPPD_CONTACT_TC * d)


def rppd_end_capacitance(w, l, b=0):
    """Fixed capacitance to the body at each end of an rppd instance."""
    w = positive("w", w)
    l = positive("l", l)
    length = rppd_length(w, l, b)
    area_um2 = 0.5 * (length + RPPD_HEAD) * w * 1e12
    perimeter_um = (length + RPPD_HEAD + w) * 1e6
    return RPPD_AREA_CAP * area_um2 + RPPD_PERIMETER_CAP * perimeter_um


def cmim_capacitance(w, l, area=CMIM_AREA, temp_c=TNOM):
    w_um = positive("w", w) * 1e6
    l_um = positive("l", l) * 1e6
    d = temp_c - TNOM
    return (area * w_um * l_um + CMIM_PERIMETER * 2 * (w_um + l_um)) * (1 + CMIM_TC[0] * d + CMIM_TC[1] * d * d)


# NETLIST

def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subckt(path, name):
    body = None
    for line in _lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise ValueError(f"no complete .subckt {name} in {path}")


def _instance(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    params = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(word.lower())
    if not plain:
        raise ValueError(f"instance without nodes: {line!r}")
    return words[0], plain[:-1], plain[-1], params


def read_filter(path, pump_load=0.0, vtune_load=0.0, sheet=RPPD_SHEET, area=CMIM_AREA, temp_c=TNOM,
                name="lpf", pump="in", vtune="vtune", closed=None):
    """The Filter that the pump node and vtune see, from the filter's subcircuit and its loads.

    R3 is the rppd chain from the pump node to vtune, R1 the chain from the pump node to the node that
    carries C1. Capacitance at a node inside a chain is split between its ends. Resistors that no rppd
    path joins to the pump node (a filtered vmid, say) are left out, and so is every MOS device except
    those in closed, a dict of label to on-resistance, which count as resistors from drain to source.
    Devices in parallel count as one. Returns the Filter and a dict of what was counted.
    """
    closed = dict(closed or {})
    ports, body = _subckt(path, name)
    if pump not in ports or vtune not in ports:
        raise ValueError(f"{name} has no ports {pump} and {vtune}")

    resistors = []
    grounded = defaultdict(float)
    floating = []
    ignored = []
    for line in body:
        if not line[0].lower() == "x":
            if line.startswith("."):
                raise ValueError(f"unsupported line in {name}: {line!r}")
            ignored.append(line.split()[0])
            continue
        label, nodes, model, params = _instance(line)
        if "m" in params:
            raise ValueError(f"{label} carries m=, which this reader does not count")
        if model == "rppd":
            if len(nodes) != 3 or nodes[2] not in GROUNDS:
                raise ValueError(f"{label}: rppd needs two terminals and a grounded body")
            w, l = spice_number(params["w"]), spice_number(params["l"])
            bends = int(spice_number(params.get("b", "0")))
            resistors.append((nodes[0], nodes[1], rppd_resistance(w, l, bends, sheet, temp_c), label))
            for node in nodes[:2]:
                grounded[node] += rppd_end_capacitance(w, l, bends)
        elif label in closed:
            if len(nodes) != 4:
                raise ValueError(f"{label}: a closed switch needs drain, gate, source and bulk")
            resistors.append((nodes[0], nodes[2], float(closed.pop(label)), label))
        elif model in ("cap_cmim", "cparasitic"):
            if len(nodes) != 2:
                raise ValueError(f"{label}: {model} needs two nodes")
            if model == "cap_cmim":
                value = cmim_capacitance(spice_number(params["w"]), spice_number(params["l"]), area, temp_c)
            else:
                value = spice_number(params["c"])
            if nodes[0] in GROUNDS and nodes[1] in GROUNDS:
                continue
            if nodes[0] in GROUNDS or nodes[1] in GROUNDS:
                grounded[nodes[1] if nodes[0] in GROUNDS else nodes[0]] += value
            else:
                floating.append((label, nodes))
        else:
            ignored.append(label)

    if closed:
        raise ValueError(f"{name} has no devices {', '.join(sorted(closed))} to take as closed switches")

    # parallel devices, such as a transmission gate, as one resistor
    joined = {}
    for a, b, value, label in resistors:
        pair = frozenset((a, b))
        if pair in joined:
            old_value, old_label = joined[pair][2:]
            joined[pair] = (a, b, 1 / (1 / old_value + 1 / value), f"{old_label}|{label}")
        else:
            joined[pair] = (a, b, value, label)
    resistors = list(joined.values())

    # RESISTOR CHAINS FROM THE PUMP NODE
    links = defaultdict(list)
    for a, b, value, label in resistors:
        links[a].append((b, value, label))
        links[b].append((a, value, label))
    chains = []
    for first in links[pump]:
        node, total, label = first
        labels = [label]
        inner = []
        while node not in (pump, vtune) and len(links[node]) == 2:
            inner.append(node)
            following = [link for link in links[node] if link[2] != labels[-1]]
            node, value, label = following[0]
            total += value
            labels.append(label)
        chains.append((node, total, labels, inner))

    to_vtune = [chain for chain in chains if chain[0] == vtune]
    to_c1 = [chain for chain in chains if chain[0] != vtune]
    if len(to_vtune) != 1 or len(to_c1) != 1:
        raise ValueError(f"{name}: expected one rppd chain from {pump} to {vtune} and one to C1")
    c1_node = to_c1[0][0]
    if len(links[c1_node]) != 1:
        raise ValueError(f"{name}: the C1 node {c1_node} joins more than one resistor")

    # CAPACITANCE AT EACH END
    ends = {pump: 0.0, vtune: 0.0, c1_node: 0.0}
    for end, _, _, inner in (to_vtune[0], to_c1[0]):
        for node in inner:
            ends[pump] += grounded[node] / 2
            ends[end] += grounded[node] / 2
    for node in ends:
        ends[node] += grounded[node]
    counted = set(ends) | set(to_vtune[0][3]) | set(to_c1[0][3])
    for label, nodes in floating:
        if counted & set(nodes):
            raise ValueError(f"{label} bridges two filter nodes, which this reader does not model")

    filt = Filter(to_c1[0][1], ends[c1_node], ends[pump] + pump_load, to_vtune[0][1],
                  ends[vtune] + vtune_load)
    counted_parts = {
        "r1": to_c1[0][2], "r3": to_vtune[0][2], "c1_node": c1_node,
        "c2_cell": ends[pump], "c3_cell": ends[vtune], "ignored": ignored,
    }
    return filt, counted_parts
