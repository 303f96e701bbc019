"""Running ngspice decks inside a signoff command bench."""

import os
import re
import resource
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
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute() and (Path(deck).parent / match[1]).exists():
            line = f".include {(Path(deck).parent / match[1]).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    text = "\n".join([lines[0], corner.header.read_text(), f".include {corner.netlist}", f".include {corner.cells}", *body,
                      f".param vdd={corner.vdd:g}", extra, ".end", ""])
    path = Path(folder) / Path(deck).name
    path.write_text(text)
    return path


def run(deck, folder, minutes=40):
    """Run a deck in batch mode. Returns (log, cpu seconds, accepted time points)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"ngspice failed on {Path(deck).name} (exit {done.returncode}): "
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
