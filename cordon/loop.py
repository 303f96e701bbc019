"""The closed loop at one corner, run as signoff's command benches `model`, `loop` and `loop_full`.

Every bench first measures the blocks at the corner. As `model` the script then
runs the budget and the SystemVerilog model. As `loop` it makes two runs from
resume at the codes that the logic's trim chose in the model: the settling run,
with the oscillator and dividers behavioural and fitted to the block benches,
and ten reference cycles of the whole transistor loop started in lock, which
show the count and the sign of the correction. As `loop_full` (--full) it
presets the integral code from runs of the loop closed by its proportional path
alone, and runs the whole transistor loop through the same settling."""

import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cordon import budget, characterise, measure, model_sv, noise, oscillator, spice

REFERENCE = 50e6
RATIO = 20
SELECT = {16: 0, 18: 1, 20: 2}
TARGET = RATIO * REFERENCE
WINDOW = 64
PHASE_ERROR = 0.5e-9
REF_DRIVER_DELAY = 70e-12
PHASE_STEP = 300e-12
SETTLE_AFTER_STEP = 32
WALK_OFFSET_LSB = 2.0
LOOP_CPU_S = 14400
TUNE_CPU_S = 3600
TUNE_STOP = 600e-9
TUNE_FROM = 500e-9
TUNE_SPAN = 6
TUNE_CLOSE = 1.5
TUNE_RETRIES = 3
FIRST_EDGE_STOP = 40e-9
SETTLE_DECK = spice.ROOT / "bench" / "loop_settle.sp"
SETTLE_CPU_S = 3600
SETTLE_CONTROLS = ["band2", "band1", "band0"] + [f"trim{bit}" for bit in range(5, -1, -1)] + \
    ["en_bias", "bias_fast", "en_pump"] + [f"code{bit}" for bit in range(9, -1, -1)]
SETTLE_FIRST_FB = 1e-9
# FB's delay behind the phase in the settling deck, through its edge and the output inverter, at tt
SETTLE_FB_DELAY = 107e-12
# FB lags that the pump's own run steps through, from the detector's balance, as REF's source sets them
# REF's driver is slower than REF_DRIVER_DELAY, so the lags at the pins fall some 70 ps short at tt,
# and the steps reach well past the balance on both sides at every corner.
PUMP_ERRORS = [40e-12] * 2 + [step * 20e-12 for step in range(-2, 11)]
PUMP_START = 2
PUMP_NEAREST = 4
PUMP_SPAN = 50e-12
# REF's corners hold the settling deck's time step to a few picoseconds about REF's rising edges,
# over a window wide in the cycles that start the run and follow the step, narrow in the rest
SETTLE_GRID_STEP = 20e-12
SETTLE_WIDE = (-0.6e-9, 1.0e-9)
SETTLE_NARROW = (-0.15e-9, 0.35e-9)
SETTLE_WIDE_CYCLES = 16
SETTLE_QUIET = 0.1e-9
CHECK_CYCLES = 10
CHECK_FLIP = 6
CHECK_STEP = 0.5e-9
CHECK_CPU_S = 3600
RING_KICK = "xtop.xring.ring1"
DIVIDER_RESET = {"p1": 1, "p2": 0, "p3": 1, "p4": 1, "p5": 0}
DECK = spice.ROOT / "bench" / "loop.sp"
WINDOWS_BENCH = spice.ROOT / "bench" / "loop_windows.sv"
UNARY = [f"u{cell}" for cell in range(31, 0, -1)]
LSB = [f"b{bit}" for bit in range(4, -1, -1)]
CONTROLS = UNARY + LSB + ["band2", "band1", "band0"] + [f"trim{bit}" for bit in range(5, -1, -1)] + \
    ["sel1", "sel0", "en_bias", "bias_fast", "en_pump", "en_div", "en_out"]
RECORDED = [f"code{bit}" for bit in range(9, -1, -1)] + ["lock", "loss"]
# the wrapper's output ports dout, dout_high and dout_middle in turn, each highest bit first, as d_cosim lists them
LOGIC_OUTPUTS = ["loss", "lock", "en_out", "en_div", "en_pump", "en_bias", "sel1", "sel0"] + \
    [f"trim{bit}" for bit in range(5, -1, -1)] + ["band2", "band1", "band0"] + [f"code{bit}" for bit in range(9, -1, -1)] + \
    ["bias_fast"] + LSB + UNARY


LOGIC_LINES = ["* loop logic in co-simulation",
               "vreset_n reset_n 0 {vdd}",
               "vresume resume 0 {resume_level}",
               "abridge_in [reset_n resume early fb ref] [reset_d resume_d early_d fb_d ref_d] bridge_in",
               ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
               "alogic [reset_d resume_d early_d fb_d ref_d] [" + " ".join(f"{name}_d" for name in LOGIC_OUTPUTS) + "] logic_core",
               '.model logic_core d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=1p',
               ""]


def logic_sources():
    # the wrapper goes first so that its timescale reaches every module
    wrapper = spice.ROOT / "rtl" / "pll_logic_cosim.sv"
    return [wrapper] + sorted(path for path in (spice.ROOT / "rtl").glob("*.sv") if path != wrapper)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def control_levels(code, band, pump, select, enables):
    """Levels of CONTROLS for an integral code and the other settings, as the logic drives them."""
    unary = [1 if code >> 5 >= cell else 0 for cell in range(31, 0, -1)]
    return unary + bits(code & 31, 5) + bits(band, 3) + bits(pump, 6) + bits(select, 2) + enables


def switching_controls(code, reach=16):
    """Controls that can change while the integral code stays within reach LSBs of code: the binary
    lines and the thermometer lines of the groups that the span touches."""
    low, high = max(code - reach, 0), min(code + reach, 1023)
    levels = [control_levels(value, 0, 0, 0, [0] * 5) for value in (low, high)]
    unary = {name for name, first, last in zip(CONTROLS, *levels) if name in UNARY and first != last}
    return [name for name in CONTROLS if name in LSB or name in unary]


def logic_include(code):
    """The logic in d_cosim, with bridges, the register's output resistance and a kit driver on each
    control that can switch in the run."""
    driven = switching_controls(code)
    held = [name for name in CONTROLS if name not in driven]
    lines = LOGIC_LINES + ["* A control that can switch leaves the logic inverted, so the kit inverter ahead of the block",
             "* restores it. One that holds still through the run reaches its block through the register's",
             "* output resistance alone, because a kit driver on each of the 52 lines adds a fifth to the",
             "* deck's devices and took the loop past 30 minutes of CPU a corner."]
    lines += [f"ainv_{name} {name}_d {name}_n inverter" for name in driven]
    lines += [".model inverter d_inverter rise_delay=1p fall_delay=1p",
              "abridge_out [" + " ".join([f"{name}_n" for name in driven] + [f"{name}_d" for name in held]) + "] [" +
              " ".join(f"b_{name}" for name in driven + held) + "] bridge_out",
              ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
              "",
              "* output resistance of the logic's register, which also lets .ic hold the lines through the operating point"]
    lines += [f"rout_{name} b_{name} n_{name} 20k" for name in driven]
    lines += [f"rout_{name} b_{name} {name} 20k" for name in held]
    lines += ["", "* control drivers"]
    lines += [f"xd_{name} n_{name} 0 0 vddd vddd {name} sky130_fd_sc_hd__inv_1" for name in driven]
    lines += ["", "* the code and the flags are only recorded",
              "abridge_recorded [" + " ".join(f"{name}_d" for name in RECORDED) + "] [" + " ".join(RECORDED) + "] bridge_flag",
              ".model bridge_flag dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p"]
    return "\n".join(lines) + "\n"


def reference_source(vdd, edges, stop, high=10e-9, ramp=60e-12, corners=()):
    """REF as a piecewise-linear source with the given rising edges (50 % crossings).

    corners adds corners at those times where the level stays as it is. Each corner is a
    breakpoint, after which ngspice takes a tenth of the way to the next, so a run of them
    holds the time step short where they lie."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - ramp / 2, 0), (edge + ramp / 2, vdd), (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0)):
            if time > points[-1][0] and time < stop:
                points.append((time, level))
    extra = np.asarray(corners, dtype=float)
    if extra.size:
        times, levels = np.array(points).T
        extra = extra[(extra > 0) & (extra < stop)]
        extra = extra[np.min(np.abs(extra[:, None] - times[None, :]), axis=1) > 1e-12]
        merged = np.unique(np.concatenate((times, extra)))
        points = list(zip(merged, np.interp(merged, times, levels)))
    pairs = [f"{time:.6e} {level:g}" for time, level in points]
    lines = ["vref_source ref_source_in 0 pwl(" + " ".join(pairs[:8])]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(8, len(pairs), 8)]
    return "\n".join(lines) + ")\nrref_source ref_source_in ref_source 50\n"


def step_corners(edges, wide):
    """Times every SETTLE_GRID_STEP about REF's rising edges for reference_source: over SETTLE_WIDE
    about the edges picked by `wide`, where FB can lie far from REF, and over SETTLE_NARROW about
    the others, where it lies within a few tens of picoseconds.

    None falls in the first SETTLE_QUIET, because the logic loads its preset over the first
    20 ps, and a step that ngspice rejects there takes d_cosim back in time, which it cannot do."""
    found = [edge + np.arange(*(SETTLE_WIDE if far else SETTLE_NARROW), SETTLE_GRID_STEP) for edge, far in zip(edges, wide)]
    found = np.concatenate(found) if found else np.array([])
    return found[found >= SETTLE_QUIET]


BIAS_DECK = """bias operating point
xbias vdd 0 vdd 0 ib_cp ib_dac ib_vi vbp vbpc vbn vbnc vref pll_bias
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


def bias_point(corner, folder):
    """Node voltages of the bias block's own operating point, with its outputs into diodes."""
    run_folder = folder / "bias_op"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "bias_op.sp").write_text(BIAS_DECK)
    deck = spice.compose(corner, run_folder / "bias_op.sp", run_folder)
    text, cpu, _, _ = spice.run(deck, run_folder, cpu_seconds=120)
    found = dict(re.findall(r"(?m)^\s*(?:v\()?([\w.]+?)\)?\s*=\s*(-?[\d.]+e[-+]\d+)\s*$", text))
    wanted = {name: float(value) for name, value in found.items()
              if name.startswith("xbias.") or name in ("vbp", "vbpc", "vbn", "vbnc", "vref")}
    if len(wanted) < 5:
        raise spice.SimulationError(f"the bias operating point printed {len(wanted)} nodes; see {run_folder}")
    return wanted, cpu


def bias_nodeset(point, prefix="xtop."):
    """.nodeset line that seeds the bias nodes of a loop deck.

    In the whole deck ngspice's operating point can settle on a half-started bias
    core that takes hundreds of nanoseconds to leave, so its nodes are seeded."""
    return ".nodeset " + " ".join(f"v({prefix}{name})={value:.5g}" for name, value in sorted(point.items())) + "\n"


def compile_logic(folder, codes, accumulator):
    """The logic with its preset, compiled with Icarus into the run folder for d_cosim."""
    preset = {"PRESET_BAND": codes["band"], "PRESET_ACC": accumulator, "PRESET_DSM": 0, "PRESET_TRIM": codes["pump"],
              "PRESET_SEL": SELECT[RATIO], "PRESET_M": codes["m"], "PRESET_K": codes["k"]}
    command = ["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", "logic.vvp",
               *(f"-Ppll_logic_cosim.{name}={value}" for name, value in preset.items()),
               *map(str, logic_sources())]
    subprocess.run(command, check=True, cwd=folder, capture_output=True)


def logic_controls(folder, vdd, codes, accumulator, resume=True):
    """The logic in d_cosim with its preset, and the levels of its lines through the operating point.

    d_cosim holds its outputs at 0 through the operating point, so the inputs of
    the control drivers, and the lines that have none, are set there by .ic to the
    preset that the logic drives from the first step.
    The ring gets a kick, and the PFD and the divider start from the state that
    their reset leaves, because the operating point can put them anywhere."""
    compile_logic(folder, codes, accumulator)
    enables = [1, 0, 1 if resume else 0, 1, 1]
    levels = control_levels(accumulator >> 8, codes["band"], codes["pump"], SELECT[RATIO], enables)
    (Path(folder) / "logic.inc").write_text(logic_include(accumulator >> 8))
    driven = switching_controls(accumulator >> 8)
    lines = [f".param resume_level={vdd if resume else 0:g}"]
    lines += [f".ic v(n_{name})={vdd * (1 - level):g}" if name in driven else f".ic v({name})={vdd * level:g}"
              for name, level in zip(CONTROLS, levels)]
    lines += [f".ic v({RING_KICK})=0", f".ic v(xtop.xpfd.ref_hold)={vdd:g} v(xtop.xpfd.fb_hold)={vdd:g}"]
    lines += [".ic " + " ".join(f"v(xtop.xdiv.{node})={vdd * level:g}" for node, level in DIVIDER_RESET.items())]
    return "\n".join(lines) + "\n"


def first_feedback(corner, folder, codes, code, seed):
    """Time of the first FB edge after start, from a short run with the pump off and the integrator held."""
    run_folder = folder / "first_edge"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, codes, code << 8, resume=False) + seed)
    (run_folder / "reference.inc").write_text("vref_source ref_source 0 0\n")
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={FIRST_EDGE_STOP:g}")
    _, cpu, _, _ = spice.run(deck, run_folder, cpu_seconds=300)
    waves = spice.read_waves(run_folder / "waves.txt")
    feedback = measure.crossings(waves["time"], waves["v(fb)"], corner.vdd / 2)
    # a lone FB edge before the first REF edge would hold DN on, so REF leads the first usable one
    usable = feedback[feedback - PHASE_ERROR - REF_DRIVER_DELAY > 0.1e-9]
    if usable.size == 0:
        raise spice.SimulationError(f"no FB edge in the first {FIRST_EDGE_STOP * 1e9:g} ns")
    return usable[0] - PHASE_ERROR - REF_DRIVER_DELAY, cpu


def proportional_run(corner, folder, codes, code, seed, first):
    """Static REF-to-FB error of the loop closed by its proportional path alone, at one integral code.

    The integral gain is set to its smallest step, a thousandth of an LSB a cycle,
    so over the run the code stays put and the pump's own offsets are included."""
    run_folder = folder / f"tune_b{codes['band']}_c{code}"
    run_folder.mkdir(exist_ok=True)
    held = codes | {"m": 0, "k": 12}
    edges = first + np.arange(int(TUNE_STOP * REFERENCE) + 2) / REFERENCE
    (run_folder / "reference.inc").write_text(reference_source(corner.vdd, edges, TUNE_STOP))
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, held, code << 8) + seed)
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={TUNE_STOP:g}")
    _, cpu, points, _ = spice.run(deck, run_folder, cpu_seconds=TUNE_CPU_S)
    waves = spice.read_waves(run_folder / "waves.txt")
    reference = measure.crossings(waves["time"], waves["v(ref)"], corner.vdd / 2)
    feedback = measure.crossings(waves["time"], waves["v(fb)"], corner.vdd / 2)
    settled = reference[(reference >= TUNE_FROM) & (reference <= TUNE_STOP - 0.5 / REFERENCE)]
    if settled.size < 3:
        raise spice.SimulationError(f"the proportional run at code {code} gave {settled.size} settled cycles")
    _, errors = measure.judged_errors(reference, feedback, 1 / REFERENCE, settled.size, TUNE_STOP)
    if not np.all(np.isfinite(errors)):
        raise spice.SimulationError(f"the proportional loop at band {codes['band']}, code {code} lost an FB edge")
    return float(np.mean(errors)), cpu


def tune(corner, folder, codes, seed, target_error):
    """Integral code at which the proportional path alone holds the error where the detector balances.

    There the integral path has nothing left to do, so the run starts in lock.
    Two codes a few LSBs apart give the error's slope, and the preset is
    interpolated between them. The error bends with the code, so runs nearer the
    preset follow until one lies within TUNE_CLOSE LSBs of it."""
    cost = [0.0]
    code = int(min(max(round(codes["preset"]), 0), 1023 - TUNE_SPAN))
    first, cpu = first_feedback(corner, folder, codes, code, seed)
    cost[0] += cpu
    measured = {}

    def error(value):
        if value not in measured:
            measured[value], cpu = proportional_run(corner, folder, codes, value, seed, first)
            cost[0] += cpu
            print(f"tune: band {codes['band']} code {value} error {measured[value] * 1e12:.2f} ps", file=sys.stderr)
        return measured[value]

    def interpolate():
        low, high = sorted(sorted(measured, key=lambda value: abs(measured[value] - target_error))[:2])
        slope = (measured[high] - measured[low]) / (high - low)
        if slope >= 0:
            raise spice.SimulationError(f"the loop's error does not fall with the integral code at band {codes['band']}")
        return low + (target_error - measured[low]) / slope, slope

    error(code)
    error(code + TUNE_SPAN)
    exact, slope = interpolate()
    retries = 0
    while min(abs(value - exact) for value in measured) > TUNE_CLOSE:
        if retries == TUNE_RETRIES:
            raise spice.SimulationError(f"no tuning run came within {TUNE_CLOSE:g} LSB of the preset {exact:.2f}")
        retries += 1
        error(int(min(max(round(exact), 0), 1023)))
        exact, slope = interpolate()
    return min(max(exact, 0), 1023), slope, first, cost[0]


def model_codes(params, folder):
    """Band, gains, pump code and preset that the logic's trim chose in the model at N = 20."""
    result = model_sv.cold_start(params, RATIO, 0.0, 1, folder / "cold_start")
    if result["cal_fail"] or not result["locked"]:
        raise spice.SimulationError(f"the model's calibration failed at N = {RATIO}: {result}")
    return {name: result[name] for name in ("band", "m", "k", "pump")} | {"preset": float(result["preset"])}


def model_presets(params, codes):
    """The transistor run's band and codes, with the model's own code for the target.

    The model's ring and pump offset put its lock a few codes from the transistors',
    so each run starts where its own integral path has nothing left to do."""
    band = codes["band"]
    target = RATIO * REFERENCE - params["vprop_gain_hz_per_v"] * model_sv.static_vprop(params, codes["pump"])
    if not model_sv.ring_hz(params, band, 0) <= target <= model_sv.ring_hz(params, band, 1023):
        raise spice.SimulationError(f"the model's band {band} does not reach {target / 1e6:.2f} MHz")
    low, high = 0.0, 1023.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if model_sv.ring_hz(params, band, middle) < target else (low, middle)
    return {"ratio": RATIO, "band": band, "code": (low + high) / 2, "dsm": 0.0,
            "pump": codes["pump"], "m": codes["m"], "k": codes["k"]}


def step_response(errors, step_index, span):
    """Errors from the step on, less the mean of the ten cycles before it."""
    errors = np.asarray(errors, dtype=float)
    if step_index < 10 or step_index + span > errors.size:
        raise measure.MeasureError(f"a step at cycle {step_index} leaves no room for {span} cycles in {errors.size}")
    before = errors[step_index - 10:step_index]
    after = errors[step_index:step_index + span]
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise measure.MeasureError("a cycle around the step has no FB edge")
    return after - np.mean(before)


def model_error_pct(transistor, model, step_index, step, span=WINDOW):
    """Largest difference of the two step responses over a window after the step, as a share of the step."""
    difference = step_response(transistor, step_index, span) - step_response(model, step_index, span)
    return float(np.max(np.abs(difference)) / step * 100)


def window_end(folder, first_edge):
    """Time at which the logic ends its second lock window, from a short Icarus run of the same image."""
    image = folder / "windows.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_windows", "-o", str(image),
                    f"-Ploop_windows.FIRST_EDGE_NS={first_edge * 1e9:.4f}", *map(str, logic_sources()), str(WINDOWS_BENCH)],
                   check=True, capture_output=True, cwd=folder)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder).stdout
    found = re.search(r"lock_rise_ns = ([\d.]+)", text)
    if not found:
        raise spice.SimulationError(f"the window run gave no lock flag: {text.strip()[-200:]}")
    return float(found[1]) * 1e-9


def measure_loop(waves, vdd, step_at, stop, output=None):
    """Figures of one loop run.

    The static error and the wander are taken over the cycles from the step's
    settling to the end; locked judges the last ten reference edges of the run.
    CLK_OUT's edges are read from its waveform unless they are given."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    if output is None:
        output = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    judged, last_errors = measure.judged_errors(reference, feedback, 1 / REFERENCE, 10, stop)
    settled_from = step_at + SETTLE_AFTER_STEP / REFERENCE
    settled_edges = reference[(reference >= settled_from) & (reference <= stop - 0.5 / REFERENCE)]
    if settled_edges.size < 100:
        raise measure.MeasureError(f"only {settled_edges.size} settled cycles, 100 needed")
    _, settled_errors = measure.judged_errors(reference, feedback, 1 / REFERENCE, settled_edges.size, stop)
    window = output[(output >= judged[0]) & (output <= judged[-1])]
    settled_output = output[(output >= settled_edges[0]) & (output <= settled_edges[-1])]
    flag = np.interp(stop - 1e-10, time, waves["v(lock)"]) > vdd / 2
    code = integral_code(waves, vdd, settled_edges + 0.5 / REFERENCE)
    half = code.size // 2
    rms, peak = measure.wander(settled_errors)
    figures = {
        "locked": int(measure.is_locked(last_errors, window, 1 / TARGET, flag)),
        "static_error_ps": measure.static_error(settled_errors) * 1e12,
        "static_error_signed_ps": float(np.mean(settled_errors)) * 1e12,
        "wander_rms_ps": rms * 1e12,
        "wander_pp_ps": peak * 1e12,
        "settled_cycles": int(settled_edges.size),
        "code_drift_lsb": float(np.mean(code[half:]) - np.mean(code[:half])),
        "worst_error_ps": measure.worst_error(last_errors) * 1e12 if np.all(np.isfinite(last_errors)) else math.nan,
        "spur_dbc": measure.spur_dbc(settled_output, REFERENCE),
        "lock_flag": int(flag),
        "output_mhz": 1e-6 / measure.mean_period(window),
    }
    if "i(vdda)" in waves:
        figures["power_mw"] = measure.average_power(time, waves["i(vdda)"], vdd, settled_edges[0], settled_edges[-1]) * 1e3
    return figures


def integral_code(waves, vdd, times):
    return sum((np.interp(times, waves["time"], waves[f"v(code{bit})"]) > vdd / 2).astype(int) << bit for bit in range(10))


def run_loop(corner, folder, name, codes, accumulator, edges, stop, seed, cpu_seconds=LOOP_CPU_S):
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / "reference.inc").write_text(reference_source(corner.vdd, edges, stop))
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, codes, accumulator) + seed)
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={stop:g}")
    _, cpu, points, _ = spice.run(deck, run_folder, cpu_seconds=cpu_seconds)
    return spice.read_waves(run_folder / "waves.txt"), cpu, points


def model_comparison(params, codes, waves, vdd, step_at, stop, model_folder):
    """model_error_pct of a run against the model's response to the same step, with both error lists."""
    reference = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2)
    count = int(np.count_nonzero(reference <= stop - 0.5 / REFERENCE))
    judged, errors = measure.judged_errors(reference, measure.crossings(waves["time"], waves["v(fb)"], vdd / 2),
                                           1 / REFERENCE, count, stop)
    step_index = int(np.count_nonzero(judged <= step_at))
    model = model_sv.phase_step(params, model_presets(params, codes), PHASE_STEP, PHASE_ERROR, errors.size,
                                model_folder, step_cycle=step_index, sigma_t=0.0)
    model_errors = np.asarray(model["error_s"], dtype=float)[:errors.size]
    trajectory = {"ref": judged.tolist(), "error": errors.tolist(), "model": model_errors.tolist(), "step_index": step_index}
    return model_error_pct(errors, model_errors, step_index, PHASE_STEP), trajectory


def settle_controls(folder, vdd, codes, accumulator):
    """The logic in d_cosim for the settling deck, and the levels of its lines through the operating point.

    The lines reach the blocks and the oscillator through the register's output
    resistance. The band and code lines carry 5 fF, so that the reset values that
    the logic passes through while it loads its preset in the first picoseconds
    hardly reach the oscillator."""
    compile_logic(folder, codes, accumulator)
    levels = dict(zip(CONTROLS, control_levels(accumulator >> 8, codes["band"], codes["pump"], SELECT[RATIO], [1, 0, 1, 1, 1])))
    levels.update(zip(RECORDED, bits(accumulator >> 8, 10)))
    lines = LOGIC_LINES + ["* lines of the blocks and the oscillator",
             "abridge_out [" + " ".join(f"{name}_d" for name in SETTLE_CONTROLS) + "] [" +
             " ".join(f"b_{name}" for name in SETTLE_CONTROLS) + "] bridge_out",
             ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p"]
    lines += [f"rout_{name} b_{name} {name} 20k" for name in SETTLE_CONTROLS]
    lines += [f"cline_{name} {name} 0 5f" for name in SETTLE_CONTROLS if name.startswith(("band", "code"))]
    lines += ["", "* the flags are only recorded",
              "abridge_recorded [lock_d loss_d] [lock loss] bridge_flag",
              ".model bridge_flag dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p"]
    (Path(folder) / "logic.inc").write_text("\n".join(lines) + "\n")
    controls = [f".param resume_level={vdd:g}"]
    controls += [f".ic v({name})={vdd * levels[name]:g}" for name in SETTLE_CONTROLS]
    controls += [f".ic v(xpfd.ref_hold)={vdd:g} v(xpfd.fb_hold)={vdd:g}"]
    return "\n".join(controls) + "\n"


def run_settle_deck(corner, folder, params, codes, accumulator, edges, stop, point, wide, extra=""):
    folder.mkdir(exist_ok=True)
    (folder / "reference.inc").write_text(reference_source(corner.vdd, edges, stop, corners=step_corners(edges, wide)))
    (folder / "controls.inc").write_text(settle_controls(folder, corner.vdd, codes, accumulator) +
                                         bias_nodeset(point, prefix=""))
    (folder / "oscillator.inc").write_text(oscillator.deck_parameters(params, codes["band"], TARGET, RATIO,
                                                                      SETTLE_FIRST_FB - SETTLE_FB_DELAY))
    deck = spice.compose(corner, SETTLE_DECK, folder, f".param tstop={stop:g}\n{extra}")
    _, cpu, points, _ = spice.run(deck, folder, cpu_seconds=SETTLE_CPU_S)
    return spice.read_waves(folder / "waves.txt"), cpu, points


def pump_line(errors, charges, target):
    """(charge, gain) at the target of the line through the PUMP_NEAREST cycles nearest it.

    The pump's gain bends some 40 ps from the detector's balance, so those cycles must lie on
    both sides of the target and within PUMP_SPAN of it."""
    errors = np.asarray(errors, dtype=float)
    distance = np.abs(errors - target)
    near = np.argsort(np.where(np.isfinite(distance), distance, np.inf))[:PUMP_NEAREST]
    if not (near.size == PUMP_NEAREST and np.all(distance[near] <= PUMP_SPAN) and
            np.min(errors[near]) < target < np.max(errors[near])):
        raise measure.MeasureError(f"the pump's run has no {PUMP_NEAREST} cycles within {PUMP_SPAN * 1e12:g} ps "
                                   f"on both sides of {target * 1e12:.1f} ps: {np.round(errors * 1e12, 1)} ps")
    return measure.line_at(errors[near], np.asarray(charges, dtype=float)[near], target)


def pump_run(corner, folder, params, codes, point):
    """VPROP - VREF that the transistor PFD and pump hold with FB leading REF by the detector's offset.

    The settling deck runs with its oscillator held at the target, so FB stays ahead of REF by what
    REF's edges set. After a start, that advance steps across the offset, each cycle's net charge into the
    filter is read from VPROP, and pump_line reads the charge at the offset."""
    run_folder = folder / "pump"
    target = -params["bbpd_offset_s"]
    accumulator = int(round(oscillator.preset_code(params, codes["band"], 0.0, TARGET) * 256))
    feedback = SETTLE_FIRST_FB + np.arange(len(PUMP_ERRORS)) / REFERENCE
    edges = feedback - (target + np.asarray(PUMP_ERRORS)) - REF_DRIVER_DELAY
    stop = feedback[-1] + 0.5 / REFERENCE + 1e-9
    waves, cpu, _ = run_settle_deck(corner, run_folder, params, codes, accumulator, edges, stop, point,
                                    np.ones(edges.size, dtype=bool), ".param loop_closed=0")

    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], corner.vdd / 2)
    judged, errors = measure.judged_errors(reference, measure.crossings(time, waves["v(fb)"], corner.vdd / 2),
                                           1 / REFERENCE, len(PUMP_ERRORS), stop)
    vprop = waves["v(vprop)"] - waves["v(vref)"]
    charges = [measure.net_charge(time, vprop, params["r_ohm"], params["c2_f"], edge - 0.5 / REFERENCE,
                                  edge + 0.5 / REFERENCE) for edge in judged[PUMP_START:]]
    charge, gain = pump_line(errors[PUMP_START:], charges, target)
    level = charge * REFERENCE * params["r_ohm"]
    figures = {"pump_static_mv": level * 1e3, "pump_gain_ua": gain * 1e6, "pump_balance_ps": (target - charge / gain) * 1e12,
               "pump_cpu_s": cpu}
    return level, figures


def settle_run(corner, folder, params, codes, point):
    """The settling run: transistor bias, PFD, pump, detector and reference driver, the logic in
    d_cosim, and the behavioural oscillator and dividers, from resume at the oscillator's own preset,
    with VPROP at the level that the pump's own run gives."""
    level, figures = pump_run(corner, folder, params, codes, point)
    code = oscillator.preset_code(params, codes["band"], level, TARGET)
    accumulator = int(round(code * 256))

    # the step falls on the end of the second window, and two whole windows follow the step's own
    run_folder = folder / "settle"
    run_folder.mkdir(exist_ok=True)
    first = SETTLE_FIRST_FB - PHASE_ERROR - REF_DRIVER_DELAY
    step_at = window_end(run_folder, first)
    stop = step_at + 3 * WINDOW / REFERENCE + PHASE_STEP + 1.5 / REFERENCE
    edges = first + np.arange(int(stop * REFERENCE) + 2) / REFERENCE
    edges = np.where(edges > step_at, edges + PHASE_STEP, edges)
    after = np.cumsum(edges > step_at)
    wide = (np.arange(edges.size) < SETTLE_WIDE_CYCLES) | ((after > 0) & (after <= SETTLE_WIDE_CYCLES))
    waves, cpu, points = run_settle_deck(corner, run_folder, params, codes, accumulator, edges, stop, point, wide)

    # CLK_OUT's edges are where the oscillator's phase passes whole cycles
    time = waves["time"]
    output = measure.phase_edges(time, TARGET * (time - SETTLE_FIRST_FB + SETTLE_FB_DELAY) + waves["v(excess)"])
    figures |= measure_loop(waves, corner.vdd, step_at, stop, output)
    figures["model_error_pct"], trajectory = model_comparison(params, codes, waves, corner.vdd, step_at, stop,
                                                              folder / "cold_start")
    figures |= {"preset_code": code, "step_at_us": step_at * 1e6, "simulated_us": stop * 1e6, "time_steps": points,
                "cpu_s": cpu + figures["pump_cpu_s"]}
    Path(folder, "trajectory.json").write_text(json.dumps(trajectory | {"codes": codes, "exact": code}))
    return figures


def measure_check(waves, vdd, params, stop):
    """Figures of the transistor run: FB and CLK_OUT counts, the pump's correction either way, and power.

    The first reference cycle is the run's start, so power is taken over the ten that follow."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    output = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    judged, errors = measure.judged_errors(reference, feedback, 1 / REFERENCE, CHECK_CYCLES + 2, stop)
    found = np.isfinite(errors)
    counts = measure.clock_counts(judged[found] + errors[found], output) if np.count_nonzero(found) > 1 else np.array([])
    count_errors = int(np.count_nonzero(~found) + np.count_nonzero(counts != RATIO) + max(CHECK_CYCLES + 1 - counts.size, 0))

    # net charge of each half, from one half-period before its first edge
    # The deck's stop time is printed to six digits, so the run can end a little short of stop.
    vprop = waves["v(xtop.vprop)"] - waves["v(xtop.vref)"]
    flip = judged[CHECK_FLIP] - 0.5 / REFERENCE
    start = max(judged[0] - 0.5 / REFERENCE, time[0])
    charges = [measure.net_charge(time, vprop, params["r_ohm"], params["c2_f"], start, flip),
               measure.net_charge(time, vprop, params["r_ohm"], params["c2_f"], flip, min(stop, time[-1]))]
    halves = [errors[:CHECK_FLIP], errors[CHECK_FLIP:]]
    sign_errors = sum(not measure.corrects(half, charge) for half, charge in zip(halves, charges))
    sign_errors += int(not halves[0][0] > 0) + int(not halves[1][0] < 0)
    return {
        "count_errors": count_errors,
        "fb_cycles": int(counts.size),
        "clock_cycles_min": int(np.min(counts)) if counts.size else 0,
        "clock_cycles_max": int(np.max(counts)) if counts.size else 0,
        "sign_errors": int(sign_errors),
        "lag_first_error_ps": float(halves[0][0]) * 1e12,
        "lag_last_error_ps": float(halves[0][-1]) * 1e12,
        "lag_charge_fc": charges[0] * 1e15,
        "lead_first_error_ps": float(halves[1][0]) * 1e12,
        "lead_last_error_ps": float(halves[1][-1]) * 1e12,
        "lead_charge_fc": charges[1] * 1e15,
        "power_mw": measure.average_power(time, waves["i(vdda)"], vdd, judged[1], judged[-1]) * 1e3,
    }


def transistor_run(corner, folder, params, codes, point):
    """Ten reference cycles of the whole transistor loop after a start cycle, from resume in lock at the
    model's preset, with FB lagging for the first half of the run and leading for the second."""
    code = model_presets(params, codes)["code"]
    accumulator = int(round(code * 256))
    seed = bias_nodeset(point)
    first, first_cpu = first_feedback(corner, folder, codes, accumulator >> 8, seed)
    edges = first + np.arange(CHECK_CYCLES + 2) / REFERENCE
    edges = np.where(np.arange(edges.size) >= CHECK_FLIP, edges + CHECK_STEP, edges)
    stop = edges[-1] + 0.5 / REFERENCE + 1e-9
    waves, cpu, points = run_loop(corner, folder, "transistor", codes, accumulator, edges, stop, seed, CHECK_CPU_S)
    figures = measure_check(waves, corner.vdd, params, stop)
    figures |= {"preset_code": code, "simulated_us": stop * 1e6, "time_steps": points, "cpu_s": cpu + first_cpu}
    return figures


def show(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def model_bench(corner, folder, params):
    lock = model_sv.lock_time(params, folder / "lock_time")
    chosen = lock["codes"]
    design = chosen[RATIO]
    for ratio, codes in sorted(chosen.items()):
        for name in ("band", "m", "k", "pump", "preset"):
            print(f"trim_n{ratio}_{name} = {codes[name]}")
    print(f"model_assertion_failures = {lock['assertion_failures']}")
    print(f"calibration_failed = {int(lock['cal_fail'])}")
    if math.isfinite(lock["lock_us"]):
        print(f"lock_worst_ratio = {lock['worst']['ratio']}")
        print(f"lock_worst_phase = {lock['worst']['phase']:g}")
        print(f"lock_us = {lock['lock_us']:.6g}")

    margin = budget.phase_margin(params, chosen)
    show({"design_pm_deg": margin["design_pm_deg"], "design_crossover_mhz": margin["design_crossover_hz"] / 1e6,
          "pm_deg": margin["pm_deg"]})
    show({f"supply_pole_b{band}_mhz": budget.supply_pole(params, band) / 1e6 for band in range(budget.BANDS)})

    found = noise.characterise(corner, folder / "noise", band=design["band"], code=design["preset"], pump_code=design["pump"])
    random = budget.jitter(params, found, chosen)
    Path(folder, "noise.json").write_text(json.dumps(found))
    Path(folder, "codes.json").write_text(json.dumps({str(ratio): codes for ratio, codes in chosen.items()}))
    for name, value in random["sources_ps"].items():
        print(f"jitter_{name.replace(' ', '_').replace(',', '')}_ps = {value:.4g}")
    show({"jitter_random_ps": random["jitter_random_ps"], "detector_sigma_ps": random["detector_sigma_ps"],
          "detector_decision_sigma_ps": found["detector"]["sigma_s"] * 1e12, "noise_cpu_s": found["cpu_s"]})

    # a loop that does not hold lock in the model gives no wander, and so no total jitter
    try:
        wander = model_sv.wander(params, model_presets(params, design), folder / "wander")
    except model_sv.ModelError as error:
        print(f"model: no wander: {error}", file=sys.stderr)
        return
    show({"wander_model_rms_ps": wander["rms_s"] * 1e12,
          "jitter_ps": budget.jitter_total(random["jitter_random_ps"], wander["rms_s"] * 1e12)})


def full_bench(corner, folder, params, walk):
    point, _ = bias_point(corner, folder)
    seed = bias_nodeset(point)
    codes = model_codes(params, folder)
    exact, slope, first, cost = tune(corner, folder, codes, seed, -params["bbpd_offset_s"])
    print(f"tune_band = {codes['band']}")
    print(f"tune_code = {exact:.3f}")
    print(f"tune_slope_ps_per_lsb = {slope * 1e12:.4f}")
    print(f"tune_cpu_s = {cost:.1f}")
    for name in ("m", "k", "pump"):
        print(f"trim_{name} = {codes[name]}")

    # the step falls on the end of the second window, and two whole windows follow the step's own
    step_at = window_end(folder, first)
    stop = step_at + 3 * WINDOW / REFERENCE + PHASE_STEP + 1.5 / REFERENCE
    edges = first + np.arange(int(stop * REFERENCE) + 2) / REFERENCE
    edges = np.where(edges > step_at, edges + PHASE_STEP, edges)
    accumulator = int(round(exact * 256))
    runs = {"loop": accumulator}
    if walk:
        runs["walk"] = int(round((exact + WALK_OFFSET_LSB) * 256))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(run_loop, corner, folder, name, codes, value, edges, stop, seed) for name, value in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}

    waves, cpu, points = results["loop"]
    show(measure_loop(waves, corner.vdd, step_at, stop))
    print(f"step_at_us = {step_at * 1e6:.4f}")
    print(f"simulated_us = {stop * 1e6:.4f}")
    print(f"time_steps = {points}")
    print(f"cpu_s = {cpu:.1f}")
    shutil.copy(folder / "loop" / "waves.txt", folder / "loop_waves.txt")
    if walk:
        walk_waves, walk_cpu, _ = results["walk"]
        start = integral_code(walk_waves, corner.vdd, np.array([first + 0.5 / REFERENCE]))[0]
        walked = measure_loop(walk_waves, corner.vdd, step_at, stop)
        print(f"walk_preset_code = {exact + WALK_OFFSET_LSB:.3f}")
        print(f"walk_first_code = {start}")
        show({name: walked[name] for name in ("locked", "static_error_signed_ps", "code_drift_lsb", "lock_flag")}, "walk_")
        print(f"walk_cpu_s = {walk_cpu:.1f}")
    agreement, trajectory = model_comparison(params, codes, waves, corner.vdd, step_at, stop, folder / "phase_step")
    print(f"model_error_pct = {agreement:.4g}")
    Path(folder, "trajectory.json").write_text(json.dumps(trajectory | {"codes": codes, "exact": exact}))


def loop_bench(corner, folder, params):
    point, bias_cpu = bias_point(corner, folder)
    codes = model_codes(params, folder)
    for name in ("band", "m", "k", "pump"):
        print(f"trim_{name} = {codes[name]}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle = pool.submit(settle_run, corner, folder, params, codes, point)
        check = pool.submit(transistor_run, corner, folder, params, codes, point)
        settled, checked = settle.result(), check.result()
    show(settled, "settle_")
    show(checked, "transistor_")
    print(f"bias_cpu_s = {bias_cpu:.1f}")

    # the row figures, each from its run
    right = checked["count_errors"] == 0 and checked["sign_errors"] == 0
    show({"locked": int(settled["locked"] == 1 and right),
          "static_error_ps": settled["static_error_ps"],
          "wander_rms_ps": settled["wander_rms_ps"],
          "spur_dbc": settled["spur_dbc"],
          "model_error_pct": settled["model_error_pct"],
          "power_mw": checked["power_mw"]})


def main():
    corner = spice.Corner()
    folder = corner.folder
    params, cpu = characterise.characterise(corner, folder)
    print(f"characterise_cpu_s = {cpu:.1f}")
    if "--model" in sys.argv[1:]:
        model_bench(corner, folder, params)
    elif "--full" in sys.argv[1:]:
        full_bench(corner, folder, params, walk=corner.name == "tt")
    else:
        loop_bench(corner, folder, params)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model_sv.ModelError, budget.BudgetError, noise.NoiseError,
            oscillator.OscillatorError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
