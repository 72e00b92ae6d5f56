"""Drawn core alone: f at every code with VREP at 0.9 V behind the buffer's output impedance and decoupling."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import core_alone, measure, session, spice  # noqa: E402

VREP = 0.9


def main():
    env = spice.environment()
    with core_alone.Core(env, "core_trim", code=0, vrep=VREP) as core:
        freq = [core.start()["f"]]
        freq += [core.at_code(code)["f"] for code in range(1, 32)]

    for code, f in enumerate(freq):
        print(f"code {code:2d}: f {f / 1e9:.4f} GHz")
    print("\n".join(measure.trim_lines(freq)))
    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()
