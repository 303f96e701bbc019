"""The closed transistor loop at one corner, run as signoff's command benches `model` and `loop`.

Both benches first measure the blocks at the corner. As `model` the script then
runs the budget and the SystemVerilog model. As `loop` it takes the codes that
the logic's trim chose in the model, presets the integral code from runs of the
loop closed by its proportional path alone, and runs the whole loop from resume
with the logic in d_cosim."""

import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cordon import budget, characterise, measure, model_sv, noise, spice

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
LOOP_CPU_S = 5400
TUNE_CPU_S = 900
TUNE_STOP = 600e-9
TUNE_FROM = 500e-9
TUNE_SPAN = 6
TUNE_CLOSE = 1.5
TUNE_RETRIES = 3
FIRST_EDGE_STOP = 40e-9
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
    lines = ["* loop logic in co-simulation",
             "vreset_n reset_n 0 {vdd}",
             "vresume resume 0 {resume_level}",
             "abridge_in [reset_n resume early fb ref] [reset_d resume_d early_d fb_d ref_d] bridge_in",
             ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             "alogic [reset_d resume_d early_d fb_d ref_d] [" + " ".join(f"{name}_d" for name in LOGIC_OUTPUTS) + "] logic_core",
             '.model logic_core d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=1p',
             "",
             "* A control that can switch leaves the logic inverted, so the kit inverter ahead of the block",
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


def bias_nodeset(corner, folder):
    """.nodeset lines from the bias block's own operating point.

    In the whole deck ngspice's operating point can settle on a half-started bias
    core that takes hundreds of nanoseconds to leave, so its nodes are seeded."""
    run_folder = folder / "bias_op"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "bias_op.sp").write_text(BIAS_DECK)
    deck = spice.compose(corner, run_folder / "bias_op.sp", run_folder)
    text, _, _, _ = spice.run(deck, run_folder, cpu_seconds=120)
    found = dict(re.findall(r"(?m)^\s*(?:v\()?([\w.]+?)\)?\s*=\s*(-?[\d.]+e[-+]\d+)\s*$", text))
    wanted = {name: value for name, value in found.items()
              if name.startswith("xbias.") or name in ("vbp", "vbpc", "vbn", "vbnc", "vref")}
    if len(wanted) < 5:
        raise spice.SimulationError(f"the bias operating point printed {len(wanted)} nodes; see {run_folder}")
    return ".nodeset " + " ".join(f"v(xtop.{name})={float(value):.5g}" for name, value in sorted(wanted.items())) + "\n"


def logic_controls(folder, vdd, codes, accumulator, resume=True):
    """The logic in d_cosim with its preset, compiled with Icarus into the run folder.

    d_cosim holds its outputs at 0 through the operating point, so the inputs of
    the control drivers, and the lines that have none, are set there by .ic to the
    preset that the logic drives from the first step.
    The ring gets a kick, and the PFD and the divider start from the state that
    their reset leaves, because the operating point can put them anywhere."""
    preset = {"PRESET_BAND": codes["band"], "PRESET_ACC": accumulator, "PRESET_DSM": 0, "PRESET_TRIM": codes["pump"],
              "PRESET_SEL": SELECT[RATIO], "PRESET_M": codes["m"], "PRESET_K": codes["k"]}
    command = ["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", "logic.vvp",
               *(f"-Ppll_logic_cosim.{name}={value}" for name, value in preset.items()),
               *map(str, logic_sources())]
    subprocess.run(command, check=True, cwd=folder, capture_output=True)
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


def measure_loop(waves, vdd, step_at, stop):
    """Figures of one loop run.

    The static error and the wander are taken over the cycles from the step's
    settling to the end; locked judges the last ten reference edges of the run."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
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
        "power_mw": measure.average_power(time, waves["i(vdda)"], vdd, settled_edges[0], settled_edges[-1]) * 1e3,
        "lock_flag": int(flag),
        "output_mhz": 1e-6 / measure.mean_period(window),
    }
    return figures


def integral_code(waves, vdd, times):
    return sum((np.interp(times, waves["time"], waves[f"v(code{bit})"]) > vdd / 2).astype(int) << bit for bit in range(10))


def run_loop(corner, folder, name, codes, accumulator, edges, stop, seed):
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / "reference.inc").write_text(reference_source(corner.vdd, edges, stop))
    (run_folder / "controls.inc").write_text(logic_controls(run_folder, corner.vdd, codes, accumulator) + seed)
    deck = spice.compose(corner, DECK, run_folder, f".param tstop={stop:g}")
    _, cpu, points, _ = spice.run(deck, run_folder, cpu_seconds=LOOP_CPU_S)
    return spice.read_waves(run_folder / "waves.txt"), cpu, points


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


def loop_bench(corner, folder, params, walk):
    seed = bias_nodeset(corner, folder)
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
    reference = measure.crossings(waves["time"], waves["v(ref)"], corner.vdd / 2)
    count = int(np.count_nonzero(reference <= stop - 0.5 / REFERENCE))
    judged, transistor = measure.judged_errors(reference, measure.crossings(waves["time"], waves["v(fb)"], corner.vdd / 2),
                                               1 / REFERENCE, count, stop)
    step_index = int(np.count_nonzero(judged <= step_at))
    model = model_sv.phase_step(params, model_presets(params, codes), PHASE_STEP, PHASE_ERROR, transistor.size,
                                folder / "phase_step", step_cycle=step_index, sigma_t=0.0)
    model_errors = np.asarray(model["error_s"], dtype=float)[:transistor.size]
    print(f"model_error_pct = {model_error_pct(transistor, model_errors, step_index, PHASE_STEP):.4g}")
    Path(folder, "trajectory.json").write_text(json.dumps({"ref": judged.tolist(), "error": transistor.tolist(),
                                                           "model": model_errors.tolist(), "step_index": step_index,
                                                           "codes": codes, "exact": exact}))


def main():
    corner = spice.Corner()
    folder = corner.folder
    params, cpu = characterise.characterise(corner, folder)
    print(f"characterise_cpu_s = {cpu:.1f}")
    if "--model" in sys.argv[1:]:
        model_bench(corner, folder, params)
    else:
        loop_bench(corner, folder, params, walk=corner.name == "tt")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model_sv.ModelError, budget.BudgetError, noise.NoiseError,
            subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
