"""Frequency settling of the free-running ring after a band hop, run after the hop_settle deck in its run folder.

Each direction's error is taken over 100 ns windows from the fall of FAST to 5 us after the hop's
edge, against the ring's settled frequency at the hop's destination band and code, and given in
DAC LSBs of the destination band."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from cordon import measure, spice

TOP = 991
BOTTOM = 32
STEP = 695
WINDOW = 100e-9
SPAN = 5e-6
SETTLE = 250e-9
SHORTEST_TAU = 10e-9
LONGEST_TAU = 1e-3

# origin and destination (band offset above the boundary's lower band, code) of each hop
HOPS = {"up": ((0, TOP), (1, TOP - STEP)), "down": ((1, BOTTOM), (0, BOTTOM + STEP))}
CLOCK = "v(ck)"
FAST = "v(fast)"
GATE = "v(xring.vbpg)"
BAND_LINES = ["v(band2)", "v(band1)", "v(band0)"]
CODE_LINES = [f"v(c{bit})" for bit in range(9, -1, -1)]


def read(folder, name, columns):
    data = spice.read_waves(Path(folder) / name)
    missing = [column for column in ["time", *columns] if column not in data]
    if missing:
        raise measure.MeasureError(f"{name} lacks {', '.join(missing)}")
    return data


def rising_edges(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    level = (np.max(value) + np.min(value)) / 2
    return measure.crossings(time, value, level)


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall inside [start, stop)."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise measure.MeasureError(f"only {inside.size} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def bypass(time, fast):
    """(hop edge, release): the rise of FAST and its next fall, at mid-swing."""
    time = np.asarray(time, dtype=float)
    fast = np.asarray(fast, dtype=float)
    level = (np.max(fast) + np.min(fast)) / 2
    if np.ptp(fast) < 0.5 * np.max(np.abs(fast)):
        raise measure.MeasureError("FAST does not switch")
    rises = measure.crossings(time, fast, level, "rise")
    if rises.size != 1:
        raise measure.MeasureError(f"FAST rises {rises.size} times, a hop needs exactly one")
    falls = measure.crossings(time, fast, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError("FAST never falls after the hop")
    return float(rises[0]), float(falls[0])


def settling(edges, hop, release, reference, span=SPAN, window=WINDOW):
    """(window centres after the hop, frequency error) of the whole windows from release to hop + span."""
    count = int(np.floor((hop + span - release) / window + 1e-9))
    if count < 1:
        raise measure.MeasureError("the bypass outlasts the settling span")
    starts = release + window * np.arange(count)
    if edges.size < 2 or edges[-1] + 2 * np.mean(np.diff(edges)) < starts[-1] + window:
        raise measure.MeasureError(f"the run ends before {span * 1e6:.1f} us after the hop")
    errors = np.array([window_frequency(edges, start, start + window) for start in starts]) - reference
    return starts + window / 2 - hop, errors


def decay_time(centres, errors):
    """Time constant of A exp(-t / tau) fitted by least squares to the windows from the largest error on."""
    centres = np.asarray(centres, dtype=float)
    errors = np.asarray(errors, dtype=float)
    peak = int(np.argmax(np.abs(errors)))
    t = centres[peak:] - centres[peak]
    e = errors[peak:]
    if e.size < 3:
        raise measure.MeasureError("the largest error lies in the last two windows, so no decay can be fitted")

    def residual(log_tau):
        shape = np.exp(-t / np.exp(log_tau))
        amplitude = np.dot(e, shape) / np.dot(shape, shape)
        return float(np.sum((e - amplitude * shape) ** 2))

    # a coarse grid first, since the residual can hold a shallow second minimum at the bounds
    grid = np.linspace(np.log(SHORTEST_TAU), np.log(LONGEST_TAU), 241)
    best = int(np.argmin([residual(point) for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = optimize.minimize_scalar(residual, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    return float(np.exp(found.x))


def static_frequency(data, settle=SETTLE):
    edges = rising_edges(data["time"], data[CLOCK])
    return window_frequency(edges, settle, np.inf)


def setting(data):
    """(band, code) that the lines hold at the end of a run."""
    lines = np.array([data[name][-1] for name in BAND_LINES + CODE_LINES])
    bits = lines > np.max(lines) / 2
    if not np.any(bits):
        raise measure.MeasureError("every band and code line is low")
    band = int(sum(bit << index for index, bit in enumerate(bits[2::-1])))
    code = int(sum(bit << index for index, bit in enumerate(bits[:2:-1])))
    return band, code


def gate_excursion(data, hop, release, span=SPAN, window=WINDOW):
    """Largest move of the source gate line's window mean from release to hop + span, against the window before the hop.

    Window means leave out the few-ns spike that the switching edges couple onto the line."""
    time = data["time"]
    gate = data[GATE]
    before = (time >= hop - window) & (time < hop)
    if not np.any(before):
        raise measure.MeasureError("no gate-line samples before the hop")
    level = np.mean(gate[before])
    moves = []
    for start in release + window * np.arange(int(np.floor((hop + span - release) / window + 1e-9))):
        inside = (time >= start) & (time < start + window)
        if not np.any(inside):
            raise measure.MeasureError(f"no gate-line samples between {start * 1e9:.1f} and {(start + window) * 1e9:.1f} ns")
        moves.append(np.mean(gate[inside]) - level)
    if not moves:
        raise measure.MeasureError("the bypass outlasts the settling span")
    moves = np.array(moves)
    return float(moves[np.argmax(np.abs(moves))])


def figures(folder):
    hops = {direction: read(folder, f"hop_{direction}.txt", [CLOCK, FAST, GATE]) for direction in HOPS}
    statics = {direction: read(folder, f"static_{direction}.txt", [CLOCK, *BAND_LINES, *CODE_LINES]) for direction in HOPS}

    below = setting(statics["down"])[0]
    for direction, (_, (offset, code)) in HOPS.items():
        found = setting(statics[direction])
        if found != (below + offset, code):
            raise measure.MeasureError(f"static_{direction}.txt holds band {found[0]}, code {found[1]}, "
                                       f"not band {below + offset}, code {code}")

    # the origins give the second code of each band, so the LSB is taken across the codes in use
    edges, timing, origin, static = {}, {}, {}, {}
    for direction, data in hops.items():
        edges[direction] = rising_edges(data["time"], data[CLOCK])
        timing[direction] = bypass(data["time"], data[FAST])
        hop = timing[direction][0]
        origin[direction] = window_frequency(edges[direction], hop - WINDOW, hop)
        static[direction] = static_frequency(statics[direction])
    lsb = {"up": (static["up"] - origin["down"]) / (TOP - STEP - BOTTOM),
           "down": (origin["up"] - static["down"]) / (TOP - BOTTOM - STEP)}

    result = {"hop_lower_band": below}
    worst = None
    for direction in HOPS:
        if not lsb[direction] > 0:
            raise measure.MeasureError(f"the ring does not rise with code in the {direction} hop's destination band")
        hop, release = timing[direction]
        centres, errors = settling(edges[direction], hop, release, static[direction])
        settle = float(np.max(np.abs(errors)) / lsb[direction])
        worst = settle if worst is None else max(worst, settle)
        result.update({
            f"hop_{direction}_settle_lsb": settle,
            f"hop_{direction}_error_hz": float(errors[0]),
            f"hop_{direction}_tau_s": decay_time(centres, errors),
            f"hop_{direction}_origin_mhz": origin[direction] / 1e6,
            f"hop_{direction}_static_mhz": static[direction] / 1e6,
            f"hop_{direction}_lsb_hz": lsb[direction],
            f"hop_{direction}_release_ns": (release - hop) * 1e9,
            f"hop_{direction}_vbpg_mv": gate_excursion(hops[direction], hop, release) * 1e3,
        })
    result["hop_settle_lsb"] = worst
    return result


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (measure.MeasureError, spice.SimulationError, ValueError) as error:
        print(f"hop_settle: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
