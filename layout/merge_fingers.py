"""The extracted core as every bench simulates it, from Magic's netlist.

Magic extracts every finger of a generator device as its own transistor, every folded resistor as its
segments, and each segment's resistive strip as a body node that only capacitors touch. Here the bodies'
capacitance goes onto their segments' ends, less what the kit's rppd model already holds (bodies_lumped);
fingers whose four nets, model and length agree become one instance with their widths, areas and
perimeters summed and ng set to their count; folded resistors become one, but for those that hang deep
behind a plate on the tank (resistor_chains); metal islands leave exactly (floating_removed); the smallest
couplings go to vss (grounded), but for those between two nets that swing with the tank (swinging).
The capacitance each step moves or removes is written to stderr. Written to build/, never committed; made
by `make extracted`."""
import itertools
import math
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALL_COUPLING = 0.2e-15
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LARGEST_TIE = 6                         # segments whose bodies are told apart by trying every order
BALANCE = 1e-6                          # relative error allowed in the capacitance account

# the kit's rppd model: its own capacitance to the bulk, and the sheet resistance
RPPD_AREA_C = 0.09e-15                  # F/um2
RPPD_EDGE_C = 0.025e-15                 # F/um
RPPD_HEAD = 0.86                        # um
RPPD_SHEET = 260.0                      # ohm/sq
F_TANK = 6.4e9
TANK = ("tank_p", "tank_n")


class MergeError(Exception):
    pass


class Tally:
    """Capacitance in farads that the steps move or remove, so that what comes out can be checked."""

    def __init__(self):
        self.given = self.left = 0.0
        self.bodies = self.chains = self.grounded = self.swung = 0.0
        self.shorted = self.islands = self.held = self.across = 0.0
        self.segments = self.joined = self.kept = 0

    def check(self):
        expected = self.given - self.shorted - self.islands - self.held + self.grounded + self.across
        if abs(expected - self.left) > BALANCE * max(self.given, 1e-18):
            raise MergeError(f"{self.left * 1e15:.4f} fF of capacitance left where the steps account for "
                             f"{expected * 1e15:.4f} fF")

    def report(self):
        return "\n".join([
            f"capacitance in {self.given * 1e15:.2f} fF, out {self.left * 1e15:.2f} fF",
            f"moved: bodies of {self.segments} rppd segments {self.bodies * 1e15:.2f} fF, "
            f"inner nodes of {self.joined} joined resistors {self.chains * 1e15:.2f} fF "
            f"({self.kept} left as segments), "
            f"small couplings to vss {self.grounded * 1e15:.2f} fF (once more at their second end)",
            f"kept: small couplings between nets that swing with the tank {self.swung * 1e15:.2f} fF",
            f"added: across joined resistors {self.across * 1e15:.2f} fF",
            f"removed: bodies to the bulk that the rppd model holds {self.held * 1e15:.2f} fF, "
            f"shorted by a segment {self.shorted * 1e15:.2f} fF, metal islands {self.islands * 1e15:.2f} fF"])


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise MergeError(f"cannot read the value {text!r}") from None


def params(fields, name):
    if not all("=" in item for item in fields):
        raise MergeError(f"{name}: cannot read the parameters {' '.join(fields)!r}")
    return dict(item.split("=", 1) for item in fields)


def capacitor(fields):
    return len(fields) == 4 and fields[0][0] in "Cc"


def total(lines):
    return sum(value(line.split()[3]) for line in lines if line and capacitor(line.split()))


def joined(lines):
    """Continuation lines (+) joined to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise MergeError("a continuation line comes first")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def checked(lines):
    """The lines, each one an element that a later step accounts for; any other line fails."""
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        name, kind = fields[0], fields[0][0].lower()
        if kind == "c" and len(fields) == 4:
            value(fields[3])
        elif name.lower().startswith("rfloat") and len(fields) == 4 and fields[2] == "0":
            value(fields[3])
        elif kind == "x" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            params(fields[6:], name)
        elif kind == "x" and len(fields) >= 5 and fields[4] == "rppd":
            found = params(fields[5:], name)
            if "l" not in found or "w" not in found:
                raise MergeError(f"{name}: no w or l")
            value(found["l"])
        elif kind == "x" and len(fields) >= 4 and fields[3] == "cap_cmim":
            params(fields[4:], name)
        else:
            raise MergeError(f"cannot read the line {line!r}")
    return lines


def wiring(lines):
    """Ports, nets that a device or resistor touches, and capacitance between each pair of nets."""
    ports, wired, mesh = set(), set(), {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif fields[0][0] in "Xx":
            wired.update(item for item in fields[1:] if "=" not in item)
        elif fields[0][0] in "Rr" and not fields[0].lower().startswith("rfloat"):
            wired.update(fields[1:3])
        elif capacitor(fields) and fields[1] != fields[2]:
            farads = value(fields[3])
            mesh.setdefault(fields[1], {})[fields[2]] = mesh.setdefault(fields[1], {}).get(fields[2], 0.0) + farads
            mesh.setdefault(fields[2], {})[fields[1]] = mesh.setdefault(fields[2], {}).get(fields[1], 0.0) + farads
    return ports, wired, mesh


def matched(candidates, strength):
    """Each segment's body: forced choices first, then the order with the strongest couplings to its ends."""
    owner = {}
    progress = True
    while progress:
        progress = False
        for name, nets in candidates.items():
            if name in owner:
                continue
            left = [net for net in nets if net not in owner.values()]
            if not left:
                raise MergeError(f"{name}: an rppd segment with no body node")
            if len(left) == 1:
                owner[name] = left[0]
                progress = True

    # segments that share their candidates, tried in every order
    rest = [name for name in candidates if name not in owner]
    while rest:
        group, nets = [rest[0]], set(candidates[rest[0]])
        grown = True
        while grown:
            more = [name for name in rest if name not in group and nets & set(candidates[name])]
            grown = bool(more)
            group += more
            for name in more:
                nets.update(candidates[name])
        nets -= set(owner.values())
        if len(group) > LARGEST_TIE:
            raise MergeError(f"cannot tell the bodies of {len(group)} rppd segments apart ({group[0]} among them)")
        best, best_strength = None, -1.0
        for order in itertools.permutations(sorted(nets), len(group)):
            if all(net in candidates[name] for name, net in zip(group, order)):
                found = sum(strength(name, net) for name, net in zip(group, order))
                if found > best_strength:
                    best, best_strength = order, found
        if best is None:
            raise MergeError(f"{group[0]}: no body node left for this rppd segment")
        owner.update(zip(group, best))
        rest = [name for name in rest if name not in group]
    return owner


def model_capacitance(length, width):
    """Capacitance to the bulk that the kit's rppd model puts at a segment's two ends together, in F."""
    return (length + RPPD_HEAD) * width * RPPD_AREA_C + 2 * (length + RPPD_HEAD + width) * RPPD_EDGE_C


def bodies_lumped(lines, tally):
    """Every rppd segment's body node folded onto the segment's two ends.

    Magic leaves a segment's strip as a net that only capacitors touch (with its 1e15 ohm to ground). It is
    the segment itself, so its capacitance must not go as an island's. The body is the island that couples
    to both of the segment's ends and to its bulk."""
    ports, wired, mesh = wiring(lines)
    islands = {net for net in mesh if net not in wired and net not in ports and net != "0"}
    segments, sizes = OrderedDict(), {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 5 and fields[4] == "rppd":
            found = params(fields[5:], fields[0])
            segments[fields[0]] = (fields[1], fields[2])
            sizes[fields[0]] = (fields[3], value(found["l"]) * 1e6, value(found["w"]) * 1e6)
    if not segments:
        return lines
    candidates = {name: sorted(net for net in islands
                               if all(node in mesh[net] for node in (*ends, sizes[name][0])))
                  for name, ends in segments.items()}
    owner = matched(candidates, lambda name, net: sum(mesh[net][end] for end in segments[name]))
    ends = {net: segments[name] for name, net in owner.items()}
    tally.segments += len(owner)

    # The kit's rppd model already holds the strip's area and edge capacitance to its bulk, half at each
    # end, so that much of the body's capacitance to the bulk net is taken out rather than counted twice.
    kept_share = {}
    for name, net in owner.items():
        bulk, length, width = sizes[name]
        extracted = mesh[net].get(bulk, 0.0)
        if extracted > 0:
            held = min(extracted, model_capacitance(length, width))
            kept_share[(net, bulk)] = 1 - held / extracted
            tally.held += held

    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("rfloat") and fields[1] in ends:
            continue
        if not (capacitor(fields) and (fields[1] in ends or fields[2] in ends)):
            out.append(line)
            continue
        # each end takes half of its body: C/2 from each end to a net, C/4 between the ends of two
        # bodies, and a part whose plates land on one net is shorted by the segment
        share = kept_share.get((fields[1], fields[2]), kept_share.get((fields[2], fields[1]), 1.0))
        farads = value(fields[3]) * share
        tally.bodies += farads
        sides = [ends.get(fields[1], (fields[1],)), ends.get(fields[2], (fields[2],))]
        part = farads / (len(sides[0]) * len(sides[1]))
        for count, (one, two) in enumerate((one, two) for one in sides[0] for two in sides[1]):
            if one == two:
                tally.shorted += part
            elif part > 0:
                out.append(f"{fields[0]}_{count} {one} {two} {part * 1e15:.6g}f")
    return out


def swinging(lines):
    """The tank's nets and those that follow it at the tank's frequency: plates of a MIM and ends of a MOS
    channel reached from the tank, but never a port or a supply."""
    ports, links = set(), {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports.update(fields[2:])
            continue
        if fields and fields[0][0] in "Xx" and len(fields) >= 4 and fields[3] == "cap_cmim":
            pair = fields[1:3]
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            pair = [fields[1], fields[3]]
        else:
            continue
        for one, two in (pair, pair[::-1]):
            links.setdefault(one, set()).add(two)
    found, edge = set(TANK), list(TANK)
    while edge:
        net = edge.pop()
        for other in links.get(net, ()):
            if other not in found and other not in ports and other not in ("vdd", "vss", "0"):
                found.add(other)
                edge.append(other)
    return found


def grounded(line, swing, tally):
    """A coupling capacitor under SMALL_COUPLING, split into one to vss at each end.

    Magic's attofarad couplings between resistor segments and their neighbours slow ngspice's
    transient about six times; to vss they load the same nets. A coupling between two nets in swing stays,
    since to vss it would count once what the tank sees twice between nets in antiphase (a unit's drain and
    the other tank net) and load the tank where nets in phase hide it: both band edges came out 8 MHz high."""
    fields = line.split()
    if not capacitor(fields) or "vss" in fields[1:3]:
        return line
    farads = value(fields[3])
    if not 0 < farads < SMALL_COUPLING:
        return line
    if set(fields[1:3]) <= swing:
        tally.swung += farads
        return line
    tally.grounded += farads
    return "\n".join(f"{fields[0]}_{end} {node} vss {farads * 1e15:.6g}f"
                      for end, node in (("a", fields[1]), ("b", fields[2])))


def resistor_chains(lines, tally):
    """Series rppd segments joined into one resistor each, as the schematic writes them.

    The oscillator-noise estimate finds the varactors' controls by their bias resistors, and it slows with
    the square of the nodes that may swing, so folded resistors are joined. A node that only two segments
    of one width and body touch, besides capacitors, and that is no port, goes. Each capacitor on it is
    shared between the chain's two ends by the node's place along the chain, with the negative coupling
    across the chain that makes the lumping exact for slow signals (spread).

    A chain on a plate of a MIM to the tank stays as Magic's segments when its inner nodes sit more than one
    time constant deep at the tank's frequency, 2 pi F_TANK (R/4) C > 1 with R/4 the resistance from its
    middle to both ends. Joined, the tank would see at the plate what the resistance hides from it: the
    bank's 40 k resistors put band 0 8.8 MHz below Magic's netlist at fast_cold, against 2.1 MHz in segments."""
    ports = set()
    resistors, other, loads, plates = {}, set(), {}, set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif fields[0][0] in "Xx" and len(fields) >= 5 and fields[4] == "rppd":
            found = params(fields[5:], fields[0])
            resistors[index] = {"nodes": fields[1:3], "body": fields[3], "w": found.get("w"),
                                "l": value(found["l"]), "name": fields[0]}
        elif fields[0][0] in "Xx":
            other.update(item for item in fields[1:] if "=" not in item)
            if len(fields) >= 4 and fields[3] == "cap_cmim" and set(fields[1:3]) & set(TANK):
                plates.update(set(fields[1:3]) - set(TANK))
        elif capacitor(fields):
            for node in fields[1:3]:
                loads.setdefault(node, set()).add(index)
    touching = {}
    for index, resistor in resistors.items():
        for node in resistor["nodes"]:
            touching.setdefault(node, []).append(index)
    inner = {node for node, users in touching.items()
             if len(users) == 2 and users[0] != users[1] and node not in ports and node not in other
             and resistors[users[0]]["w"] == resistors[users[1]]["w"]
             and resistors[users[0]]["body"] == resistors[users[1]]["body"]}

    # walk each chain from a segment with an outer end
    chains, seen = [], set()
    for start, resistor in resistors.items():
        if start in seen or all(node in inner for node in resistor["nodes"]):
            continue
        chain, node, index = [], [n for n in resistor["nodes"] if n not in inner][0], start
        while True:
            seen.add(index)
            chain.append(index)
            ends = resistors[index]["nodes"]
            node = ends[1] if ends[0] == node else ends[0]
            if node not in inner:
                break
            index = [k for k in touching[node] if k != index][0]
        first = resistors[chain[0]]
        outer = [n for n in first["nodes"] if n not in inner]
        chains.append((chain, outer[0], node))
    if len(seen) != len(resistors):
        raise MergeError("a ring of rppd segments with no outer end")

    # where each inner node sits along its chain, as a share of the chain's resistance from its first end
    ends, replaced = {}, {}
    for chain, one, two in chains:
        first = resistors[chain[0]]
        length = sum(resistors[k]["l"] for k in chain)
        nodes = {node for k in chain for node in resistors[k]["nodes"] if node in inner}
        farads = sum(value(lines[k].split()[3]) for k in set().union(*(loads.get(node, set()) for node in nodes)))
        ohms = RPPD_SHEET * length / value(first["w"])
        if {one, two} & plates and 2 * math.pi * F_TANK * ohms / 4 * farads > 1:
            tally.kept += 1
            continue
        tally.joined += len(chain) > 1
        joined_line = f"{first['name']} {one} {two} {first['body']} rppd l={length * 1e6:.6g}u w={first['w']}"
        node, walked, model_across = one, 0.0, 0.0
        for index in chain:
            resistor = resistors[index]
            node = resistor["nodes"][1] if resistor["nodes"][0] == node else resistor["nodes"][0]
            walked += resistor["l"]
            if node in inner:
                share = walked / length
                ends[node] = {one: 1 - share, two: share}
                # the segments' own model capacitance at this node, which the joined model puts at the ends
                held = sum(model_capacitance(resistors[k]["l"] * 1e6, value(resistors[k]["w"]) * 1e6) / 2
                           for k in touching[node])
                model_across -= held * share * (1 - share)
        replaced[chain[0]] = [joined_line]
        if model_across:
            replaced[chain[0]].append(f"C{first['name']}_model {one} {two} {model_across * 1e15:.6g}f")
            tally.across += model_across
        for index in chain[1:]:
            replaced[index] = []

    out = []
    for index, line in enumerate(lines):
        if index in replaced:
            out += replaced[index]
            continue
        fields = line.split()
        if capacitor(fields) and (fields[1] in ends or fields[2] in ends):
            farads = value(fields[3])
            tally.chains += farads
            parts = spread(farads, ends.get(fields[1], {fields[1]: 1.0}), ends.get(fields[2], {fields[2]: 1.0}))
            tally.across += sum(part for _, _, part in parts) - farads
            out += [f"{fields[0]}_{k} {a} {b} {part * 1e15:.6g}f" for k, (a, b, part) in enumerate(parts)]
            continue
        out.append(line)
    return out


def spread(farads, one, two):
    """A capacitor between two plates, each a weighted mix of nets, as capacitors between the nets.

    Plate voltages are the weighted sums, so the capacitor's energy C/2 (u.V)^2 with u = one - two, whose
    weights sum to zero, equals that of -C u_i u_j between each pair of nets i, j. Couplings across a
    joined chain come out negative: that is the quasi-static exact pi of an RC line."""
    weights = dict(one)
    for net, weight in two.items():
        weights[net] = weights.get(net, 0.0) - weight
    nets = [net for net in weights if abs(weights[net]) > 1e-12]
    return [(a, b, -farads * weights[a] * weights[b]) for k, a in enumerate(nets) for b in nets[k + 1:]]


def floating_removed(lines, tally):
    """Nets that only capacitors touch (metal islands, with Magic's 1e15 ohm to ground) taken out exactly.

    Each island in turn leaves the mesh of its neighbours, islands still to go among them:
    C_ij += C_i C_j / sum C."""
    ports, wired, _ = wiring(lines)
    mesh, kept = {}, []
    for line in lines:
        fields = line.split() if line else []
        if capacitor(fields):
            a, b = fields[1:3]
            if a != b:
                mesh.setdefault(a, {})[b] = mesh.setdefault(a, {}).get(b, 0.0) + value(fields[3])
                mesh.setdefault(b, {})[a] = mesh.setdefault(b, {}).get(a, 0.0) + value(fields[3])
            else:
                tally.shorted += value(fields[3])
            continue
        if fields and fields[0].lower().startswith("rfloat"):
            if fields[1] in wired or fields[1] in ports:
                kept.append(line)
            continue
        kept.append(line)
    islands = [node for node in mesh if node not in wired and node not in ports and node != "0"]
    for island in islands:
        star = mesh.pop(island)
        total_star = sum(star.values())
        tally.islands += total_star
        for node in star:
            del mesh[node][island]
        neighbours = list(star.items())
        for i, (one, c_one) in enumerate(neighbours):
            for two, c_two in neighbours[i + 1:]:
                share = c_one * c_two / total_star
                tally.islands -= share
                mesh[one][two] = mesh[one].get(two, 0.0) + share
                mesh[two][one] = mesh[two].get(one, 0.0) + share
    capacitors = [f"C{count} {a} {b} {farads * 1e15:.6g}f" for count, (a, b, farads) in
                  enumerate((a, b, farads) for a in sorted(mesh) for b, farads in sorted(mesh[a].items()) if a < b)]
    ends = [k for k, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise MergeError("no .ends in the netlist")
    return kept[:ends[-1]] + capacitors + kept[ends[-1]:]


def combined(lines):
    """Capacitors between the same two nets summed into the first of them."""
    first, sums = {}, {}
    for index, line in enumerate(lines):
        fields = line.split() if line else []
        if capacitor(fields):
            pair = tuple(sorted(fields[1:3]))
            first.setdefault(pair, (index, fields[0]))
            sums[pair] = sums.get(pair, 0.0) + value(fields[3])
    keep = {index: f"{name} {pair[0]} {pair[1]} {sums[pair] * 1e15:.6g}f" for pair, (index, name) in first.items()}
    out = []
    for index, line in enumerate(lines):
        fields = line.split() if line else []
        if capacitor(fields):
            if index in keep:
                out.append(keep[index])
            continue
        out.append(line)
    return out


def fingers_joined(lines):
    """The lines with each device's fingers as one instance, where the first finger stood, and the number
    of MOS instances before and after."""
    groups = OrderedDict()
    out, first_mos = [], None
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            found = params(fields[6:], name)
            if "l" not in found or "w" not in found:
                raise MergeError(f"{name}: no w or l")
            key = (model, found["l"], frozenset((drain, source)), gate, bulk)
            entry = groups.setdefault(key, {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                                            "l": found["l"], "sums": dict.fromkeys(SUMMED, 0.0), "count": 0})
            # a finger drawn the other way round has its drain on the group's source
            swapped = (drain, source) != (entry["nodes"][0], entry["nodes"][2])
            for item in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
                entry["sums"][target] += value(found.get(item, "0"))
            entry["count"] += int(found.get("ng", "1"))
            if first_mos is None:
                first_mos = len(out)
                out.append(None)
            continue
        out.append(line)
    if first_mos is None:
        raise MergeError("no MOS device in the netlist")
    merged = []
    for entry in groups.values():
        sums = entry["sums"]
        merged.append(f"{entry['name']} {' '.join(entry['nodes'])} {entry['model']} l={entry['l']} "
                      f"w={sums['w'] * 1e6:.4g}u ng={entry['count']} ad={sums['ad'] * 1e12:.4g}p "
                      f"as={sums['as'] * 1e12:.4g}p pd={sums['pd'] * 1e6:.4g}u ps={sums['ps'] * 1e6:.4g}u")
    before = sum(entry["count"] for entry in groups.values())
    out[first_mos:first_mos + 1] = merged
    return out, before, len(merged)


def fingers_only(text):
    """Magic's netlist with each device's fingers joined and nothing else changed, the reference of the
    merge's frequency shift."""
    lines, _, _ = fingers_joined(checked(joined(text.splitlines())))
    return "\n".join(lines) + "\n"


def merge(text, tally=None):
    """The netlist with fingers merged, and the number of MOS instances before and after."""
    tally = Tally() if tally is None else tally
    lines = checked(joined(text.splitlines()))
    tally.given = total(lines)
    lines = floating_removed(resistor_chains(bodies_lumped(lines, tally), tally), tally)
    lines, before, after = fingers_joined(lines)
    swing = swinging(lines)
    lines = combined([item for line in combined(lines) for item in grounded(line, swing, tally).split("\n")])
    tally.left = total(lines)
    tally.check()
    return "\n".join(lines) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    tally = Tally()
    try:
        with open(sys.argv[1]) as handle:
            text, before, after = merge(handle.read(), tally)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {before} fingers into {after} devices, {sys.argv[2]}")
    for line in tally.report().splitlines():
        print(f"merge_fingers: {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
