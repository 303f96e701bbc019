"""Cold start of the loop model on the ring that the oscillator bench measured, at N = 16, 18 and 20.

The pump, detector and V-to-I are those of the typical corner's case file, and only the ring is the
bench's, so a failure here is one of the ring's range against the band search and the trim."""

import argparse
import copy
import json
import math
import re
import resource
import sys
from pathlib import Path

from cordon import model_sv
from cordon.model_sv import ModelError

PARAMS = model_sv.ROOT / "tests" / "cases" / "params_tt.json"
RATIOS = (16, 18, 20)
LOCK_LIMIT_US = 100.0
BANDS = 8
CODES = (0, 1023)
NAMES = [f"f_b{band}_{end}_mhz" for end in ("lo", "hi") for band in range(BANDS)]
LINE = re.compile(r"(?m)^[ \t]*(f_b[0-7]_(?:lo|hi)_mhz)[ \t]*=[ \t]*(.*?)[ \t]*$")


class RingStartError(ValueError):
    pass


def figures(text):
    """The 16 band figures of an oscillator bench log, in MHz; a missing or garbled one fails."""
    found = {}
    for name, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise RingStartError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise RingStartError(f"{name} is not a positive frequency: {value!r}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RingStartError("the osc bench printed no " + ", ".join(missing))
    for band in range(BANDS):
        if found[f"f_b{band}_hi_mhz"] <= found[f"f_b{band}_lo_mhz"]:
            raise RingStartError(f"band {band} runs no faster at code 1023 than at code 0")
    return found


def parameters(measured):
    """The case file's parameters with the measured ring, and the ring's gains scaled to its band 4 LSB."""
    base = json.loads(PARAMS.read_text())
    params = copy.deepcopy(base)
    rows = [[measured[f"f_b{band}_lo_mhz"] * 1e6, measured[f"f_b{band}_hi_mhz"] * 1e6] for band in range(BANDS)]
    params["ring"] = {"codes": list(CODES), "frequency_hz": rows}
    params["ring"]["band4_code512_hz"] = model_sv.ring_hz(params, 4, 512)
    lsb_hz = (rows[4][1] - rows[4][0]) / (CODES[1] - CODES[0])
    try:
        scale = lsb_hz / base["dac_lsb_hz"]
        for name in ("vprop_gain_hz_per_v", "dac_lsb_hz"):
            params[name] = base[name] * scale
    except KeyError as missing:
        raise RingStartError(f"the base parameters have no {missing.args[0]}") from None
    params["source"] = f"ring from the osc bench, the rest from {PARAMS.name}: {base.get('source', '')}"
    return params


def cold_starts(params, folder, ratios=RATIOS):
    outcomes = {}
    for ratio in ratios:
        outcome = model_sv.cold_start(params, ratio, 0.0, 1, folder, name=f"cold_{ratio}")
        outcomes[ratio] = {key: value for key, value in outcome.items() if key != "run"}
    return outcomes


def failed(outcome):
    return outcome["cal_fail"] or not outcome["locked"] or outcome["lock_us"] > LOCK_LIMIT_US


def lines(outcomes):
    """The figures as "name = number" lines: failures, each lock time, and the worst when all locked."""
    printed = [f"cold_start_failures = {sum(failed(outcome) for outcome in outcomes.values())}"]
    for ratio, outcome in outcomes.items():
        if outcome["locked"]:
            printed.append(f"cold_start_n{ratio}_lock_us = {outcome['lock_us']:.2f}")
    if all(outcome["locked"] for outcome in outcomes.values()):
        printed.append(f"cold_start_lock_us = {max(outcome['lock_us'] for outcome in outcomes.values()):.2f}")
    return printed


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(text, folder):
    """Lines for an oscillator bench's log, and the CPU seconds that the model build and runs took."""
    started = cpu_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = parameters(figures(text))
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    outcomes = cold_starts(params, folder)
    (folder / "outcomes.json").write_text(json.dumps({str(ratio): outcome for ratio, outcome in outcomes.items()},
                                                     indent=1))
    return lines(outcomes), cpu_seconds() - started


def run(text, folder):
    """Prints the lines for an oscillator bench's log, and returns 1 with a message when they cannot be made."""
    try:
        printed, cpu = report(text, folder)
    except (ModelError, OSError, ValueError) as error:
        print(f"ring_start: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    print(f"ring_start: {cpu:.1f} s of CPU", file=sys.stderr)
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m cordon.ring_start", description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path, help="osc bench log with the f_bB_lo_mhz and f_bB_hi_mhz lines")
    parser.add_argument("--folder", type=Path, default=model_sv.ROOT / "build" / "ring_start")
    options = parser.parse_args(arguments)
    try:
        text = options.log.read_text(errors="replace")
    except OSError as error:
        print(f"ring_start: {error}", file=sys.stderr)
        return 1
    return run(text, options.folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
