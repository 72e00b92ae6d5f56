"""The drawn core alone in one ngspice session: VREP from a source behind the follower's output impedance and
the buffer's decoupling, the clock buffer's input stub and first two inverters on P3, and the code and VREP moved
within a running transient."""

import numpy as np

from addro import decks, measure, session, spice

# VREP's source, from the buffer's output admittance at typical and VCTRL 0.9 V with the core's 0.3 mA drawn
# (design bench vrep_zout): its real part at 2 GHz, the loop's shunt inductance at 1 MHz, and the decoupling.
R_VREP = 181
L_VREP = "1.21u"
C_VREP = "5.21p"
R_STIFF = 1             # the source while VREP steps, so that the decoupling follows at once
STIFF = 0.3e-9
C_STUB = "8.8f"         # P3's route to the clock buffer, as the whole circuit's clkbuf carries it
R_EN = 50
R_CODE = "1k"
STEP = 10e-12
PERIODS = 4             # a look; the core alone has no divider on P3 to modulate its period
CODE_SETTLE = 3.0e-9    # as the search waits; 1 ns read steps up to 0.6 % off on the drawn bank
SETTLE_LOOKS = 40       # a start from the operating point takes about 40 ns at typical
RUN_LIMIT = 4e-6        # core_trim's 32 settled codes took 1 us at slow_hot
SETTLE_F = 2e-4
PROBES = ["p1", "p2", "p3"]


def circuit(env, code=0, vrep=0.9, title="addro core alone"):
    """The core with its sources and loads, for decks that add their own analyses."""
    vdd = float(env["vdd"])
    bits = "\n".join(f"Vb{bit} b{bit}_src 0 dc {vdd * ((code >> bit) & 1):.6g}\nRb{bit} b{bit}_src b{bit} {R_CODE}"
                     for bit in range(5))
    return f"""* {title}
.include {env["header"]}
.include {env["netlist"]}

* SUPPLIES
Vdd vdd 0 dc {vdd:.6g}
Vrep vrep_src 0 dc {vrep:.6g}
Rrep vrep_src vrep {R_VREP}
Lrep vrep_src vrep {L_VREP}
Crep vrep 0 {C_VREP}

* PINS
Ven en_src 0 dc {vdd:.6g}
Ren en_src en {R_EN}
{bits}

* CORE AND CLOCK BUFFER LOAD
Xcore en b0 b1 b2 b3 b4 p3 vdd vrep 0 core
Cstub p3 0 {C_STUB}
Xln1 l1 p3 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xlp1 l1 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xln2 l2 l1 0 0 sg13_lv_nmos w=1.2u l=0.13u
Xlp2 l2 l1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
"""


def deck(env, code=0, vrep=0.9):
    return circuit(env, code, vrep) + """
.ic v(xcore.p1)=0
.options method=trap
.end
"""


def check_nodes(netlist):
    """The ring nodes that the deck sets and reads must be nets of the core."""
    decks.check_core_nodes(netlist, PROBES)


def mean_between(time, value, first, last):
    """Time-weighted mean of a waveform between two instants."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two samples between {first:.4g} and {last:.4g} s")
    t, v = time[inside], value[inside]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


class Core:
    """The core alone; look() reads f over a number of periods of P3 and, with current=True, the mean current that
    the VREP source delivers into the core over the same periods."""

    def __init__(self, env, name="core", code=0, vrep=0.9, current=False, periods=PERIODS):
        check_nodes(env["netlist"])
        self.periods = periods
        self.vdd = float(env["vdd"])
        self.code, self.vrep, self.current = code, vrep, current
        self.session = session.Session(deck(env, code, vrep), env["dir"], name, STEP)
        self.f = 1e9        # first guess, low so that the first look holds enough periods

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def vectors(self):
        return ["v(p3)"] + (["i(vrep)"] if self.current else [])

    def set_code(self, code):
        for bit in range(5):
            self.session.alter(f"vb{bit}", self.vdd * ((code >> bit) & 1))
        self.code = code

    def set_vrep(self, vrep):
        """A step of VREP through a stiff source, which then returns to the buffer's impedance. The loop's
        inductance still carries the old current, so VREP settles through L / R (about 8 ns) after the step."""
        self.session.command(f"alter rrep = {R_STIFF}")
        self.session.alter("vrep", vrep)
        self.session.advance(STIFF)
        self.session.command(f"alter rrep = {R_VREP}")
        self.vrep = vrep

    def start(self):
        self.session.start(self.vectors(), RUN_LIMIT)
        return self.settle()

    def look(self, extra=8):
        """f over exactly self.periods periods of P3 from its first rising edge in a new stretch of the run."""
        begin, periods = self.session.time, self.periods
        self.session.advance((periods + 1.3) / self.f)
        for attempt in range(extra + 1):
            time, waves = self.session.waveforms(self.vectors())
            try:
                edges = measure.crossings(time, waves[0], self.vdd / 2, "rise")
                edges = edges[edges >= begin]
                if edges.size < periods + 1:
                    raise measure.MeasureError(f"{edges.size} rising edges since {begin:.4g} s")
                point = {"f": periods / (edges[periods] - edges[0]), "code": self.code, "vrep": self.vrep}
                if self.current:
                    # i(vrep) runs from the source's plus node through it, so the core draws its negative
                    point["i_core"] = -mean_between(time, waves[1], edges[0], edges[periods])
                self.f = point["f"]
                return point
            except measure.MeasureError:
                if attempt == extra:
                    raise
                self.session.advance(periods / 4 / self.f)

    def settle(self):
        """Looks until f moves less than SETTLE_F between looks twice in a row."""
        last, quiet = None, 0
        for _ in range(SETTLE_LOOKS):
            point = self.look()
            quiet = quiet + 1 if last is not None and abs(point["f"] / last["f"] - 1) < SETTLE_F else 0
            if quiet == 2:
                return point
            last = point
        raise spice.SimulationError(f"f did not settle in {SETTLE_LOOKS} looks, last {point['f'] / 1e9:.5f} GHz")

    def at_code(self, code, settle=CODE_SETTLE):
        self.set_code(code)
        self.session.advance(settle)
        return self.settle()

    def at_vrep(self, vrep):
        self.set_vrep(vrep)
        return self.settle()
