"""The extracted core as every bench simulates it, from Magic's netlist.

Magic extracts every finger of a generator device as its own transistor and every folded resistor as its
segments. Here fingers whose four nets, model and length agree become one instance with their widths,
areas and perimeters summed and ng set to their count; folded resistors become one (resistor_chains);
metal islands leave exactly (floating_removed); the smallest couplings go to vss (grounded).
Written to build/, never committed; made by `make extracted`."""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALL_COUPLING = 0.2e-15
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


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


def grounded(line):
    """A coupling capacitor under SMALL_COUPLING, split into one to vss at each end.

    Magic's attofarad couplings between resistor segments and their neighbours slow ngspice's
    transient about six times; to vss they load the same nets."""
    fields = line.split()
    if len(fields) != 4 or fields[0][0] not in "Cc" or "vss" in fields[1:3]:
        return line
    farads = value(fields[3])
    if farads >= SMALL_COUPLING:
        return line
    return "\n".join(f"{fields[0]}_{end} {node} vss {farads * 1e15:.6g}f"
                      for end, node in (("a", fields[1]), ("b", fields[2])))


def resistor_chains(lines):
    """Series rppd segments joined into one resistor each, as the schematic writes them.

    The oscillator-noise estimate finds the varactors' controls by their bias resistors, so every folded
    resistor is joined. For the bank's and the varactors' resistors this moves half of their segments'
    capacitance onto the plates and wells at the tank's swing (band 0 29 MHz lower at tt).

    A node that only two segments of one width and body touch, besides capacitors, and that is no port,
    goes; each capacitor on it is split in halves onto the two ends of its chain."""
    ports = set()
    resistors, other = {}, set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif fields[0][0] in "Xx" and len(fields) >= 5 and fields[4] == "rppd":
            params = dict(item.split("=", 1) for item in fields[5:])
            resistors[index] = {"nodes": fields[1:3], "body": fields[3], "w": params.get("w"),
                                "l": value(params["l"]), "name": fields[0]}
        elif fields[0][0] in "Xx":
            other.update(item for item in fields[1:] if "=" not in item)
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

    ends = {}
    replaced = {}
    for chain, one, two in chains:
        first = resistors[chain[0]]
        length = sum(resistors[k]["l"] for k in chain)
        replaced[chain[0]] = f"{first['name']} {one} {two} {first['body']} rppd l={length * 1e6:.6g}u w={first['w']}"
        for index in chain[1:]:
            replaced[index] = None
        for index in chain:
            for node in resistors[index]["nodes"]:
                if node in inner:
                    ends[node] = (one, two)

    out = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                out.append(replaced[index])
            continue
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) == 4 and (fields[1] in ends or fields[2] in ends):
            sides = [ends.get(fields[1], (fields[1],)), ends.get(fields[2], (fields[2],))]
            share = value(fields[3]) / (len(sides[0]) * len(sides[1]))
            parts = [(a, b) for a in sides[0] for b in sides[1] if a != b]
            for k, (a, b) in enumerate(parts):
                out.append(f"{fields[0]}_{k} {a} {b} {share * 1e15:.6g}f")
            continue
        out.append(line)
    return out


def floating_removed(lines):
    """Nets that only capacitors touch (metal islands, with Magic's 1e15 ohm to ground) taken out exactly.

    Each island in turn leaves the mesh of its neighbours, islands still to go among them:
    C_ij += C_i C_j / sum C."""
    ports, wired = set(), set()
    for line in lines:
        fields = line.split() if line else []
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        elif fields[0][0] in "Xx":
            wired.update(item for item in fields[1:] if "=" not in item)
        elif fields[0][0] in "Rr" and not fields[0].lower().startswith("rfloat"):
            wired.update(fields[1:3])
    mesh, kept = {}, []
    for line in lines:
        fields = line.split() if line else []
        if len(fields) == 4 and fields[0][0] in "Cc":
            a, b = fields[1:3]
            if a != b:
                mesh.setdefault(a, {})[b] = mesh.setdefault(a, {}).get(b, 0.0) + value(fields[3])
                mesh.setdefault(b, {})[a] = mesh.setdefault(b, {}).get(a, 0.0) + value(fields[3])
            continue
        if fields and fields[0].lower().startswith("rfloat"):
            if fields[1] in wired or fields[1] in ports:
                kept.append(line)
            continue
        kept.append(line)
    islands = [node for node in mesh if node not in wired and node not in ports and node != "0"]
    for island in islands:
        star = mesh.pop(island)
        total = sum(star.values())
        for node in star:
            del mesh[node][island]
        neighbours = list(star.items())
        for i, (one, c_one) in enumerate(neighbours):
            for two, c_two in neighbours[i + 1:]:
                share = c_one * c_two / total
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
    first, total = {}, {}
    for index, line in enumerate(lines):
        fields = line.split() if line else []
        if len(fields) == 4 and fields[0][0] in "Cc":
            pair = tuple(sorted(fields[1:3]))
            first.setdefault(pair, (index, fields[0]))
            total[pair] = total.get(pair, 0.0) + value(fields[3])
    keep = {index: f"{name} {pair[0]} {pair[1]} {total[pair] * 1e15:.6g}f" for pair, (index, name) in first.items()}
    out = []
    for index, line in enumerate(lines):
        fields = line.split() if line else []
        if len(fields) == 4 and fields[0][0] in "Cc":
            if index in keep:
                out.append(keep[index])
            continue
        out.append(line)
    return out


def merge(text):
    """The netlist with fingers merged, and the number of MOS instances before and after."""
    lines = floating_removed(resistor_chains(joined(text.splitlines())))
    groups = OrderedDict()
    out, first_mos = [], None
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            params = dict(item.split("=", 1) for item in fields[6:])
            if "l" not in params or "w" not in params:
                raise MergeError(f"{name}: no w or l")
            key = (model, params["l"], frozenset((drain, source)), gate, bulk)
            entry = groups.setdefault(key, {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                                            "l": params["l"], "sums": dict.fromkeys(SUMMED, 0.0), "count": 0})
            # a finger drawn the other way round has its drain on the group's source
            swapped = (drain, source) != (entry["nodes"][0], entry["nodes"][2])
            for item in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
                entry["sums"][target] += value(params.get(item, "0"))
            entry["count"] += int(params.get("ng", "1"))
            if first_mos is None:
                first_mos = len(out)
                out.append(None)
            continue
        out.append(line)
    if first_mos is None:
        raise MergeError("no MOS device in the netlist")
    out = [line if line is None else grounded(line) for line in out]
    out = combined([item for line in out for item in ([line] if line is None else line.split("\n"))])
    merged = []
    for entry in groups.values():
        sums = entry["sums"]
        merged.append(f"{entry['name']} {' '.join(entry['nodes'])} {entry['model']} l={entry['l']} "
                      f"w={sums['w'] * 1e6:.4g}u ng={entry['count']} ad={sums['ad'] * 1e12:.4g}p "
                      f"as={sums['as'] * 1e12:.4g}p pd={sums['pd'] * 1e6:.4g}u ps={sums['ps'] * 1e6:.4g}u")
    before = sum(entry["count"] for entry in groups.values())
    out[first_mos:first_mos + 1] = merged
    return "\n".join(out) + "\n", before, len(merged)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    try:
        with open(sys.argv[1]) as handle:
            text, before, after = merge(handle.read())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {before} fingers into {after} devices, {sys.argv[2]}")


if __name__ == "__main__":
    main()
