"""One ngspice process driven through its pipe mode, for the benches that move a run from state to state.

A transient is run in pieces: each piece stops at a set time, and between pieces the benches alter sources
(the trim code, VCTRL) and read the waveform written so far. A new operating point (another VCTRL, VDD or
temperature) starts a new transient. Every reply is checked for ngspice errors, and a process that dies,
stalls past its step count or prints an error fails the bench.
"""

import os
import re
import subprocess
from pathlib import Path

from addro import spice

END = "@@end"
CPU_SECONDS = [0.0]     # ngspice CPU time (user and system) of every session closed in this process
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix"
                    r"|unknown command|is not a valid|doanalyses: iteration limit")


class Session:
    """ngspice -p on one deck in one folder; the deck must hold no .tran and no .control."""

    def __init__(self, deck, folder, name, step):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.step = step
        self.log = open(self.folder / f"{name}.log", "w")
        (self.folder / f"{name}.sp").write_text(deck)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.time = 0.0
        self.stop = 0.0
        self.running = False
        self.runs = 0
        self.command("set num_threads=1")

    def command(self, text):
        """Send lines to ngspice and return what it printed before the end marker; any error raises."""
        if self.process.poll() is not None:
            raise spice.SimulationError(f"{self.name}: ngspice has exited ({self.process.returncode})")
        self.log.write(f"> {text}\n")
        self.process.stdin.write(text + f"\necho {END}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                raise spice.SimulationError(f"{self.name}: ngspice exited during '{text}'\n" + "".join(lines[-15:]))
            if line.strip() == END:
                break
            lines.append(line)
        reply = "".join(lines)
        self.log.write(reply)
        self.log.flush()
        if ERRORS.search(reply):
            raise spice.SimulationError(f"{self.name}: ngspice failed on '{text}'\n{reply[-2000:]}")
        return reply

    def alter(self, source, value):
        self.command(f"alter {source} dc={value:.6g}")

    def start(self, saves, stop_big=1e-6):
        """A new transient from a new operating point, with the present source values; runs to time 0+."""
        self.command("destroy all")
        self.command("save " + " ".join(saves))
        self.command("delete all")
        self.command(f"stop when time > {self.step:.6g}")
        self.command(f"tran {self.step:.6g} {stop_big:.6g} 0 {self.step:.6g}")
        self.time = self.step
        self.stop = stop_big
        self.running = True
        self.runs += 1

    def advance(self, length):
        """Run the transient on by length (s)."""
        if not self.running:
            raise spice.SimulationError(f"{self.name}: no transient started")
        target = self.time + length
        # Past its stop time the transient ends quietly and the waveform stops growing.
        if target > self.stop:
            raise spice.SimulationError(f"{self.name}: the transient ends at {self.stop:.4g} s, before {target:.4g} s")
        self.command("delete all")
        self.command(f"stop when time > {target:.6g}")
        self.command("resume")
        self.time = target

    def waveforms(self, vectors):
        """Time and the named vectors of the present transient, as written so far."""
        path = self.folder / f"{self.name}.dat"
        if path.exists():
            path.unlink()
        self.command(f"wrdata {path.name} " + " ".join(vectors))
        return spice.read_wrdata(path, len(vectors))

    def close(self):
        """Quit ngspice, reap it and add its CPU time to CPU_SECONDS."""
        if self.process.returncode is None:
            # ngspice's own accounting of time points, rejections and iterations, into the session's log
            if self.process.poll() is None:
                try:
                    self.command("rusage all")
                except spice.SimulationError:
                    pass
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            CPU_SECONDS[0] += usage.ru_utime + usage.ru_stime
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
