"""Noise inputs of the jitter budget from the ring's impulse sensitivity and .noise at a corner (schematic)."""

import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cordon import measure, spice
from cordon.characterise import printed

BENCH = spice.ROOT / "bench"
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_START = 30e-9
KICK_SPACING = 7.618e-9
KICKS = 16
SUPPLY_CHARGE = 4e-15
SUPPLY_KICKS = 12
SETTLE = 5e-9
PHASE_POINTS = 24
STAGES = 3
WHITE_AT = 1e6
FLICKER_SPAN = (1e3, 1e5)
SIMULATIONS = 2
# a hung run is stopped at a few times the longest measured run
CPU_S = 1200

STAGE = r"x[rlko][np]\d$"
FEED_GROUPS = {
    "bias generator": r"xbias\.",
    "DAC sources": r"xdac\.",
    "band and base sources": rf"xring\.(?!{STAGE})",
    "proportional path": r"x(cp|vi)\.",
}
# the ring's own stages and restorer reach the supply holder too, and the bench's
# kit drivers stand in for the logic
FEED_IGNORED = (rf"xring\.{STAGE}", r"xd\w*\.")

# output buffer stages on the way to a rising CLK_OUT: (input, output, edge of the output, devices)
BUFFER_STAGES = (
    ("v(ck)", "v(xout.ng)", "fall", "xmg_"),
    ("v(xout.ng)", "v(xout.n1)", "rise", "xm1_"),
    ("v(xout.n1)", "v(xout.n2)", "fall", "xm2_"),
    ("v(xout.n2)", "v(clkout)", "rise", "xm3_"),
)
SLEW_SPAN = (0.4, 0.6)
REFERENCE_HZ = 50e6


class NoiseError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of an ASCII rawfile's last plot, as {name: real array}."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no rawfile {path}")
    text = path.read_text(errors="replace")
    plots = text.split("Title:")
    if len(plots) < 2:
        raise NoiseError(f"{path} holds no plot")
    plot = plots[-1]
    header = re.search(r"No\. Variables:\s*(\d+).*?No\. Points:\s*(\d+)", plot, re.S)
    sections = re.split(r"(?m)^(Variables|Values):", plot)
    if not header or len(sections) != 5:
        raise NoiseError(f"{path} is not an ASCII rawfile")
    count, points = int(header[1]), int(header[2])
    variables = [line.split() for line in sections[2].strip().splitlines()]
    if len(variables) != count or any(len(line) < 2 for line in variables):
        raise NoiseError(f"{path} lists {len(variables)} vectors for {count}")
    names = [line[1] for line in variables]
    numbers = sections[4].split()
    values = []
    for token in numbers:
        if re.fullmatch(r"\d+", token) and len(values) % count == 0:
            continue
        values.append(float(token.split(",")[0]))
    if len(values) != count * points:
        raise NoiseError(f"{path} holds {len(values)} values for {count} vectors of {points} points")
    data = np.array(values).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Per device: (flicker, white) output noise in A^2/Hz against frequency.

    Transistors report onoise.m.<device>.<model>.<generator> and the kit's resistors
    onoise_r.<device>.<element>_<thermal or 1overf>."""
    devices = {}
    for name, values in vectors.items():
        transistor = re.fullmatch(r"onoise\.m\.(.+?)\.msky130_\w+?\.(\w+)", name)
        resistor = re.fullmatch(r"onoise_r\.(.+)\.r\w+?_(thermal|1overf)", name)
        if transistor:
            device, flicker = transistor[1], transistor[2] == "1overf"
        elif resistor:
            device, flicker = resistor[1], resistor[2] == "1overf"
        else:
            continue
        pair = devices.setdefault(device, [np.zeros(len(values)), np.zeros(len(values))])
        pair[0 if flicker else 1] = pair[0 if flicker else 1] + np.asarray(values) ** 2
    if not devices:
        raise NoiseError("the noise run printed no device contributions")
    return {device: (pair[0], pair[1]) for device, pair in devices.items()}


def pfets(vectors):
    """Devices whose noise generators belong to a p-channel model."""
    return {match[1] for name in vectors for match in [re.fullmatch(r"onoise\.m\.(.+?)\.msky130_fd_pr__pfet\w*", name)]
            if match}


def split(frequency, flicker, white):
    """(white level in A^2/Hz at WHITE_AT, flicker coefficient in A^2 so that S = F/f)."""
    frequency = np.asarray(frequency)
    white_level = float(np.interp(math.log(WHITE_AT), np.log(frequency), np.broadcast_to(white, frequency.shape)))
    band = (frequency >= FLICKER_SPAN[0]) & (frequency <= FLICKER_SPAN[1])
    if not band.any():
        raise NoiseError("the noise sweep misses the flicker band")
    product = np.broadcast_to(flicker, frequency.shape)[band] * frequency[band]
    return white_level, float(np.exp(np.mean(np.log(np.maximum(product, 1e-60)))))


def kick_times():
    return KICK_START + np.arange(KICKS) * KICK_SPACING + KICK_WIDTH / 2


def sensitivity(reference, kicked, vdd, times=None, charge=KICK_CHARGE):
    """Impulse sensitivity of the kicked node: (phase of each kick as a fraction of a period after CK rises,
    phase shift in rad per coulomb, median period).

    Each kick's phase shift is the step it leaves in the CK edge times against the run without kicks."""
    times = kick_times() if times is None else np.asarray(times)
    edges = measure.crossings(reference["time"], reference["v(ck)"], vdd / 2)
    moved = measure.crossings(kicked["time"], kicked["v(ck)"], vdd / 2)
    count = min(edges.size, moved.size)
    if count < 10 or abs(edges[count // 2] - moved[count // 2]) > 0.2 * np.median(np.diff(edges)):
        raise NoiseError("the kicked run lost step with the reference run")
    edges, shift = edges[:count], moved[:count] - edges[:count]
    windows = list(times) + [edges[-1] + 1e-15]
    level, before = [], 0.0
    for start, stop in zip(windows[:-1], windows[1:]):
        inside = (edges > start + SETTLE) & (edges < stop)
        if not inside.any():
            raise NoiseError(f"no settled CK edge after the kick at {start * 1e9:.2f} ns")
        after = float(np.mean(shift[inside]))
        level.append(after - before)
        before = after
    periods = np.diff(edges)
    phases, values = [], []
    for time, step in zip(times, level):
        index = int(np.searchsorted(edges, time)) - 1
        if index < 0 or index >= periods.size:
            raise NoiseError("a kick falls outside the measured edges")
        period = periods[index]
        phases.append(((time - edges[index]) / period) % 1.0)
        values.append(-2 * math.pi * step / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(values)[order], float(np.median(periods))


def periodic(phases, values, grid):
    """Values at grid (fractions of a period), interpolated linearly around the cycle."""
    phases = np.concatenate([phases - 1, phases, phases + 1])
    values = np.concatenate([values, values, values])
    return np.interp(grid, phases, values)


def cycle_points(reference, vdd, period, count=PHASE_POINTS):
    """Node voltages of the ring at count points through the last whole period before the run ends."""
    time = reference["time"]
    edges = measure.crossings(time, reference["v(ck)"], vdd / 2)
    if edges.size < 3:
        raise NoiseError("too few CK edges in the reference run")
    start = edges[-2]
    grid = np.arange(count) / count
    points = {name: np.interp(start + grid * period, time, reference[name])
              for name in ("v(xring.ring1)", "v(xring.ring2)", "v(xring.ring3)", "v(iin)")}
    window = (time >= edges[-2]) & (time <= edges[-1])
    return grid, points, float(np.mean(reference["v(iin)"][window]))


def ring_noise(node, supply, runs):
    """(white in rad^2/s, flicker in rad^2/s^2 at 1 Hz) of the phase's rate from the devices that drive ring1.

    node and supply are the sensitivities of ring1 and IIN at each cycle point. A p-channel driver takes
    its charge from IIN, so it sees their difference. White noise folds from every harmonic of the
    sensitivity, flicker only through its mean, and the three stages add alike."""
    white, flicker = 0.0, {}
    for index, (frequency, devices, pchannel) in enumerate(runs):
        for device, (device_flicker, device_white) in devices.items():
            level, coefficient = split(frequency, device_flicker, device_white)
            gain = node[index] - (supply[index] if device in pchannel else 0.0)
            white += gain ** 2 * level / len(runs)
            flicker[device] = flicker.get(device, 0.0) + gain * math.sqrt(coefficient) / len(runs)
    return STAGES * white, STAGES * sum(value ** 2 for value in flicker.values())


def feed_noise(frequency, devices):
    """Current noise spectra into IIN by group: {group: {frequency_hz, white_a2_per_hz, flicker_a2_per_hz}}.

    The spectra are kept whole, because the bias outputs' filters bend them inside the jitter band."""
    groups = {name: {"frequency_hz": np.asarray(frequency, dtype=float).tolist(),
                     "white_a2_per_hz": np.zeros(len(frequency)), "flicker_a2_per_hz": np.zeros(len(frequency))}
              for name in FEED_GROUPS}
    for device, (flicker, white) in devices.items():
        name = next((name for name, pattern in FEED_GROUPS.items() if re.match(pattern, device)), None)
        if name is None:
            if not any(re.match(pattern, device) for pattern in FEED_IGNORED):
                raise NoiseError(f"the feed noise holds {device}, which belongs to no group")
            continue
        groups[name]["white_a2_per_hz"] = groups[name]["white_a2_per_hz"] + white
        groups[name]["flicker_a2_per_hz"] = groups[name]["flicker_a2_per_hz"] + flicker
    for group in groups.values():
        group["white_a2_per_hz"] = np.asarray(group["white_a2_per_hz"], dtype=float).tolist()
        group["flicker_a2_per_hz"] = np.asarray(group["flicker_a2_per_hz"], dtype=float).tolist()
    return groups


def edge_slew(time, value, vdd, edge, before):
    """(time, slew in V/s) of the last edge of the given direction through mid-supply before a time.

    The slew is taken between 40 % and 60 % of the supply."""
    middle = measure.crossings(time, value, vdd / 2, edge)
    middle = middle[middle < before]
    if middle.size == 0:
        raise NoiseError(f"no {edge} edge before {before * 1e9:.3f} ns")
    at = middle[-1]
    levels = [measure.crossings(time, value, share * vdd, edge) for share in SLEW_SPAN]
    near = [level[np.argmin(np.abs(level - at))] for level in levels if level.size]
    if len(near) != 2 or abs(near[1] - near[0]) <= 0 or max(abs(near[0] - at), abs(near[1] - at)) > 1e-9:
        raise NoiseError(f"the {edge} edge at {at * 1e9:.3f} ns has no clean 40 to 60 % span")
    return at, (SLEW_SPAN[1] - SLEW_SPAN[0]) * vdd / abs(near[1] - near[0])


def buffer_slews(reference, vdd):
    """[(input slew, output slew)] of each buffer stage on the last settled rising edge of CLK_OUT."""
    time = reference["time"]
    rising = measure.crossings(time, reference["v(clkout)"], vdd / 2, "rise")
    if rising.size < 3:
        raise NoiseError("too few CLK_OUT edges in the reference run")
    after = rising[-2] + 1e-15
    found = []
    for node, edge in [(stage[1], stage[2]) for stage in reversed(BUFFER_STAGES)] + [("v(ck)", "rise")]:
        after, slew = edge_slew(time, reference[node], vdd, edge, after)
        found.append(slew)
    found.reverse()
    return [(found[index], found[index + 1]) for index in range(len(BUFFER_STAGES))]


def stage_spectra(path, prefix):
    """(frequency, flicker and white output noise of the devices under prefix, squared gain) of a .noise run."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path} has no {name}")
    devices = {device: pair for device, pair in device_spectra(vectors).items() if device.startswith(prefix)}
    if not devices:
        raise NoiseError(f"{path} holds no device under {prefix}")
    flicker = sum(pair[0] for pair in devices.values())
    white = sum(pair[1] for pair in devices.values())
    gain = (vectors["onoise_spectrum"] / np.maximum(vectors["inoise_spectrum"], 1e-300)) ** 2
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise NoiseError(f"{path} gives no gain from the held input")
    return vectors["frequency"], flicker, white, gain


def buffer_noise(folder, slews, clock_hz):
    """Timing noise density in s^2/Hz that the output buffer adds to CLK_OUT.

    Flicker is referred to each stage's input and moves its threshold, so it counts against the input's
    slew. The white noise at each output, integrated over the sweep, over the output's slew is a timing
    error per edge that folds evenly into the band up to half the clock."""
    total = None
    for index, ((input_slew, output_slew), stage) in enumerate(zip(slews, BUFFER_STAGES), start=1):
        frequency, flicker, white, gain = stage_spectra(Path(folder) / f"noise_{index}.raw", f"x{index}.{stage[3]}")
        per_edge = integrate_trapezoid(white, frequency) / output_slew ** 2
        density = flicker / gain / input_slew ** 2 + 2 * per_edge / clock_hz
        total = density if total is None else total + density
    return {"frequency_hz": frequency.tolist(), "timing_s2_per_hz": total.tolist()}


def detector_noise(folder, figures):
    """Timing noise density in s^2/Hz of the bang-bang detector at the loop's input.

    The input pair's noise is referred to its held input. Its white part over the evaluation window
    (a noise bandwidth of 1 / 2T) against the slew of FBD less FBB is a timing error per decision,
    which folds evenly into the band up to half the reference. Flicker moves the threshold and
    counts directly."""
    slew, window = (figures.get(name, math.nan) for name in ("bbpd_slew_v_per_s", "bbpd_window_s"))
    if not (math.isfinite(slew) and math.isfinite(window)) or slew <= 0 or window <= 0:
        raise NoiseError("the detector bench gave no slew or window")
    frequency, flicker, white, gain = stage_spectra(Path(folder) / "noise.raw", "xnoise.xmin")
    white_level = float(np.interp(math.log(WHITE_AT), np.log(frequency), white / gain))
    per_decision = white_level / (2 * window) / slew ** 2
    density = flicker / gain / slew ** 2 + 2 * per_decision / REFERENCE_HZ
    return {"frequency_hz": frequency.tolist(), "timing_s2_per_hz": density.tolist(),
            "sigma_s": math.sqrt(per_decision), "slew_v_per_s": slew, "window_s": window}


def integrate_trapezoid(values, frequency):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def _run(corner, deck, folder, extra):
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu, points, _ = spice.run(spice.compose(corner, deck, folder, extra), folder, cpu_seconds=CPU_S, memo=True)
    print(f"noise: {folder.name} {cpu:.1f} s of CPU, {points} time points", file=sys.stderr)


def _noise_vectors(folder):
    vectors = read_raw(folder / "noise.raw")
    if "frequency" not in vectors:
        raise NoiseError(f"{folder / 'noise.raw'} has no frequency")
    return vectors["frequency"], device_spectra(vectors), pfets(vectors)


def characterise(corner, folder, band=4, code=512, pump_code=26):
    """The noise inputs of budget.jitter at a corner, from the ISF, ring and feed benches."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    settings = f".param band={band} code={code}"
    kicks = f".param kick_start={KICK_START:g} kick_spacing={KICK_SPACING:g} kick_width={KICK_WIDTH:g}"
    runs = {"isf_reference": f"{settings}\n{kicks} kicks={KICKS} qkick=0 qsupply=0",
            "isf_ring": f"{settings}\n{kicks} kicks={KICKS} qkick={KICK_CHARGE:g} qsupply=0",
            "isf_supply": f"{settings}\n{kicks} kicks={SUPPLY_KICKS} qkick=0 qsupply={SUPPLY_CHARGE:g}"}
    # the three transients at once, since the loop bench waits for them
    with ThreadPoolExecutor(len(runs)) as pool:
        jobs = [pool.submit(_run, corner, BENCH / "isf.sp", folder / name, extra) for name, extra in runs.items()]
        for job in jobs:
            job.result()
    reference = spice.read_waves(folder / "isf_reference" / "isf_waves.txt")
    _, _, period = sensitivity(reference, spice.read_waves(folder / "isf_ring" / "isf_waves.txt"), corner.vdd)
    grid, points, iin = cycle_points(reference, corner.vdd, period)

    with ThreadPoolExecutor(SIMULATIONS) as pool:
        jobs = []
        for index in range(grid.size):
            held = " ".join(f"{name}={points[node][index]:.6g}" for name, node in
                            (("v1", "v(xring.ring1)"), ("v2", "v(xring.ring2)"), ("v3", "v(xring.ring3)"), ("viin", "v(iin)")))
            jobs.append(pool.submit(_run, corner, BENCH / "noise_ring.sp", folder / f"ring_{index:02d}",
                                    f"{settings}\n.param {held}"))
        for state, pump in (("idle", 0), ("on", 1)):
            jobs.append(pool.submit(_run, corner, BENCH / "noise_feed.sp", folder / f"feed_{state}",
                                    f"{settings}\n.param viin={iin:.6g} pump_on={pump} trim={pump_code}"))
        jobs.append(pool.submit(_run, corner, BENCH / "noise_outbuf.sp", folder / "outbuf", ""))
        jobs.append(pool.submit(_run, corner, BENCH / "noise_bbpd.sp", folder / "bbpd", ""))
        for job in jobs:
            job.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = collect(folder, corner.vdd)
    found.update(corner=corner.name, band=band, code=code, pump_code=pump_code,
                 cpu_s=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
    return found


def collect(folder, vdd):
    """The noise inputs from the benches' outputs in folder."""
    folder = Path(folder)
    reference = spice.read_waves(folder / "isf_reference" / "isf_waves.txt")
    phases, values, period = sensitivity(reference, spice.read_waves(folder / "isf_ring" / "isf_waves.txt"), vdd)
    supply_phases, supply_values, _ = sensitivity(reference, spice.read_waves(folder / "isf_supply" / "isf_waves.txt"),
                                                  vdd, kick_times()[:SUPPLY_KICKS], SUPPLY_CHARGE)
    grid, _, iin = cycle_points(reference, vdd, period)
    white, flicker = ring_noise(periodic(phases, values, grid), periodic(supply_phases, supply_values, grid),
                                [_noise_vectors(folder / f"ring_{index:02d}") for index in range(grid.size)])
    idle = feed_noise(*_noise_vectors(folder / "feed_idle")[:2])
    on = feed_noise(*_noise_vectors(folder / "feed_on")[:2])
    detector = detector_noise(folder / "bbpd", printed((folder / "bbpd" / "noise_bbpd.log").read_text(errors="replace")))
    buffer = buffer_noise(folder / "outbuf", buffer_slews(reference, vdd), 1 / period)
    pump = dict(idle["proportional path"])
    for key in ("white_a2_per_hz", "flicker_a2_per_hz"):
        pump[key] = np.maximum(np.subtract(on["proportional path"][key], idle["proportional path"][key]), 0).tolist()
    return {
        "ring_hz": 1 / period,
        "iin_v": iin,
        "isf_phase": phases.tolist(), "isf_rad_per_c": values.tolist(),
        "supply_isf_phase": supply_phases.tolist(), "supply_isf_rad_per_c": supply_values.tolist(),
        "ring_white_rad2_per_s": white,
        "ring_flicker_rad2_per_s_at_1hz": flicker,
        "feed": idle,
        "pump_on": pump,
        "detector": detector,
        "output_buffer": buffer,
    }


def main():
    corner = spice.Corner()
    found = characterise(corner, corner.folder)
    (corner.folder / "noise.json").write_text(json.dumps(found, indent=1) + "\n")
    for name in ("ring_hz", "iin_v", "ring_white_rad2_per_s", "ring_flicker_rad2_per_s_at_1hz", "cpu_s"):
        print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
