"""Running ngspice decks inside a signoff command bench."""

import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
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


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def expand(path, kit, seen=()):
    """A deck's logical lines with every include outside the kit replaced by its lines.

    A kit include stays a line, with the file's size and time, since the kit is fixed on a machine."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        named = Path(os.path.expandvars(match[1].strip("'\"")))
        if not named.is_absolute():
            named = path.parent / named
        if not named.exists():
            raise SimulationError(f"{path.name} includes {named}, which does not exist")
        if kit in named.resolve().parents:
            status = named.stat()
            lines.append(f".include {named} {status.st_size} {int(status.st_mtime)}")
        else:
            lines.extend(expand(named, kit, (*seen, path)))
    return lines


def cell_line(line):
    """A line of a subcircuit as ngspice reads it: no trailing $ comment, one case, single spaces."""
    return " ".join(re.sub(r"\s\$.*$", "", line).lower().split())


def memo_key(deck):
    """Digest of what a deck simulates: its own lines, and of the subcircuits only those that it reaches.

    A change to a cell that the deck does not instantiate leaves the key alone. A cell's lines count
    without their comments and case, since signoff's netlist writes a schematic cell so."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    top, cells, inside = [], {}, None
    for line in expand(deck, kit):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            cells[inside] = [line]
        elif words[0].lower() == ".ends":
            cells[inside].append(line)
            inside = None
        elif inside:
            cells[inside].append(line)
        else:
            top.append(line)
    reached, waiting = set(), [top]
    while waiting:
        for line in waiting.pop():
            for word in line.lower().split():
                if word in cells and word not in reached:
                    reached.add(word)
                    waiting.append(cells[word][1:])
    simulator = shutil.which("ngspice")
    status = os.stat(simulator) if simulator else None
    digest = hashlib.sha256()
    digest.update(f"{simulator} {status.st_size if status else 0} {int(status.st_mtime) if status else 0}\n".encode())
    for line in top + [cell_line(text) for name in sorted(reached) for text in cells[name]]:
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def memo_folder():
    return Path(os.environ.get("CORDON_MEMO", ROOT / "build" / "memo"))


def run(deck, folder, cpu_seconds, memo=False):
    """Run a deck in batch mode, bounded by its simulated time and, against a hang, by CPU seconds.

    With memo, a deck whose key was simulated before has its run folder restored from that run, at no CPU.
    Returns (log, CPU seconds of this run alone, accepted time points, wall seconds)."""
    if not memo:
        return simulate(deck, folder, cpu_seconds)
    key = memo_key(deck)
    store = memo_folder()
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        # a second run of the same deck waits here for the first and then takes its folder
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = store / key
        if (kept / "memo.json").exists():
            started = time.monotonic()
            for item in kept.iterdir():
                if item.name != "memo.json" and item.name != Path(deck).name:
                    shutil.copy2(item, Path(folder) / item.name)
            points = json.loads((kept / "memo.json").read_text())["points"]
            log = Path(folder) / (Path(deck).stem + ".log")
            text = log.read_text(errors="replace") + "\n" + log.with_suffix(".err").read_text(errors="replace")
            print(f"spice: {Path(deck).name} in {Path(folder).name} taken from the same deck run before ({key[:12]})",
                  file=sys.stderr)
            return text, 0.0, points, time.monotonic() - started
        before = {item.name: item.stat().st_mtime_ns for item in Path(folder).iterdir()}
        text, cpu, points, wall = simulate(deck, folder, cpu_seconds)
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for item in Path(folder).iterdir():
            if item.is_file() and before.get(item.name) != item.stat().st_mtime_ns:
                shutil.copy2(item, partial / item.name)
        (partial / "memo.json").write_text(json.dumps({"deck": Path(deck).name, "cpu_s": cpu, "points": points}))
        shutil.rmtree(kept, ignore_errors=True)
        os.replace(partial, kept)
        return text, cpu, points, wall


def simulate(deck, folder, cpu_seconds):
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
