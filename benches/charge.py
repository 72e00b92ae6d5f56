"""Stored-charge bench: f at code 16 when the operating point starts every inner node of the trim banks at VSS,
and again at VDD, as charge left from standby could leave them. With the bias resistors the two must agree."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import decks, measure, session, spice  # noqa: E402

CODE = 16
HOLD = 20e-9         # from the operating point to the reading
HELD = 0.1           # each inner node within this of its .ic at the first step (V)


def check_held(names, starts, level):
    """Fails unless every inner node started at level. ngspice ignores an .ic on a node that does not exist, and
    a wrong name would then start both runs alike and pass."""
    starts = np.asarray(starts, dtype=float)
    if len(names) == 0 or starts.shape != (len(names),) or not np.all(np.isfinite(starts)):
        raise measure.MeasureError("no start value for every inner node")
    off = [f"{name} {value:.3f} V" for name, value in zip(names, starts) if abs(value - level) > HELD]
    if off:
        raise measure.MeasureError(f"inner nodes not started at {level:.2f} V: " + ", ".join(off[:5]))


def main():
    env = spice.environment()
    vdd = float(env["vdd"])
    freq = {}
    for name, charge in (("low", 0.0), ("high", vdd)):
        with decks.Rig(env, f"charge_{name}", code=CODE, charge=charge) as rig:
            rig.session.start(["v(clk)", "v(xdut.vrep)"] + [f"v({node})" for node in rig.inner])
            time, values = rig.session.waveforms([f"v({node})" for node in rig.inner])
            check_held(rig.inner, [value[0] for value in values], charge)
            rig.session.advance(HOLD)
            freq[name] = rig.look()["f"]
        print(f"inner nodes at {charge:.2f} V: f {freq[name] / 1e9:.5f} GHz")
    print(f"charge_err_pct = {100 * abs(freq['high'] - freq['low']) / freq['low']:.4f}")
    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()
