"""ngspice runs for the command benches, in the folder that signoff gives."""

import contextlib
import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STARTED = time.monotonic()
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)")
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation interrupted|singular matrix|no convergence|"
    r"could not find|unknown subckt|unable to find",
    re.IGNORECASE,
)
PROMPT = re.compile(r"^ngspice \d+ -> ")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


# KLU runs the whole-circuit transients, the model's decks, the core's AC and operating points and
# the square waves of the margins 1.1 to 1.7 times faster with the same figures (design notes,
# Sign-off cost); it breaks .noise and moves the hd3 bench's sine by a few uV, so those keep the
# default solver
KLU = ".options klu"
# ngspice cuts the time-step tolerance trtol from 7 to 1 in any circuit with an XSPICE device, which
# the tuner's d_cosim is; the whole-circuit transients put back the default that every analog deck
# runs at, which gave the same codes, done times and f_o at tt in about 0.6 of the time (design
# notes, Sign-off cost)
TRTOL = "set xtrtol=7"


class SimulationError(RuntimeError):
    pass


def share():
    """How many decks a bench may run at once: the cores that signoff gives the bench, which it
    passes as OMP_NUM_THREADS, and one where nothing says."""
    value = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        cores = int(value)
    except ValueError:
        raise SimulationError(f"OMP_NUM_THREADS is {value!r}, not a count of cores") from None
    return max(1, cores)


def cost_minutes():
    """(CPU, wall) minutes of this process and every child it has waited for, since it started."""
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    return cpu / 60, (time.monotonic() - STARTED) / 60


def print_cost():
    """The bench's own cost, for the design notes' budget table."""
    cpu, wall = cost_minutes()
    print(f"bench_cpu_min = {cpu:.2f}")
    print(f"bench_wall_min = {wall:.2f}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


class Corner:
    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, *files, kit_cells=()):
        # ngspice expands no environment variable inside a .model string, so the
        # d_cosim path to the compiled tuner is resolved here
        netlist = self.netlist.read_text()
        resolved = self.folder / "cells_resolved.spice"
        write_once(resolved, netlist.replace("$ROOT", str(ROOT)))
        lines = [f".include {self.header}", f".include {resolved}"]
        missing = [c for c in kit_cells if f".subckt {c} " not in netlist]
        if missing:
            path = self.folder / "kit_cells.spice"
            write_once(path, kit_subckts(missing))
            lines.append(f".include {path}")
        lines += [f".include {ROOT / name}" for name in files]
        return "\n".join(lines)


def write_once(path, text):
    """Decks of one bench may start together, so a shared include is never rewritten in place."""
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def kit_subckts(names):
    """The named cells of the kit's sky130_fd_sc_hd netlist, for bench-level drivers."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text().splitlines()
    found = []
    for name in names:
        start = next((i for i, line in enumerate(text) if line.startswith(f".subckt {name} ")), None)
        if start is None:
            raise SimulationError(f"{name} is not in {library}")
        end = next(i for i in range(start, len(text)) if text[i].startswith(".ends"))
        found.append("\n".join(text[start:end + 1]))
    return "\n".join(found) + "\n"


def run(corner, name, text):
    """Run one deck in the corner's folder and return its printed figures and log."""
    # No wall-clock limit here: a slower machine must not fail a sound run. Every deck has a fixed
    # stop time and step ceiling, ngspice's iteration counts bound each point, and a transient whose
    # step collapses stops with "timestep too small", which the log check below turns into a failure.
    folder = prepare(corner, name)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "ROOT": str(ROOT)},
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, deck, result.returncode)
    return parse_figures(log), folder


def prepare(corner, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return folder


def check(log, deck, returncode=0):
    """Fail on any error line of ngspice's log, a failed exit or a transient operating point."""
    bad = [line for line in log.splitlines()
           if (FATAL.search(line) and "warning" not in line.lower()) or "mismatched xspice" in line.lower()]
    # ngspice falls back to a transient from zero when gmin and source stepping both fail, and that
    # state can hold a node railed, so such an operating point voids the run
    if "Transient op started" in log:
        bad.append("operating point failed: gmin and source stepping did not converge")
    if returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or log[-2000:]
        raise SimulationError(f"{deck} failed (exit {returncode}):\n{detail}")


class Session:
    """One ngspice process that keeps a circuit loaded and takes control lines a round at a time, so
    that a search which asks for operating points as it goes parses the kit's models once.

    Each round's lines end with an echo of a marker, and the round's output is read up to the line
    that holds the marker alone; ngspice bounds each analysis by its own iteration counts, and an
    ended process ends the read.
    """

    def __init__(self, corner, name, netlist):
        self.folder = prepare(corner, name)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(netlist.rstrip() + "\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.rounds = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, env={**os.environ, "ROOT": str(ROOT)},
        )

    def run(self, lines):
        """Send the control lines and return the figures that they printed."""
        self.rounds += 1
        marker = f"end_of_round_{self.rounds}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            # the prompt lines repeat the commands, which are neither output nor figures
            if not PROMPT.match(line):
                text.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.deck} ended in round {self.rounds} (exit {self.process.wait()}):\n"
                                  + "".join(text[-20:]))
        self.log.flush()
        log = "".join(text)
        check(log, self.deck)
        return parse_figures(log)

    def close(self):
        # a process that a round saw end has no stdin to write to, and that round's error stands
        with contextlib.suppress(BrokenPipeError):
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        self.log.close()
        if self.process.wait() != 0:
            raise SimulationError(f"{self.deck} exited with {self.process.returncode}")


def parse_figures(log):
    """Figures printed as 'name = number', by meas (with its trailing window) or echo."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [n for n in names if n not in figures]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return [figures[n] for n in names]
