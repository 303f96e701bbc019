"""An extracted netlist with its parallel transistors joined, as the schematic writes them.

Magic writes each finger of a source array as a transistor of its own, 523 in the drawn ring, which
join into 79 lines; every line costs a model evaluation at each Newton iteration. Fingers on the
same four nets, of the same model and the same geometry, are one line with m and mult of their
count; the kit scales a device's mismatch by the root of mult, so the joined line draws the
mismatch of the fingers' sum. Drain and source are read as a pair, since the kit's transistors are
symmetric. Every other line is kept as written.

    python -m cordon.parallel EXTRACTED JOINED"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"'{word}' is not a parameter")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def key(match):
    drain, gate, source, bulk, model, rest = match.groups()
    values = parameters(rest)
    if "m" in values or "mult" in values:
        raise NetlistError(f"a transistor already carries m: {match.group(0)}")
    if source < drain:
        drain, source = source, drain
        values = {SWAPPED.get(name, name): value for name, value in values.items()}
    return drain, gate, source, bulk, model, tuple(sorted(values.items()))


def join(text):
    """The netlist with parallel transistors joined, and the counts (transistors read, lines written)."""
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continued lines are not read")
    out, groups, order, inside, read = [], {}, [], False, 0
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a subcircuit opens inside another")
            inside, groups, order = True, {}, []
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends with no subcircuit open")
            for index, group in enumerate(order):
                drain, gate, source, bulk, model, values = group
                count = groups[group]
                words = " ".join(f"{name}={value}" for name, value in values)
                multiple = f" m={count} mult={count}" if count > 1 else ""
                out.append(f"XJ{index} {drain} {gate} {source} {bulk} {model} {words}{multiple}")
            inside = False
            out.append(line)
            continue
        match = TRANSISTOR.match(line.strip())
        if inside and match:
            read += 1
            group = key(match)
            if group not in groups:
                groups[group] = 0
                order.append(group)
            groups[group] += 1
            continue
        if inside and lowered.startswith("x") and "fet" in lowered:
            raise NetlistError(f"a transistor line that is not read: {line}")
        out.append(line)
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if read == 0:
        raise NetlistError("no transistor found")
    return "\n".join(out), read


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m cordon.parallel EXTRACTED JOINED", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        text, read = join(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        return 1
    written = sum(1 for line in text.split("\n") if line.startswith("XJ"))
    target.write_text(f"* {source.name} with parallel transistors joined by cordon.parallel\n{text}")
    print(f"parallel: {source.name}: {read} transistors as {written} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
