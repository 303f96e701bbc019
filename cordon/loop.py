"""The closed transistor loop at one corner, run as signoff's command bench `loop`.

The ring is first measured against the integral code with the pump off, the code
for 1.0 GHz is preset within two LSBs, and the whole loop then runs from resume
with the logic in d_cosim."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cordon import measure, spice

REFERENCE = 50e6
RATIO = 20
SELECT = {16: 0, 18: 1, 20: 2}
TARGET = RATIO * REFERENCE
TRIM = 26
PRESET_WINDOW = (96, 927)
PLANNED_LSB = 110e3
PLANNED_BAND_CODES = 680
INTEGRAL_STEP_HZ = 1.3e3
PHASE_ERROR = 0.5e-9
REF_DRIVER_DELAY = 70e-12
PHASE_STEP = 300e-12
STEP_AT = 3.5e-6
STOP = 6e-6
LOOP_MINUTES = 85
TUNE_STOP = 120e-9
TUNE_FROM = 50e-9
RING_KICK = "xtop.xring.ring1"
DIVIDER_RESET = {"p1": 1, "p2": 0, "p3": 1, "p4": 1, "p5": 0}
DECK = spice.ROOT / "bench" / "loop.sp"
LOGIC = ["rtl/pll_integral.sv", "rtl/pll_lock.sv", "rtl/pll_logic.sv", "rtl/pll_logic_cosim.sv"]
CONTROLS = [f"code{bit}" for bit in range(9, -1, -1)] + ["band2", "band1", "band0"] + \
    [f"trim{bit}" for bit in range(5, -1, -1)] + ["sel1", "sel0", "en_bias", "en_pump", "en_div", "en_out"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def reference_source(vdd, edges, stop, high=10e-9, ramp=60e-12):
    """REF as a piecewise-linear source with the given rising edges (50 % crossings)."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - ramp / 2, 0), (edge + ramp / 2, vdd), (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0)):
            if time > points[-1][0] and time < stop:
                points.append((time, level))
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref_source ref_source_in 0 pwl({text})\nrref_source ref_source_in ref_source 50\n"


BIAS_DECK = """bias operating point
xbias vdd 0 vdd ib_cp ib_dac ib_vi vbp vbpc vbn vbnc vref pll_bias
vdd vdd 0 {vdd}
xcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvi ib_vi ib_vi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
print all
.endc
"""


def bias_nodeset(corner, folder):
    """.nodeset lines from the bias block's own operating point.

    In the whole deck ngspice's operating point can settle on a half-started bias
    core that takes hundreds of nanoseconds to leave, so its nodes are seeded."""
    run_folder = folder / "bias_op"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "bias_op.sp").write_text(BIAS_DECK)
    deck = spice.compose(corner, run_folder / "bias_op.sp", run_folder)
    text, _, _, _ = spice.run(deck, run_folder, minutes=2)
    found = dict(re.findall(r"(?m)^\s*(?:v\()?([\w.]+?)\)?\s*=\s*(-?[\d.]+e[-+]\d+)\s*$", text))
    wanted = {name: value for name, value in found.items()
              if name.startswith("xbias.") or name in ("vbp", "vbpc", "vbn", "vbnc", "vref")}
    if len(wanted) < 5:
        raise spice.SimulationError(f"the bias operating point printed {len(wanted)} nodes; see {run_folder}")
    return ".nodeset " + " ".join(f"v(xtop.{name})={float(value):.5g}" for name, value in sorted(wanted.items())) + "\n"


def frequency_run(corner, folder, code, band, seed):
    """Ring frequency at CLK_OUT and the first FB edge, pump off and integrator held, at one code."""
    run_folder = folder / f"tune_b{band}_c{code}"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, band, code << 8, 2, 9, pump=False) + seed)
    (run_folder / "reference.inc").write_text("vref_source ref_source 0 0\n")
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={TUNE_STOP:g}")
    text, cpu, points, _ = spice.run(deck, run_folder, minutes=10)
    waves = spice.read_waves(run_folder / "waves.txt")
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    edges = edges[edges > TUNE_FROM]
    feedback = measure.crossings(waves["time"], waves["v(fb)"], corner.vdd / 2)
    if len(edges) < 20 or len(feedback) < 1:
        raise spice.SimulationError(f"the ring did not run at band {band}, code {code}: {len(edges)} output edges")
    return 1 / measure.mean_period(edges), feedback, cpu, points


def tune(corner, folder, seed):
    """Band, code and DAC gain that put the ring at the target with VPROP at VREF."""
    band, tried, cost = 4, {}, [0.0, 0]

    def frequency(code):
        if (band, code) not in tried:
            found = frequency_run(corner, folder, code, band, seed)
            cost[0] += found[2]
            cost[1] += found[3]
            tried[band, code] = found
            print(f"tune: band {band} code {code} {found[0] / 1e6:.3f} MHz", file=sys.stderr)
        return tried[band, code][0]

    # a step from mid-code with the planned gains picks the band, then secant steps find the code
    code, visited = 512, set()
    for _ in range(3):
        visited.add(band)
        guess = code + (TARGET - frequency(code)) / PLANNED_LSB
        if PRESET_WINDOW[0] <= guess <= PRESET_WINDOW[1]:
            break
        step = int(round((guess - 512) / PLANNED_BAND_CODES)) or (1 if guess > 512 else -1)
        if not 0 <= band + step <= 7 or band + step in visited:
            break
        band += step
    code = int(round(min(max(guess, 0), 1023)))
    lsb = PLANNED_LSB
    # secant steps against the farthest code measured in the band, since a step of a few
    # codes is within the measurement's noise of one to two LSBs
    for _ in range(2):
        code = min(max(code, 0), 1023)
        error = frequency(code) - TARGET
        far = max((other for (other_band, other) in tried if other_band == band), key=lambda other: abs(other - code))
        if far != code:
            lsb = (frequency(code) - frequency(far)) / (code - far)
        if abs(error) <= 2 * lsb or lsb <= 0:
            break
        code = min(max(int(round(code - error / lsb)), 0), 1023)
    if lsb <= 0:
        raise spice.SimulationError(f"the ring does not speed up with the integral code at band {band}")
    exact = code - (frequency(code) - TARGET) / lsb
    return band, code, min(max(exact, 0), 1023), lsb, tried[band, code][1], cost


def integral_gain(lsb_hz):
    """(m, k) with (4 + m) 2^(8 - k) accumulator units nearest the planned integral step."""
    wanted = INTEGRAL_STEP_HZ / lsb_hz * 256
    return min(((m, k) for m in range(4) for k in range(11)), key=lambda pair: abs((4 + pair[0]) * 2.0 ** (8 - pair[1]) - wanted))


def logic_controls(folder, vdd, band, accumulator, m, k, pump=True):
    """The logic in d_cosim with its preset, compiled with Icarus into the run folder.

    d_cosim holds its outputs at 0 through the operating point, so the inputs of
    the control drivers are set there by .ic to the preset that the logic drives
    from the first step.
    The ring gets a kick, and the PFD and the divider start from the state that
    their reset leaves, because the operating point can put them anywhere."""
    enable = 0b1111 if pump else 0b1101
    preset = {"PRESET_BAND": band, "PRESET_ACC": accumulator, "PRESET_DSM": 0, "PRESET_TRIM": TRIM,
              "PRESET_SEL": SELECT[RATIO], "PRESET_M": m, "PRESET_K": k, "PRESET_ENABLE": enable}
    command = ["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", "logic.vvp",
               *(f"-Ppll_logic_cosim.{name}={value}" for name, value in preset.items()),
               *(str(spice.ROOT / path) for path in LOGIC)]
    subprocess.run(command, check=True, cwd=folder)
    levels = bits(accumulator >> 8, 10) + bits(band, 3) + bits(TRIM, 6) + bits(SELECT[RATIO], 2) + bits(enable, 4)[::-1]
    lines = [f".param resume_level={vdd if pump else 0:g}"]
    lines += [f".ic v(n_{name})={vdd * (1 - level):g}" for name, level in zip(CONTROLS, levels)]
    lines += [f".ic v({RING_KICK})=0", f".ic v(xtop.xpfd.ref_hold)={vdd:g} v(xtop.xpfd.fb_hold)={vdd:g}"]
    lines += [".ic " + " ".join(f"v(xtop.xdiv.{node})={vdd * level:g}" for node, level in DIVIDER_RESET.items())]
    return "\n".join(lines) + "\n"


def measure_loop(waves, vdd):
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    output = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    ref_times, errors = measure.phase_errors(reference, feedback, 1 / REFERENCE)
    window_times, _ = measure.last_cycles(ref_times, errors, 11)
    last_times, last_errors = measure.last_cycles(ref_times, errors, 10)
    start, stop = window_times[0], window_times[-1]
    window = output[(output >= start) & (output <= stop)]
    flag = np.interp(stop - 1e-9, time, waves["v(lock)"]) > vdd / 2
    return {
        "locked": int(measure.is_locked(last_errors, window, 1 / TARGET, flag)),
        "static_error_ps": measure.static_error(last_errors) * 1e12,
        "worst_error_ps": measure.worst_error(last_errors) * 1e12,
        "spur_dbc": measure.spur_dbc(window, REFERENCE),
        "power_mw": measure.average_power(time, waves["i(vdda)"], vdd, start, stop) * 1e3,
        "lock_flag": int(flag),
        "output_mhz": 1e-6 / measure.mean_period(window),
    }, (ref_times, errors)


def main():
    corner = spice.Corner()
    folder = corner.folder
    seed = bias_nodeset(corner, folder)
    band, code, exact, lsb, feedback, cost = tune(corner, folder, seed)
    accumulator = int(round(exact * 256))
    m, k = integral_gain(lsb)
    print(f"tune_band = {band}")
    print(f"tune_code = {exact:.3f}")
    print(f"dac_lsb_khz = {lsb / 1e3:.4f}")
    print(f"tune_cpu_s = {cost[0]:.1f}")

    # the first FB edge comes before any REF edge unless REF leads it, and a lone FB edge would hold DN on
    usable = feedback[feedback - PHASE_ERROR - REF_DRIVER_DELAY > 0.1e-9]
    first = usable[0] - PHASE_ERROR - REF_DRIVER_DELAY
    edges = first + np.arange(int(STOP * REFERENCE) + 1) / REFERENCE
    edges = np.where(edges >= STEP_AT, edges + PHASE_STEP, edges)
    run_folder = folder / "loop"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "reference.inc").write_text(reference_source(corner.vdd, edges, STOP))
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, band, accumulator, m, k) + seed)
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={STOP:g}")
    text, cpu, points, wall = spice.run(deck, run_folder, minutes=LOOP_MINUTES)
    waves = spice.read_waves(run_folder / "waves.txt")
    figures, _ = measure_loop(waves, corner.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"integral_m = {m}")
    print(f"integral_k = {k}")
    print(f"simulated_us = {STOP * 1e6:g}")
    print(f"time_steps = {points}")
    print(f"cpu_s = {cpu:.1f}")
    shutil.copy(run_folder / "waves.txt", folder / "loop_waves.txt")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
