import os
import re
import resource
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "addro_search"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 40    # the search logic took 3 to 13 minutes on the machines met (doc/failures.md)
STA_MINUTES = 5

# The parasitics are the stock flow's own OpenRCX extraction of the routed design (6_final.spef), one set for both
# corners, since the platform gives one rule file.
STA_SCRIPT = """\
read_db {odb}
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay min_max -group_path_count 1 -digits 4

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {{
  if {{![[$inst getMaster] isFiller]}} {{ incr cells }}
}}
set micron [$block getDbUnitsPerMicron]
puts "cell_count $cells"
puts "core_area_um2 [format %.1f [expr {{[[ord::get_db_core] area] / double($micron * $micron)}}]]"
"""


# Idle power of the logic after a completed search, as a user meets it: DIV8 runs at 250 MHz (the ring trimmed to
# 2.0 GHz) and REFCLK at 50 MHz, while EN, TEST_FORCE and TRIM hold still. The search then sits in DONE with its done
# flag set and its DIV8 gate flops low, so the enable of every clock gate is low, which search_tb checks over 200
# REFCLK periods after TRIM_DONE. OpenSTA cannot know what a register holds, so those enables are given that
# state (always low, never switching) and every other activity is propagated from the clocks and the inputs.
POWER_SCRIPT = """\
read_db {odb}
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_sdc {sdc}
create_clock -name div8 -period {div8_ns} [get_ports div8]
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks div8]
set_propagated_clock [all_clocks]
read_spef {spef}
set_power_activity -input -activity 0

set enables {{}}
foreach gate [get_cells *] {{
  if {{[get_property $gate ref_name] == "{gate_cell}"}} {{ lappend enables [get_pins [get_full_name $gate]/GATE] }}
}}
puts "clock_gates [llength $enables]"
if {{[llength $enables] > 0}} {{ set_power_activity -pins $enables -activity 0 -duty 0 }}

puts "power begin"
report_power -digits 6
puts "power end"
"""
DIV8_IDLE_NS = 4.0
GATE_CELL = "sg13g2_lgcp_1"


class FlowError(Exception):
    pass


def run(command, cwd, log, minutes):
    """Runs a command with its output in log, and fails loudly on an error or when it outlives its limit."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            # The tools run under make, so the whole group is stopped.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} stopped at its limit of {minutes} minutes, see {log}")
    if process.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {process.returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


# REPORT PARSING

def route_violations(route_log, drc_report):
    """Violations left by the detailed router's last pass, with the antenna nets found after it."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antenna:
        raise FlowError("no antenna check in the detailed router's log")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and listed == 0:
        raise FlowError("the routed design's DRC report lists nothing that it can be counted by")
    return max(int(counts[-1]), listed) + int(antenna[-1])


def worst_slacks(report):
    """Worst setup and hold slack over the paths of an OpenSTA report_checks, each with its own Path Type."""
    worst = {"max": None, "min": None}
    blocks = re.split(r"^(?=Startpoint:)", report, flags=re.MULTILINE)[1:]
    for block in blocks:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not kind or not slack:
            raise FlowError("a path in the timing report has no path type or no slack")
        value = float(slack.group(1))
        violated = slack.group(2) == "VIOLATED"
        if (value > 0 and violated) or (value < 0 and not violated):
            raise FlowError(f"slack {value} disagrees with its verdict {slack.group(2)}")
        # A violation smaller than the printed digits reads -0.0000, which must not pass as zero.
        if violated:
            value = min(value, -1e-4)
        if worst[kind.group(1)] is None or value < worst[kind.group(1)]:
            worst[kind.group(1)] = value
    if worst["max"] is None or worst["min"] is None:
        raise FlowError("the timing report holds no setup path or no hold path")
    return worst["max"], worst["min"]


def setup_warnings(log):
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError("no check_setup section in the timing log")
    return found.group(1).strip()


def total_power(log):
    """Total power (W) from an OpenSTA report_power."""
    found = re.search(r"^power begin\n(.*?)^power end$", log, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError("no power section in the power log")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", found.group(1), re.MULTILINE)
    if not total:
        raise FlowError("the power report has no Total line")
    try:
        internal, switching, leakage, whole = map(float, total.groups())
    except ValueError:
        raise FlowError(f"unreadable Total line in the power report: {total.group(0).strip()}") from None
    if whole <= 0 or abs(internal + switching + leakage - whole) > 1e-3 * whole:
        raise FlowError(f"the power report's Total does not add up: {total.group(0).strip()}")
    return whole


def clock_gates(log):
    """Clock gates whose enables the power script held low; a design without one has nothing to idle."""
    found = re.findall(r"^clock_gates (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no clock gate count in the power log")
    if int(found[0]) == 0:
        raise FlowError(f"the routed design holds no {GATE_CELL}, so its clocks are never gated")
    return int(found[0])


def design_size(log):
    cells = re.search(r"^cell_count (\d+)$", log, re.MULTILINE)
    area = re.search(r"^core_area_um2 (\d+\.\d+)$", log, re.MULTILINE)
    if not cells or not area:
        raise FlowError("no cell count or core area in the timing log")
    return int(cells.group(1)), float(area.group(1))


# FLOW

def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def make_variable(work, name):
    text = run(make_command(work) + [f"print-{name}"], work, work / f"print_{name}.log", 1)
    found = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
    if not found:
        raise FlowError(f"the flow gives no {name}")
    return found.group(1).split()


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set; the flow's folders go in it")
    work = Path(tempfile.mkdtemp(prefix="orfs_", dir=os.environ["SIGNOFF_DIR"])).resolve()

    # Place and route
    run(make_command(work) + ["finish"], work, work / "make.log", FLOW_MINUTES)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Routing
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    drc_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not route_log.is_file() or not drc_report.is_file():
        raise FlowError("the detailed router left no log or no DRC report")
    print(f"route_violations = {route_violations(route_log.read_text(), drc_report.read_text())}")

    # Timing, one corner a session
    for corner in CORNERS:
        libs = make_variable(work, f"{corner.upper()}_LIB_FILES")
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(odb=results / "6_final.odb", spef=results / "6_final.spef",
                                            sdc=SDC, libs=" ".join(libs)))
        log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                  work, work / f"sta_{corner}.log", STA_MINUTES)
        warnings = setup_warnings(log)
        if warnings:
            raise FlowError(f"check_setup at the {corner} corner:\n{warnings}")
        setup, hold = worst_slacks(log)
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")

    # Idle power at typical
    libs = make_variable(work, "TYP_LIB_FILES")
    script = work / "power.tcl"
    script.write_text(POWER_SCRIPT.format(odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
                                          libs=" ".join(libs), div8_ns=DIV8_IDLE_NS, gate_cell=GATE_CELL))
    power_log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                    work, work / "power.log", STA_MINUTES)
    print(f"clock_gates = {clock_gates(power_log)}")
    print(f"idle_power_uw = {1e6 * total_power(power_log):.3f}")

    cells, area = design_size(log)
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
