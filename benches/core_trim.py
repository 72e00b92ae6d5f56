"""Drawn core alone: f at every code with VREP at 0.9 V behind the buffer's output impedance and decoupling."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import decks, measure, session, spice  # noqa: E402

VREP = 0.9
R_VREP = 20             # follower's 1/gm
C_VREP = "5p"
R_EN = 50
R_CODE = "1k"
STEP = 10e-12
PERIODS = 8
CODE_SETTLE = 3.0e-9    # as the search waits; 1 ns read steps up to 0.6 % off on the drawn bank
SETTLE_LOOKS = 20
SETTLE_F = 2e-4
PROBES = ["p1", "p2", "p3"]


def deck(env):
    vdd = float(env["vdd"])
    bits = "\n".join(f"Vb{bit} b{bit}_src 0 dc 0\nRb{bit} b{bit}_src b{bit} {R_CODE}" for bit in range(5))
    return f"""* addro core alone
.include {env["header"]}
.include {env["netlist"]}

* SUPPLIES
Vdd vdd 0 dc {vdd:.6g}
Vrep vrep_src 0 dc {VREP}
Rrep vrep_src vrep {R_VREP}
Crep vrep 0 {C_VREP}

* PINS
Ven en_src 0 dc {vdd:.6g}
Ren en_src en {R_EN}
{bits}

* CORE AND CLOCK BUFFER LOAD
Xcore en b0 b1 b2 b3 b4 p3 vdd vrep 0 core
Xln1 l1 p3 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xlp1 l1 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xln2 l2 l1 0 0 sg13_lv_nmos w=1.2u l=0.13u
Xlp2 l2 l1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u

.ic v(xcore.p1)=0
.options method=trap
.end
"""


def check_nodes(netlist):
    """The ring nodes that the deck sets and reads must be nets of the core."""
    decks.check_core_nodes(netlist, PROBES)


class Core:
    def __init__(self, env):
        self.vdd = float(env["vdd"])
        self.session = session.Session(deck(env), env["dir"], "core_trim", STEP)
        self.f = 1e9        # first guess, low so that the first look holds enough periods

    def set_code(self, code):
        for bit in range(5):
            self.session.alter(f"vb{bit}", self.vdd * ((code >> bit) & 1))

    def look(self, extra=8):
        """f over exactly PERIODS periods of P3 from its first rising edge in a new stretch of the run."""
        begin = self.session.time
        self.session.advance((PERIODS + 1.3) / self.f)
        for attempt in range(extra + 1):
            time, (p3,) = self.session.waveforms(["v(p3)"])
            try:
                self.f = measure.frequency(time, p3, self.vdd / 2, start=begin, periods=PERIODS)
                return self.f
            except measure.MeasureError:
                if attempt == extra:
                    raise
                self.session.advance(PERIODS / 4 / self.f)

    def settle(self):
        last, quiet = None, 0
        for _ in range(SETTLE_LOOKS):
            f = self.look()
            quiet = quiet + 1 if last is not None and abs(f / last - 1) < SETTLE_F else 0
            if quiet == 2:
                return f
            last = f
        raise spice.SimulationError(f"f did not settle in {SETTLE_LOOKS} looks, last {f / 1e9:.5f} GHz")


def main():
    env = spice.environment()
    check_nodes(env["netlist"])
    freq = []
    core = Core(env)
    try:
        core.set_code(0)
        core.session.start(["v(p3)"])
        freq.append(core.settle())
        for code in range(1, 32):
            core.set_code(code)
            core.session.advance(CODE_SETTLE)
            freq.append(core.look())
    finally:
        core.session.close()

    for code, f in enumerate(freq):
        print(f"code {code:2d}: f {f / 1e9:.4f} GHz")
    print("\n".join(measure.trim_lines(freq)))
    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()
