"""Capacitance of the drawn core's ring nodes, taken apart: the total from the change of f under a known test
capacitance, and each load's share from the charge that it takes over an edge of its ring node."""

import re

import numpy as np

from addro import measure, spice

RING = ["p1", "p2", "p3"]
STATIC = {"vss", "vdd", "vrep", "en", "0"} | {f"b{bit}" for bit in range(5)} | {f"s{bit}" for bit in range(5)}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos", re.I)


def core_body(text):
    """Lines of the core's subcircuit and the span that they take in the netlist."""
    match = re.search(r"(?ims)^\s*\.subckt\s+core\b.*?\n(.*?)^\s*\.ends", text)
    if not match:
        raise spice.SimulationError("the netlist defines no core")
    body = match[1]
    if re.search(r"(?m)^\+", body):
        raise spice.SimulationError("continuation lines in the core are not handled")
    return body.splitlines(), match.span(1)


def _replace_body(text, lines, span):
    return text[:span[0]] + "\n".join(lines) + "\n" + text[span[1]:]


def _ring(name):
    return name.lower() in RING


def branch_of(fields, node):
    """The load that one element puts on a ring node, or None for the node's own driver and for shorted dummies."""
    name = fields[0].lower()
    nets = [net.lower() for net in fields[1:]]
    if name.startswith("c"):
        other = nets[1] if nets[0] == node else nets[0]
        if other == node:
            return None
        if other in STATIC:
            return "wire_static"
        if other.startswith("xbank"):
            return "wire_inner"
        return "wire_moving"
    model = next((field for field in fields if "=" not in field and (MOS.fullmatch(field) or field.lower() == "cap_cmim")), "")
    if model.lower() == "cap_cmim":
        other = nets[1] if nets[0] == node else nets[0]
        if other == node:
            return None
        if other.startswith("xbank"):
            return "bank"
        if other.startswith("xstage") and other.endswith("_aux"):
            return "cc"
        return "mim_other"
    if MOS.fullmatch(model):
        drain, gate, source = nets[0], nets[1], nets[2]
        if gate != node:
            return None
        ends = [net for net in (drain, source) if _ring(net) or net.endswith("_aux")]
        load = ends[0] if ends else (drain if drain not in STATIC else source)
        if load.startswith("xstage") and load.endswith("_aux"):
            return "aux_" + MOS.fullmatch(model)[2].lower() + "mos"
        if _ring(load):
            return "main_gate"
        return "load_gate"
    raise spice.SimulationError(f"element {fields[0]} on {node} is of no known kind")


def split_ring(text, nodes=RING):
    """The netlist with every load of each ring node behind its own 0 V source (v<node>_<load>), and the sources'
    names. The node itself keeps the driver's drains."""
    lines, span = core_body(text)
    seen, sources, out = set(), {}, []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            out.append(line)
            continue
        lowered = [field.lower() for field in fields]
        for node in nodes:
            if node not in lowered[1:]:
                continue
            seen.add(node)
            branch = branch_of(fields, node)
            if branch is None:
                continue
            net = f"{node}_{branch}"
            fields = [fields[0]] + [net if field.lower() == node and "=" not in field else field for field in fields[1:]]
            sources.setdefault(node, set()).add(branch)
        out.append(" ".join(fields))
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise spice.SimulationError("the core has no net " + ", ".join(missing))
    for node in nodes:
        for branch in sorted(sources.get(node, ())):
            out.append(f"v{node}_{branch} {node} {node}_{branch} 0")
    return _replace_body(text, out, span), {node: sorted(sources.get(node, ())) for node in nodes}


def scale_wiring(text, factor, nodes=RING):
    """The netlist with every extracted wiring capacitor that touches a ring node scaled by factor."""
    lines, span = core_body(text)
    out, count = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and any(_ring(net) for net in fields[1:3]):
            fields[3] = f"{float(fields[3]) * factor:.6g}"
            count += 1
        out.append(" ".join(fields))
    if count == 0:
        raise spice.SimulationError("no wiring capacitor touches a ring node")
    return _replace_body(text, out, span)


def add_test_caps(text, value, nodes=RING):
    """The netlist with a capacitor of value (F) from each ring node to VSS. A node that the core lacks fails, since
    the capacitor would otherwise make a node of its own."""
    lines, span = core_body(text)
    header = re.search(r"(?im)^\s*\.subckt\s+core\b.*$", text)[0]
    nets = {word.lower() for line in [header] + lines for word in line.split()[1:] if "=" not in word}
    missing = [node for node in nodes if node.lower() not in nets]
    if missing:
        raise spice.SimulationError("the core has no net " + ", ".join(missing))
    lines = lines + [f"ctest_{node} {node} VSS {value:.6g}" for node in nodes]
    return _replace_body(text, lines, span)


def total_from_test(f_minus, f_plus, delta):
    """Node capacitance C from f at C - delta and C + delta, for f proportional to 1 / C."""
    if delta <= 0 or f_minus <= 0 or f_plus <= 0:
        raise measure.MeasureError("test capacitance and both frequencies must be positive")
    if f_plus >= f_minus:
        raise measure.MeasureError("f did not fall with the added capacitance")
    return delta * (f_minus + f_plus) / (f_minus - f_plus)


def share_from_scaling(total, f_base, f_scaled, scale):
    """Part of a node's capacitance C that, scaled by 1 + scale, moved f from f_base to f_scaled, for f
    proportional to 1 / C."""
    if scale == 0 or f_base <= 0 or f_scaled <= 0:
        raise measure.MeasureError("scale must be non-zero and both frequencies positive")
    return total * (f_base / f_scaled - 1) / scale


def edge_bounds(time, voltage, start, stop):
    """Samples in the window, and the indices of the extremes that bound each edge of voltage there."""
    time, voltage = measure._waveform(time, voltage)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], voltage[inside]
    if t.size < 8:
        raise measure.MeasureError("fewer than eight samples in the window")
    middle = (v.max() + v.min()) / 2
    marks = np.sort(np.concatenate([measure.crossings(t, v, middle, "rise"), measure.crossings(t, v, middle, "fall")]))
    if marks.size < 3:
        raise measure.MeasureError("fewer than three crossings of mid-swing in the window")

    # one extreme between successive mid-swing crossings
    extremes = []
    for first, last in zip(marks[:-1], marks[1:]):
        index = np.nonzero((t >= first) & (t <= last))[0]
        if index.size:
            extremes.append(index[np.argmax(v[index])] if v[index].mean() > middle else index[np.argmin(v[index])])
    if len(extremes) < 2:
        raise measure.MeasureError("fewer than two extremes in the window")
    return inside, t, v, list(zip(extremes[:-1], extremes[1:]))


def edge_capacitance(time, voltage, currents, start, stop):
    """Charge that each current carries between successive extremes of voltage, over its swing there, averaged over
    every edge in the window; each current flows from the node into its load."""
    inside, t, v, edges = edge_bounds(time, voltage, start, stop)
    result = {}
    for name, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != inside.shape:
            raise measure.MeasureError(f"current {name} does not match the time axis")
        current = current[inside]
        charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
        result[name] = float(np.mean([(charge[b] - charge[a]) / (v[b] - v[a]) for a, b in edges]))
    return result


def edge_gain(time, voltage, other, start, stop):
    """Mean swing of other over each edge of voltage, as a share of that edge's swing."""
    inside, t, v, edges = edge_bounds(time, voltage, start, stop)
    other = np.asarray(other, dtype=float)
    if other.shape != inside.shape:
        raise measure.MeasureError("the second waveform does not match the time axis")
    other = other[inside]
    return float(np.mean([(other[b] - other[a]) / (v[b] - v[a]) for a, b in edges]))
