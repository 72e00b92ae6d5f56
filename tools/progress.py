import re
import sys
from pathlib import Path

STOP = re.compile(r"^> stop when time > (\S+)$", re.MULTILINE)
BIT = re.compile(r"^> alter vb(\d) dc=(\S+)$", re.MULTILINE)


def progress(text, vdd_half=0.5):
    """Simulated time (ns) and the code last set, from an ngspice session's log; None before the first run."""
    stops = STOP.findall(text)
    if not stops:
        return None
    bits = {}
    for bit, level in BIT.findall(text):
        bits[int(bit)] = float(level) > vdd_half
    code = sum(1 << bit for bit, high in bits.items() if high) if len(bits) == 5 else None
    return float(stops[-1]) * 1e9, code


def main(folder):
    logs = sorted(Path(folder).glob("spec/*/*/*.log"), key=lambda path: path.stat().st_mtime)
    logs = [log for log in logs if log.name != "command.log"]
    if not logs:
        print("  starting")
        return
    found = progress(logs[-1].read_text(errors="replace"))
    if found is None:
        print("  operating point")
        return
    time_ns, code = found
    print(f"  {time_ns:6.1f} ns simulated" + ("" if code is None else f", code {code}"))


if __name__ == "__main__":
    main(sys.argv[1])
