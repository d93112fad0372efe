"""Command-bench plumbing: the corner from signoff, deck runs and printed figures."""

import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# parents are not leaf cells, so signoff leaves them to the decks
PARENTS = ["biquad", "hopin_analog", "hopin"]


class BenchError(RuntimeError):
    """A run that did not produce its figures."""


def need(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


class Corner:
    """The corner and run folder that signoff hands a command bench."""

    def __init__(self):
        self.header = need("SIGNOFF_HEADER")
        self.netlist = need("SIGNOFF_NETLIST")
        self.folder = need("SIGNOFF_DIR")
        self.name = need("SIGNOFF_CORNER")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.temp = float(need("SIGNOFF_TEMP"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} does not exist")
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def parameter(self, name, default=None):
        value = os.environ.get("SIGNOFF_" + name.upper())
        if value in (None, ""):
            if default is None:
                raise BenchError(f"parameter {name} is not set")
            return default
        return float(value)

    def includes(self, parents=PARENTS):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        drawn = self.defined()
        lines += [f".include {os.path.join(ROOT, 'cells', parent + '.spice')}"
                  for parent in parents if parent not in drawn]
        return "\n".join(lines)

    def defined(self):
        """Subcircuits that the netlist from signoff already holds, such as a drawn block."""
        names = set()
        with open(self.netlist) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt":
                    names.add(words[1].lower())
        return names

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, deck, restarts=2):
        """Run one deck in batch mode; any ngspice error or missing output fails.

        A co-simulation that does not start can leave ngspice waiting on its
        Icarus thread with no CPU at all, as one whose image could not be
        opened did. Such a run is killed after STALL seconds without CPU and
        started again, at most `restarts` times, and each restart is reported
        on stderr.
        """
        deck_path = self.path(name + ".sp")
        log_path = self.path(name + ".log")
        with open(deck_path, "w") as handle:
            handle.write(deck)
        for attempt in range(restarts + 1):
            with open(log_path, "w") as log:
                returncode = watch(["ngspice", "-b", deck_path], self.folder, log)
            if returncode is not None:
                break
            if attempt == restarts:
                raise BenchError(f"{name}: ngspice stalled in every one of {restarts + 1} starts")
            print(f"{name}: ngspice used no CPU for {STALL} s (co-simulation stalled), "
                  f"restart {attempt + 1} of {restarts}", file=sys.stderr, flush=True)
        with open(log_path) as handle:
            text = handle.read()
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
               or "timestep too small" in line.lower() or "no such vector" in line.lower()
               or "unable to open" in line.lower() or "mismatched xspice/co-simulator" in line.lower()]
        if returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed (exit {returncode}): " + "; ".join(bad[:3]))
        return text


STALL = 60
POLL = 2


def cpu_seconds(pid):
    """User and system CPU of a live process, from /proc."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def watch(command, folder, log, stall=None, poll=None):
    """Exit code of command, or None when it used no CPU for `stall` seconds."""
    stall = STALL if stall is None else stall
    poll = POLL if poll is None else poll
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    last_progress = time.monotonic()
    last_cpu = 0.0
    while True:
        try:
            return process.wait(timeout=poll)
        except subprocess.TimeoutExpired:
            pass
        now = time.monotonic()
        try:
            cpu = cpu_seconds(process.pid)
        except (OSError, IndexError, ValueError):
            if process.poll() is not None:
                return process.returncode
            process.kill()
            process.wait()
            raise BenchError(f"the CPU time of {command[0]} cannot be read")
        if cpu > last_cpu:
            last_cpu, last_progress = cpu, now
        if now - last_progress > stall:
            process.kill()
            process.wait()
            return None


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    try:
        body()
    except Exception as error:  # every failure must end the run non-zero
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
