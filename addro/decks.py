"""The analog top on a rig for the command benches: pins through their source impedances, loads on CLK and
DIV8, and one ngspice session that moves it from code to code and from VCTRL to VCTRL.

EN is high from the operating point, with the bias loops put in their live state by .nodeset and the first
stage's output held low by .ic, so each transient starts with VREP near its level and the ring starting from
one valid state. Start-up from EN is the business of the top and startup benches, not of these sweeps.
"""

import math
import re
from pathlib import Path

import numpy as np

from addro import measure, search, session, spice

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["vbuf", "addro"]   # the core comes from signoff, drawn or schematic
STEP = 10e-12           # trapezoidal at 10 ps read f 0.11 % under a converged 2 ps run (core alone, code 16)
LOAD_CLK = "30f"
LOAD_DIV8 = "28f"       # the search logic's DIV8 net as routed (27.8 fF in the flow bench)
R_CODE = "1k"           # the search logic's output drivers
SETTLE_LOOKS = 25       # at most about 100 ns from the operating point or a change of VCTRL
SETTLE_F = 2e-4         # settled when f moves less than this share between looks
SETTLE_VREP = 0.5e-3    # and VREP less than this (V)
QUIET_LOOKS = 2         # looks in a row, so that the turn of a slow ring in VREP does not pass for settling
CODE_SETTLE = 3.0e-9    # after a code change: the drawn bank's inner nodes read steps up to 0.6 % off after 1 ns
PERIODS = 8             # periods of CLK in a look: one whole cycle of DIV8, whose load moves short readings by 0.1 %
SEARCH_SETTLE = 3e-9    # after a code change in a search run on the rig
FORCE = 0.9             # VFORCE


def _header(path):
    """The corner header without the temperature and VDD, which the rig sets itself."""
    lines = Path(path).read_text().splitlines()
    keep = [line for line in lines
            if not re.match(r"\s*\.temp\b", line, re.I) and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(keep)


def defined_cells(netlist):
    """Names of the subcircuits that a netlist file defines."""
    text = Path(netlist).read_text() if Path(netlist).exists() else ""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def core_drawn(netlist):
    """True when the netlist holds the drawn core's flat extraction, False when it holds the core's schematic."""
    cells = defined_cells(netlist)
    if "core" not in cells:
        raise spice.SimulationError(f"{netlist} defines no core")
    return "trim_bank" not in cells


def check_core_nodes(netlist, nodes):
    """Fail when the core's subcircuit lacks a net that a deck sets, because ngspice ignores an .ic on a missing node."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"(?ms)^\s*\.subckt\s+core\b(.*?)^\s*\.ends", text)
    nets = set(re.findall(r"[^\s=()]+", body[1])) if body else set()
    missing = [node for node in nodes if node.lower() not in nets]
    if missing:
        raise spice.SimulationError(f"{netlist}: the core has no net " + ", ".join(missing))


def inner_nodes(drawn):
    """The trim banks' inner nodes, as the drawn core's flat extraction names them (x1/n becomes x1_n) or as the
    schematic's hierarchy does."""
    join = "_" if drawn else "."
    return [f"xdut.xcore.xbank{bank}{join}n{side}{bit}" for bank in (1, 2, 3) for bit in range(5) for side in "ab"]


def deck(vdd, vddh, temp, header, netlist, code=16, vctrl=0.9, test_force=True, charge=None, start=None):
    drawn = core_drawn(netlist)
    if drawn:
        held = [node.split(".")[-1] for node in inner_nodes(True)] if charge is not None else []
        check_core_nodes(netlist, ["p1"] + held)
    parents = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in PARENTS)
    bits = "\n".join(f"Vb{bit} b{bit}_src 0 dc {vdd * ((code >> bit) & 1):.6g}\nRb{bit} b{bit}_src b{bit} {R_CODE}"
                     for bit in range(5))
    return f"""* addro rig
{_header(header)}
.param vdd={vdd:.6g}
.temp {temp:.6g}
.include {netlist}
{parents}

* SUPPLIES
Vdd vdd 0 dc {vdd:.6g}
Vddh vddh 0 dc {vddh:.6g}

* PINS
Vctrl vctrl_src 0 dc {vctrl:.6g}
Rctrl vctrl_src vctrl 1k
Vforce vforce_src 0 dc {FORCE}
Rforce vforce_src vforce 50
Vtf tf_src 0 dc {vdd if test_force else 0.0:.6g}
Rtf tf_src tf 50
Ven en_src 0 dc {vdd:.6g}
Ren en_src en 50
{bits}

Xdut vctrl vforce tf en b0 b1 b2 b3 b4 clk div8 vdd vddh 0 addro
Cclk clk 0 {LOAD_CLK}
Cdiv8 div8 0 {LOAD_DIV8}

.nodeset v(xdut.vbp)={vddh - 0.9:.6g} v(xdut.vbs)={vddh - 1.0:.6g}
.ic v(xdut.xcore.p1)=0
{"" if charge is None else ".ic " + " ".join(f"v({node})={charge:.6g}" for node in inner_nodes(drawn))}
{"" if not start else ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in start.items())}
.options method=trap
.end
"""


def buffer_circuit(env, load, vctrl=FORCE, title="addro buffer path"):
    """The VCTRL buffer as the top wires it, VCTRL selected (TEST_FORCE low) from an ideal source, since the loop
    filter is not part of the macro, and the ring stood in for by its mean current drawn from VREP."""
    vdd, vddh = float(env["vdd"]), float(env["vddh"])
    return f"""* {title}
.include {env["header"]}
.include {env["netlist"]}
.include {ROOT / 'cells' / 'vbuf.spice'}

* SUPPLIES AND PINS
Vdd vdd 0 dc {vdd:.6g}
Vddh vddh 0 dc {vddh:.6g}
Ven en 0 dc {vdd:.6g}
Vtf tf 0 dc 0
Vctrl vctrl 0 dc {vctrl:.6g} ac 1
Vforce vforce 0 dc {FORCE}

* BUFFER PATH
Xshift_en en enh enhb vdd vddh 0 lshift
Xshift_force tf sel selb vdd vddh 0 lshift
Xmux vctrl vforce sel selb vin vddh 0 vmux
Xbias enh enhb vbp vbs vddh 0 bias
Xbuffer vin vrep vrep enh enhb vbp vbs vddh 0 vbuf

* RING LOAD
Iload vrep 0 dc {load:.6g}

.nodeset v(vbp)={vddh - 0.9:.6g} v(vbs)={vddh - 1.0:.6g}
"""


def settled(point, last, settle_f, settle_vrep, settle_duty=None, still=None):
    """True when two looks in a row differ by less than the given amounts."""
    moves = [abs(point["f"] / last["f"] - 1) < settle_f, abs(point["vrep"] - last["vrep"]) < settle_vrep]
    if settle_duty is not None:
        moves.append(abs(point["duty"] - last["duty"]) < settle_duty)
    for name, limit in (still or {}).items():
        moves.append(abs(point[name] - last[name]) < limit)
    return all(moves)


def _mean(time, value):
    """Time-weighted mean of a waveform sampled at uneven steps."""
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


class Rig:
    """The analog top at one supply and temperature, in one ngspice session."""

    def __init__(self, env, name, vdd=None, temp=None, code=16, vctrl=0.9, test_force=True, charge=None, step=STEP,
                 extra=None, start=None):
        """charge, when given, holds every inner node of the trim banks at that voltage in the operating point;
        extra names more vectors, each read as its mean over every look; start maps nodes to the levels that
        every operating point holds them at before the transient."""
        self.vdd = float(env["vdd"]) if vdd is None else vdd
        self.vddh = float(env["vddh"])
        self.temp = float(env["temp"]) if temp is None else temp
        self.code, self.vctrl, self.test_force = code, vctrl, test_force
        text = deck(self.vdd, self.vddh, self.temp, env["header"], env["netlist"], code, vctrl, test_force, charge,
                    start)
        self.inner = inner_nodes(core_drawn(env["netlist"]))
        self.session = session.Session(text, env["dir"], name, step)
        self.f = None
        self.extra = dict(extra or {})

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    # SOURCES
    def set_code(self, code):
        if not 0 <= code < 32:
            raise ValueError(f"code {code} out of range")
        for bit in range(5):
            self.session.alter(f"vb{bit}", self.vdd * ((code >> bit) & 1))
        self.code = code

    def set_pins(self, vctrl=None, test_force=None):
        """New VCTRL or TEST_FORCE: a step through the pin's source resistance, in a running transient or
        at the next operating point."""
        if vctrl is not None:
            self.session.alter("vctrl", vctrl)
            self.vctrl = vctrl
        if test_force is not None:
            self.session.alter("vtf", self.vdd if test_force else 0.0)
            self.test_force = test_force

    # RUNNING
    def start(self, settle_f=SETTLE_F, settle_vrep=SETTLE_VREP, settle_duty=None, still=None):
        """A new operating point and transient, then run until f and VREP have settled."""
        self.session.start(["v(clk)", "v(xdut.vrep)"] + list(self.extra.values()))
        return self.settle(settle_f, settle_vrep, settle_duty, still)

    def settle(self, settle_f=SETTLE_F, settle_vrep=SETTLE_VREP, settle_duty=None, still=None):
        """Run on, a look at a time, until f and VREP (and the duty, when settle_duty is given: the clock
        buffer's duty loop takes some 30 to 90 ns) move less than the given amounts between looks. still maps
        names of extra vectors to the most that each may move between looks."""
        last, quiet, self.trace = None, 0, []
        for _ in range(SETTLE_LOOKS):
            point = self.look()
            self.trace.append(point)
            quiet = quiet + 1 if last is not None and settled(point, last, settle_f, settle_vrep, settle_duty, still) \
                else 0
            if quiet == QUIET_LOOKS:
                return point
            last = point
        raise spice.SimulationError(f"{self.session.name}: not settled in {SETTLE_LOOKS} looks: " + ", ".join(
            f"{p['f'] / 1e9:.5f} GHz {p['vrep']:.4f} V" + "".join(f" {name} {p[name]:.4f}" for name in still or {})
            for p in self.trace[-4:]))

    def look(self, periods=PERIODS, extra=4):
        """Run on for periods of CLK and measure f, duty and VREP over exactly that many from the first rising
        edge; runs on a little at a time, at most extra times, while the window holds too few."""
        begin = self.session.time
        guess = self.f if self.f else 2e9
        self.session.advance((periods + 1.3) / guess)
        for attempt in range(extra + 1):
            try:
                return self._measure(begin, periods)
            except measure.MeasureError:
                if attempt == extra:
                    raise
                self.session.advance(periods / 4 / guess)

    def _measure(self, begin, periods):
        time, (clk, vrep, *others) = self.session.waveforms(["v(clk)", "v(xdut.vrep)"] + list(self.extra.values()))
        level = self.vdd / 2
        edges = measure.crossings(time, clk, level, "rise")
        edges = edges[edges >= begin]
        if edges.size < periods + 1:
            raise measure.MeasureError(f"{edges.size} rising edges since {begin:.4g} s, need {periods + 1}")
        first, last = edges[0], edges[periods]
        inside = (time >= first) & (time <= last)
        point = {
            "f": measure.frequency(time, clk, level, start=first, periods=periods),
            "duty": measure.duty(time, clk, level, start=first, periods=periods),
            "vrep": _mean(time[inside], vrep[inside]),
            "vrep_max": float(np.max(vrep[inside])),
            "code": self.code, "vctrl": self.vctrl,
        }
        for name, value in zip(self.extra, others):
            point[name] = _mean(time[inside], value[inside])
        self.f = point["f"]
        return point

    def at_code(self, code, settle=CODE_SETTLE):
        """f at a new code, the transient running on."""
        self.set_code(code)
        self.session.advance(settle)
        return self.look()

    def sweep_codes(self, codes):
        return [self.at_code(code) for code in codes]


def trim_sweep(env, name, vdd=None, temp=None):
    """f at every code, VFORCE selected: from the operating point at code 0, then codes 1 to 31 in turn, so that
    each step moves the ring's current into VREP by little and the buffer keeps up."""
    with Rig(env, name, vdd=vdd, temp=temp, code=0) as rig:
        first = rig.start()
        return [first] + rig.sweep_codes(range(1, 32))


def searched_code(rig, settle=SEARCH_SETTLE):
    """The code that the search picks with its counts taken on the rig, one code at a time as it asks."""
    return search.search(count_of_code(rig, settle))


def count_of_code(rig, settle=SEARCH_SETTLE):
    """The search's count at a code, from the frequency that the rig measures there."""
    def counted(code):
        point = rig.at_code(code, settle)
        if not math.isfinite(point["f"]):
            raise spice.SimulationError(f"no frequency at code {code}")
        return search.count(point["f"])
    return counted
