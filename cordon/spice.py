"""Running ngspice decks inside a signoff command bench."""

import os
import re
import resource
import signal
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff set up for this run."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this through signoff") from None
        self.cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def compose(corner, deck, folder, extra=""):
    """A runnable deck: the corner's header, the cells under test, the kit's standard cells, then the deck.

    The corner's supply and the extra lines come last, because the last .param wins."""
    lines = Path(deck).read_text().split("\n")
    cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", corner.netlist.read_text()))
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            # the deck's own copies of the cells under test and of the kit's cells give way to the corner's
            named = Path(os.path.expandvars(match[1]))
            if named.stem.lower() in cells or named.name == corner.cells.name:
                continue
            if not named.is_absolute() and (Path(deck).parent / named).exists():
                line = f".include {(Path(deck).parent / named).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    text = "\n".join([lines[0], corner.header.read_text(), f".include {corner.netlist}", f".include {corner.cells}", *body,
                      f".param vdd={corner.vdd:g}", extra, ".end", ""])
    path = Path(folder) / Path(deck).name
    path.write_text(text)
    return path


def cpu_limit(seconds):
    """A preexec function that bounds a child's CPU time, so a hung run ends whatever the machine's load."""
    seconds = int(seconds)
    if seconds <= 0:
        raise ValueError("a CPU limit must be positive")

    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 10))

    return apply


def past_cpu_limit(returncode):
    """True when a child ended on its CPU limit (SIGXCPU at the soft limit, SIGKILL at the hard one)."""
    return returncode in (-signal.SIGXCPU, -signal.SIGKILL)


def run(deck, folder, cpu_seconds):
    """Run a deck in batch mode, bounded by its simulated time and, against a hang, by CPU seconds.

    Returns (log, CPU seconds of this run alone, accepted time points, wall seconds)."""
    started = time.monotonic()
    log = Path(folder) / (Path(deck).stem + ".log")
    notes = log.with_suffix(".err")
    # ngspice's notes go to their own file, since they can land inside a printed line
    with open(log, "w") as out, open(notes, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL, preexec_fn=cpu_limit(cpu_seconds))
        # wait4 gives the run's own resource use, since other runs of the same script may end meanwhile
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if past_cpu_limit(process.returncode):
        raise SimulationError(f"ngspice ran past its limit of {int(cpu_seconds)} CPU seconds on {Path(deck).name}; see {log}")
    text = log.read_text(errors="replace") + "\n" + notes.read_text(errors="replace")
    if process.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"ngspice failed on {Path(deck).name} (exit {process.returncode}): "
                              f"{found[0] if found else 'no message'}; see {log}")
    points = re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)
    return text, cpu, int(points[-1]) if points else 0, time.monotonic() - started


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape} values for {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}
