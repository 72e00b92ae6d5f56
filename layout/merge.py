import math
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
MIM = {"cap_cmim"}
JUNCTION = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def number(x):
    return f"{x:.6g}"


def parse(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"no model in: {line}")
    params = OrderedDict()
    for word in words[split:]:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"unreadable parameter '{word}' in: {line}")
        params[match[1].lower()] = match[2]
    return words[0], words[1:split - 1], words[split - 1].lower(), params


def _fixed(params, drop):
    return tuple((key, params[key]) for key in sorted(params) if key not in drop)


class Group:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params
        self.members = []

    def line(self):
        raise NotImplementedError


# PSP multiplies the per-copy junction area and perimeter by m, so each node's sum over the parallel devices
# is shared among the copies.
class MosGroup(Group):
    def add(self, nodes, params):
        drain, source = nodes[0], nodes[2]
        areas = {key: value(params.get(key, "0")) for key in JUNCTION}
        copies = value(params.get("m", "1"))
        # per-node sums, whichever side of the device the node is on
        at = {drain: (areas["ad"] * copies, areas["pd"] * copies), source: (areas["as"] * copies, areas["ps"] * copies)}
        self.members.append((copies, at))

    def line(self):
        copies = sum(member[0] for member in self.members)
        drain, gate, source, bulk = self.nodes
        total = {drain: [0.0, 0.0], source: [0.0, 0.0]}
        for _, at in self.members:
            for node, (area, perimeter) in at.items():
                total[node][0] += area
                total[node][1] += perimeter
        params = OrderedDict(self.params)
        params["ad"] = number(total[drain][0] / copies)
        params["pd"] = number(total[drain][1] / copies)
        params["as"] = number(total[source][0] / copies)
        params["ps"] = number(total[source][1] / copies)
        params["m"] = number(copies)
        return _line(self.name, self.nodes, self.model, params)


class ResistorGroup(Group):
    def add(self, nodes, params):
        self.members.append(value(params.get("m", "1")))

    def line(self):
        params = OrderedDict(self.params)
        params["m"] = number(sum(self.members))
        return _line(self.name, self.nodes, self.model, params)


# An m copy of a MIM would share one mismatch draw among its units, while the kit scales a MIM's mismatch by
# its own area. Parallel units become one plate of the same area and perimeter, which keeps both.
class MimGroup(Group):
    def add(self, nodes, params):
        copies = value(params.get("m", "1"))
        if copies != 1:
            raise NetlistError(f"{self.name}: a MIM with m={params['m']} is not merged")
        self.members.append((value(params["w"]), value(params["l"])))

    def line(self):
        params = OrderedDict(self.params)
        if len(self.members) > 1:
            area = sum(w * l for w, l in self.members)
            half_perimeter = sum(w + l for w, l in self.members)
            # the rectangle with this area and perimeter: w and l are the roots of t^2 - half_perimeter t + area
            root = math.sqrt(half_perimeter ** 2 - 4 * area)
            params["w"] = number((half_perimeter + root) / 2)
            params["l"] = number((half_perimeter - root) / 2)
        return _line(self.name, self.nodes, self.model, params)


def _line(name, nodes, model, params):
    return " ".join([name, *nodes, model] + [f"{key}={text}" for key, text in params.items()])


def key_of(nodes, model, params):
    """Devices with equal keys are in parallel, with equal sizes; None for a device that is kept as it is."""
    if model in MOS:
        if len(nodes) != 4:
            raise NetlistError(f"a {model} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        return (model, gate, bulk, frozenset((drain, source)), _fixed(params, JUNCTION + ("m",)))
    if model in RESISTORS:
        if len(nodes) != 3:
            raise NetlistError(f"a {model} with {len(nodes)} nodes")
        return (model, frozenset(nodes[:2]), nodes[2], _fixed(params, ("m",)))
    if model in MIM:
        if len(nodes) != 2:
            raise NetlistError(f"a {model} with {len(nodes)} nodes")
        # the plates are not interchangeable: the top one comes first
        return (model, tuple(nodes), _fixed(params, ("w", "l", "m")))
    return None


# SERIES RESISTORS
# A resistor drawn as segments in series has inner nodes that only its segments and wiring capacitors touch.
# The segments are kept, since the kit's model puts half of each segment's body capacitance at each of its ends
# and one long resistor would put a body's capacitance on the unit's inner node. Chains of equal segments between
# the same two nets (the units of one bit) have their inner nodes joined, position by position, so that their
# segments merge in parallel as the units' other devices do. By symmetry those inner nodes move together.
def _ports(lines):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return set(words[2:])
    raise NetlistError("no .subckt line")


def join_chains(text):
    """The netlist with the inner nodes of equal series chains between the same two nets joined, and the number
    of inner nodes removed."""
    lines = text.splitlines()
    ports = _ports(lines)
    resistors, uses = {}, {}
    for index, raw in enumerate(lines):
        if raw[:1].lower() != "x":
            continue
        name, nodes, model, params = parse(raw)
        for position, node in enumerate(nodes):
            kind = "end" if model in RESISTORS and position < 2 else "other"
            uses.setdefault(node, []).append((index, kind))
        if model in RESISTORS:
            resistors[index] = (nodes, model, params)

    def inner(node):
        found = uses.get(node, [])
        if node in ports or len(found) != 2 or any(kind != "end" for _, kind in found):
            return False
        (first, _), (second, _) = found
        if first == second:
            return False
        a, b = resistors[first], resistors[second]
        return (a[1] == b[1] and a[0][2] == b[0][2] and _fixed(a[2], ("l",)) == _fixed(b[2], ("l",))
                and value(a[2].get("m", "1")) == 1 and value(b[2].get("m", "1")) == 1)

    def walk(start, node):
        """Segments and inner nodes from the end node start through the segment index node."""
        segments, nodes, here = [node], [], start
        while True:
            ends = resistors[segments[-1]][0][:2]
            there = ends[1] if ends[0] == here else ends[0]
            if not inner(there):
                return segments, nodes, there
            nodes.append(there)
            segments.append(next(index for index, _ in uses[there] if index != segments[-1]))
            here = there

    seen, chains = set(), {}
    for node in sorted(uses):
        if not inner(node) or node in seen:
            continue
        # walk back to one end, then along the whole chain
        here, segment = node, uses[node][0][0]
        while True:
            ends = resistors[segment][0][:2]
            there = ends[1] if ends[0] == here else ends[0]
            if not inner(there):
                break
            segment = next(index for index, _ in uses[there] if index != segment)
            here = there
        segments, nodes, last = walk(there, segment)
        if there > last:
            segments, nodes, there, last = segments[::-1], nodes[::-1], last, there
        seen.update(nodes)
        nodes_, model, params = resistors[segments[0]]
        key = (there, last, model, nodes_[2], _fixed(params, ("l",)),
               tuple(value(resistors[index][2]["l"]) for index in segments))
        chains.setdefault(key, []).append(nodes)

    rename = {}
    for members in chains.values():
        for nodes in members[1:]:
            rename.update(zip(nodes, members[0]))
    if not rename:
        return text, 0
    out = []
    for raw in lines:
        words = raw.split()
        if raw[:1].lower() in "xc" and any(word in rename for word in words[1:]):
            raw = " ".join([words[0]] + [rename.get(word, word) for word in words[1:]])
        out.append(raw)
    return "\n".join(out) + "\n", len(rename)


# FLOATING CONDUCTORS
# The extraction writes each resistor body as a net of its own, held only by a 1e15 ohm resistor to ground and
# capacitors, while the kit's resistor model carries the body's own capacitance. Such a net is removed by the
# star-mesh transform: neighbours i and j of a node whose capacitors sum to C gain C_i C_j / C between them, which
# is exact for a node that only capacitors reach.
FLOAT = 1e12


def drop_floating(text):
    """The netlist without its floating conductors, and their count."""
    lines = text.splitlines()
    caps, held, other = {}, set(), set()
    for raw in lines:
        words = raw.split()
        if not words or raw[:1] in "*.+":
            continue
        kind = raw[:1].lower()
        if kind == "c" and len(words) >= 4:
            for node in words[1:3]:
                caps.setdefault(node, []).append(words)
        elif kind == "r" and len(words) >= 4 and "0" in words[1:3] and value(words[3]) >= FLOAT:
            held.update(node for node in words[1:3] if node != "0")
        else:
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            other.update(words[1:split])
    floating = {node for node in held if node not in other}
    if not floating:
        return text, 0
    # one node at a time, so that floating nets that touch each other are reduced in turn
    links = {}
    for node in floating:
        for words in caps.get(node, []):
            first, second = words[1:3]
            if first != second:
                links.setdefault(first, {})[second] = links.get(first, {}).get(second, 0.0) + value(words[3])
                links.setdefault(second, {})[first] = links.get(second, {}).get(first, 0.0) + value(words[3])
    for node in sorted(floating):
        neighbours = links.pop(node, {})
        for far in neighbours:
            links[far].pop(node, None)
        total = sum(neighbours.values())
        if total <= 0:
            continue
        names = sorted(neighbours)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                added = neighbours[first] * neighbours[second] / total
                links[first][second] = links[first].get(second, 0.0) + added
                links[second][first] = links[second].get(first, 0.0) + added
    extra = {}
    for first, row in links.items():
        for second, capacitance in row.items():
            if first < second and first not in floating and second not in floating:
                extra[(first, second)] = capacitance
    out = []
    for raw in lines:
        words = raw.split()
        if words and raw[:1].lower() in "cr" and floating & set(words[1:3]):
            continue
        out.append(raw)
    end = max(i for i, raw in enumerate(out) if raw.lower().startswith(".ends"))
    added = [f"Cf{i} {a} {b} {number(c)}" for i, ((a, b), c) in enumerate(sorted(extra.items())) if c >= 1e-21]
    return "\n".join(out[:end] + added + out[end:]) + "\n", len(floating)


# Capacitors between the same two nodes, which the series merge multiplies, become one.
def merge_capacitors(text):
    lines, totals, first, count = [], {}, {}, {}
    for raw in text.splitlines():
        words = raw.split()
        if raw[:1].lower() == "c" and len(words) == 4:
            pair = frozenset(words[1:3])
            if len(pair) == 1:
                continue
            if pair not in totals:
                totals[pair], first[pair], count[pair] = 0.0, raw, 0
                lines.append(pair)
            totals[pair] += value(words[3])
            count[pair] += 1
            continue
        lines.append(raw)
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
        elif count[line] == 1:
            out.append(first[line])
        else:
            out.append(" ".join(first[line].split()[:3] + [number(totals[line])]))
    return "\n".join(out) + "\n"


def merge(text):
    """The netlist with its series resistors, parallel devices and parallel capacitors merged, and counts of
    devices before and after."""
    text, _ = drop_floating(text)
    text, _ = join_chains(text)
    text = merge_capacitors(text)
    lines, groups, before = [], {}, 0
    for raw in text.splitlines():
        if raw.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if not raw[:1].lower() == "x":
            lines.append(raw)
            continue
        name, nodes, model, params = parse(raw)
        key = key_of(nodes, model, params)
        if key is None:
            lines.append(raw)
            continue
        before += 1
        if key not in groups:
            kind = MosGroup if model in MOS else ResistorGroup if model in RESISTORS else MimGroup
            groups[key] = kind(name, nodes, model, params)
            lines.append(groups[key])
        groups[key].add(nodes, params)
    out = [line.line() if isinstance(line, Group) else line for line in lines]
    return "\n".join(out) + "\n", before, len(groups)


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    if ".subckt" not in text.lower():
        raise NetlistError(f"{source} holds no subcircuit")
    Path(target).write_text("* Parallel devices and series chains merged by layout/merge.py from " + Path(source).name + "\n" + text)
    print(f"{source}: {before} devices merged into {after}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
