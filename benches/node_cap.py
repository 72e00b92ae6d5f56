"""Drawn core alone at VREP 0.9 V, codes 0 and 31: a ring node's capacitance and its parts."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import core_alone, decks, measure, node_cap, session, spice  # noqa: E402

VREP = 0.9
CODES = (0, 31)
TEST = 10e-15           # on each ring node, a few % of f
WIRE_SCALE = -0.5       # ring wiring halved
WINDOW = 6              # periods read for the charges
LOADS = ["bank", "cc", "aux_pmos", "aux_nmos", "main_gate", "load_gate", "wire_static", "wire_inner", "wire_moving"]


class Probe(core_alone.Core):
    def __init__(self, env, name, extra):
        super().__init__(env, name, code=CODES[0], vrep=VREP)
        self.extra = extra

    def vectors(self):
        return super().vectors() + self.extra


def frequencies(env, name, text, extra=(), charges=None):
    path = Path(env["dir"]) / f"{name}.spice"
    path.write_text(text)
    freq = {}
    with Probe(env | {"netlist": str(path)}, name, list(extra)) as core:
        for code in CODES:
            point = core.start() if code == CODES[0] else core.at_code(code)
            freq[code] = point["f"]
            if charges is not None:
                begin = core.session.time
                core.session.advance(WINDOW / point["f"])
                time, waves = core.session.waveforms(core.vectors())
                charges[code] = time, waves[1:], begin
    return freq


def main():
    env = spice.environment()
    base = Path(env["netlist"]).read_text()
    decks.check_core_nodes(env["netlist"], ["xstage1_aux", "xstage2_aux"])
    split, branches = node_cap.split_ring(base)
    nodes = ["p1", "p2"]        # P3 also carries the deck's clock buffer load, outside the core
    extra = [f"v(xcore.{node})" for node in nodes] + ["v(xcore.xstage1_aux)", "v(xcore.xstage2_aux)"]
    names = [(node, branch) for node in nodes for branch in branches[node]]
    extra += [f"i(v.xcore.v{node}_{branch})" for node, branch in names]

    charges = {}
    f_base = frequencies(env, "split", split, extra, charges)
    f_minus = frequencies(env, "minus", node_cap.add_test_caps(base, -TEST))
    f_plus = frequencies(env, "plus", node_cap.add_test_caps(base, TEST))
    f_wire = frequencies(env, "wire", node_cap.scale_wiring(base, 1 + WIRE_SCALE))

    for code in CODES:
        total = node_cap.total_from_test(f_minus[code], f_plus[code], TEST)
        wiring = node_cap.share_from_scaling(total, f_base[code], f_wire[code], WIRE_SCALE)
        print(f"f_code{code}_ghz = {f_base[code] / 1e9:.5f}")
        print(f"f_minus_code{code}_ghz = {f_minus[code] / 1e9:.5f}")
        print(f"f_plus_code{code}_ghz = {f_plus[code] / 1e9:.5f}")
        print(f"f_wire_code{code}_ghz = {f_wire[code] / 1e9:.5f}")
        print(f"total_code{code}_ff = {total * 1e15:.2f}")
        print(f"wiring_f_code{code}_ff = {wiring * 1e15:.2f}")

        time, waves, begin = charges[code]
        for index, node in enumerate(nodes):
            currents = {branch: waves[2 * len(nodes) + names.index((node, branch))] for branch in branches[node]}
            parts = node_cap.edge_capacitance(time, waves[index], currents, begin, time[-1])
            for branch in LOADS:
                print(f"{node}_{branch}_code{code}_ff = {parts.get(branch, 0.0) * 1e15:.2f}")
            print(f"{node}_loads_code{code}_ff = {sum(parts.values()) * 1e15:.2f}")
            gain = node_cap.edge_gain(time, waves[index], waves[len(nodes) + index], begin, time[-1])
            print(f"{node}_aux_gain_code{code} = {gain:.3f}")

    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"node_cap: {error}")
