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


def merge(text):
    """The netlist with its parallel devices merged, and counts of devices before and after."""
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
    Path(target).write_text("* Parallel devices merged by layout/merge.py from " + Path(source).name + "\n" + text)
    print(f"{source}: {before} devices merged into {after}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
