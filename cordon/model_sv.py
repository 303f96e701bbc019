"""Real-number SystemVerilog model of the loop around the real logic, under Verilator."""

import fcntl
import hashlib
import io
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cordon import spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
MODEL_FILES = [
    "model_params.sv",
    "ring_model.sv",
    "divider_model.sv",
    "pump_filter_model.sv",
    "bbpd_model.sv",
    "register_driver.sv",
    "model_top.sv",
]
BINARY = "model_sim"

RATIO_FIELD = {16: 0, 18: 1, 20: 2}
STATES = ("reset", "search", "trim", "acquisition", "tracking", "failed", "manual")
TRACKING = 4
FAILED = 5

# the dividers' rating when a file gives none (1.1 times the fastest ring)
DIVIDER_MAX_HZ = 1.45e9
SIGMA_T = 3e-12
# a run takes seconds to a few minutes of CPU; the limit only stops a hung one
RUN_CPU_S = 1200
BUILD_CPU_S = 1800
MAX_POINTS = 16
FIRST_WRITE = 4

TRACE_COLUMNS = ("cycle", "ref_ns", "error_ps", "fb_edges", "code", "band", "pump", "state",
                 "lock", "loss_of_lock", "cal_fail", "en_pump", "early", "ring_mhz", "vprop_mv", "bias_fast")
RESULT_KEYS = ("cycles", "release_ns", "lock_cycle", "trim_result", "fraction_bits", "trim_retries",
               "failures_code_step", "failures_band", "failures_fb", "failures_code_wrap",
               "failures_dac", "failures_bias_fast", "hops", "lost_counts", "late_edges",
               "frequency_peak_hz", "done")
SCALARS = ("vprop_gain_hz_per_v", "vi_gm_a_per_v", "vi_rest_a", "dac_lsb_a", "dac_lsb_hz")
TAIL = ("r_ohm", "c2_f", "bbpd_offset_s", "bbpd_hysteresis_s", "pfd_reset_s", "mirror_pole_hz")
BANDS = 8


class ModelError(RuntimeError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} is not finite")
    return number


def _numbers(values, count, name):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ModelError(f"parameter {name} needs {count} values")
    return [_number(value, name) for value in values]


def parameter_text(params):
    """The characterisation dictionary as the model's parameter file."""
    try:
        ring = params["ring"]
        points = len(ring["codes"]) if isinstance(ring["codes"], (list, tuple)) else 0
        if not 2 <= points <= MAX_POINTS:
            raise ModelError(f"parameter ring.codes needs 2 to {MAX_POINTS} codes")
        codes = _numbers(ring["codes"], points, "ring.codes")
        rows = ring["frequency_hz"]
        if not isinstance(rows, (list, tuple)) or len(rows) != 8:
            raise ModelError("parameter ring.frequency_hz needs 8 bands")
        lines = [f"reference_hz {_number(params['reference_hz'], 'reference_hz')!r}",
                 f"ring_codes {points} " + " ".join(repr(code) for code in codes)]
        for band, row in enumerate(rows):
            values = _numbers(row, points, f"ring.frequency_hz[{band}]")
            lines.append(f"ring_hz_{band} " + " ".join(repr(value) for value in values))
        lines.append(f"vprop_gain_hz_per_v {_number(params['vprop_gain_hz_per_v'], 'vprop_gain_hz_per_v')!r}")
        low, high = _numbers(params["vprop_range_v"], 2, "vprop_range_v")
        lines.append(f"vprop_range_v {low!r} {high!r}")
        for name in SCALARS[1:]:
            lines.append(f"{name} {_number(params[name], name)!r}")
        for name in ("pump_up_a", "pump_down_a"):
            lines.append(name + " " + " ".join(repr(value) for value in _numbers(params[name], 64, name)))
        for name in TAIL:
            lines.append(f"{name} {_number(params[name], name)!r}")
        poles = _numbers(params["supply_pole_hz"], BANDS, "supply_pole_hz")
        lines.append("supply_pole_hz " + " ".join(repr(pole) for pole in poles))
        lines.append(f"divider_delay_s {_number(params['divider_delay_s'], 'divider_delay_s')!r}")
        lines.append(f"divider_max_hz {_number(params.get('divider_max_hz', DIVIDER_MAX_HZ), 'divider_max_hz')!r}")
        hop_errors = _numbers(params["hop_error_hz"], 2, "hop_error_hz")
        hop_taus = _numbers(params["hop_tau_s"], 2, "hop_tau_s")
        lines.append("hop_error_hz " + " ".join(repr(value) for value in hop_errors))
        lines.append("hop_tau_s " + " ".join(repr(value) for value in hop_taus))
    except KeyError as missing:
        raise ModelError(f"parameter {missing.args[0]} missing") from None
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ModelError("ring codes must increase")
    if low >= high:
        raise ModelError("vprop_range_v must run from low to high")
    for name in ("r_ohm", "c2_f", "mirror_pole_hz", "divider_delay_s", "reference_hz"):
        if float(params[name]) <= 0:
            raise ModelError(f"parameter {name} must be positive")
    if min(poles) <= 0:
        raise ModelError("parameter supply_pole_hz must be positive in every band")
    if min(hop_taus) <= 0:
        raise ModelError("parameter hop_tau_s must be positive up and down")
    lines.append("end")
    return "\n".join(lines) + "\n"


def logic_sources(rtl=None):
    folder = Path(rtl) if rtl else RTL
    sources = sorted(path for path in folder.glob("*.sv") if not path.name.endswith("_cosim.sv"))
    if not any(path.name == "pll_logic.sv" for path in sources):
        raise ModelError(f"no pll_logic.sv in {folder}")
    return sources


def build(folder, rtl=None):
    """Verilate the model into the run store, once for each set of sources; every bench of a check shares it.

    The folder keeps a copy of the build's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [MODEL / name for name in MODEL_FILES] + logic_sources(rtl)
    digest = hashlib.sha256()
    for path in sources:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    store = spice.memo_folder() / "model" / digest.hexdigest()
    store.mkdir(parents=True, exist_ok=True)
    binary = store / "obj" / BINARY
    with open(store / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (store / "build.done").exists():
            if shutil.which("verilator") is None:
                raise ModelError("verilator is not on PATH")
            shutil.rmtree(store / "obj", ignore_errors=True)
            command = ["verilator", "--binary", "--timing", "--assert", "-j", "2",
                       "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
                       "--top-module", "model_top", "-Mdir", str(store / "obj"), "-o", BINARY]
            command += [str(path) for path in sources]
            done = subprocess.run(command, capture_output=True, text=True, preexec_fn=spice.cpu_limit(BUILD_CPU_S))
            (store / "build.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or not binary.exists():
                tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
                raise ModelError(f"verilator build failed in {store}:\n{tail}")
            (store / "build.done").write_text("")
    shutil.copy2(store / "build.log", folder / "build.log")
    return binary


def parse_results(text):
    """The model's 'result NAME VALUE' lines; a run without every line has failed."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"garbled result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ModelError(f"garbled result line: {line!r}") from None
        results[fields[1]] = value
    missing = [key for key in RESULT_KEYS if key not in results]
    if missing:
        raise ModelError("model printed no " + ", ".join(missing))
    return results


def parse_trace(text):
    """The per-cycle trace as a dictionary of arrays, one entry a reference cycle."""
    if not text.strip():
        raise ModelError("empty trace")
    try:
        table = np.loadtxt(io.StringIO(text), comments=None, ndmin=2)
    except ValueError as error:
        if "columns" in str(error):
            raise ModelError(f"trace lines differ in their number of fields: {error}") from None
        raise ModelError(f"trace is garbled: {error}") from None
    if table.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"trace lines have {table.shape[1]} fields")
    if np.any(np.diff(table[:, 0]) != 1):
        raise ModelError("trace cycles are not consecutive")
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def trim_fields(word):
    word = int(word)
    return {"pump": word & 0x3F, "m": (word >> 8) & 0x3, "k": (word >> 12) & 0xF,
            "band": (word >> 16) & 0x7, "preset": (word >> 20) & 0xFFF}


def control_word(ratio, enable=True, restart=False, manual=False, resume=False):
    if ratio not in RATIO_FIELD:
        raise ModelError(f"ratio {ratio} is not 16, 18 or 20")
    return (int(enable) | RATIO_FIELD[ratio] << 1 | int(restart) << 3
            | int(manual) << 4 | int(resume) << 5)


def resume_script(presets):
    """Register writes that load the presets and start tracking."""
    try:
        ratio = int(presets["ratio"])
        code = float(presets["code"])
        writes = [
            (FIRST_WRITE, 0, control_word(ratio)),
            (FIRST_WRITE, 1, int(presets["band"])),
            (FIRST_WRITE, 10, int(round(code * 65536))),
            (FIRST_WRITE, 11, int(round(float(presets.get("dsm", 0.0)) * 65536))),
            (FIRST_WRITE, 4, int(presets["pump"])),
            (FIRST_WRITE, 5, int(presets["m"]) | int(presets["k"]) << 4),
            (FIRST_WRITE, 0, control_word(ratio, resume=True)),
        ]
    except KeyError as missing:
        raise ModelError(f"preset {missing.args[0]} missing") from None
    if not 0 <= code < 1024 or not 0 <= int(presets["band"]) <= 7 or not 0 <= int(presets["pump"]) <= 63:
        raise ModelError(f"presets out of range: {presets}")
    return writes


@dataclass
class Run:
    results: dict
    trace: dict
    log: str


def run(params, folder, name, writes, cycles, options=None, rtl=None):
    """One model run: parameter file, register script, plusargs; results and trace."""
    folder = Path(folder)
    binary = build(folder, rtl)
    work = folder / "runs" / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "params.txt").write_text(parameter_text(params))
    (work / "script.txt").write_text("".join(f"{cycle} {address} {data}\n" for cycle, address, data in writes))
    trace = work / "trace.txt"
    trace.unlink(missing_ok=True)
    arguments = [str(binary), f"+params={work / 'params.txt'}", f"+script={work / 'script.txt'}",
                 f"+trace={trace}", f"+cycles={int(cycles)}"]
    for key, value in (options or {}).items():
        arguments.append(f"+{key}={value}")
    # the run is bounded by its cycle count, and by CPU seconds against a hang
    done = subprocess.run(arguments, capture_output=True, text=True, preexec_fn=spice.cpu_limit(RUN_CPU_S))
    if spice.past_cpu_limit(done.returncode):
        raise ModelError(f"model run {name} ran past its limit of {RUN_CPU_S} CPU seconds")
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"model run {name} failed:\n" + "\n".join(log.splitlines()[-10:]))
    results = parse_results(done.stdout)
    if not trace.exists():
        raise ModelError(f"model run {name} wrote no trace")
    return Run(results, parse_trace(trace.read_text()), log)


def assertion_failures(results):
    return int(sum(results[key] for key in ("failures_code_step", "failures_band", "failures_fb",
                                            "failures_code_wrap", "failures_dac", "failures_bias_fast")))


def _lock_us(result):
    if result.results["lock_cycle"] < 0:
        return math.inf
    index = int(result.results["lock_cycle"]) - int(result.trace["cycle"][0])
    return float(result.trace["ref_ns"][index] - result.results["release_ns"]) * 1e-3


def _segment(params, code):
    codes = params["ring"]["codes"]
    segment = 0
    while segment < len(codes) - 2 and code >= codes[segment + 1]:
        segment += 1
    return codes, segment


def ring_hz(params, band, code):
    codes, segment = _segment(params, code)
    row = params["ring"]["frequency_hz"][band]
    return row[segment] + (row[segment + 1] - row[segment]) * (code - codes[segment]) / (codes[segment + 1] - codes[segment])


def ring_slope(params, band, code):
    codes, segment = _segment(params, code)
    row = params["ring"]["frequency_hz"][band]
    return (row[segment + 1] - row[segment]) / (codes[segment + 1] - codes[segment])


def integral_gain(lsb_hz, step_hz=1.3e3):
    """Mantissa and shift of (4 + m) 2^-k nearest, on a log scale, to the planned step."""
    choices = [(abs(math.log((4 + m) * 2.0 ** -k * lsb_hz / step_hz)), m, k) for k in range(16) for m in range(4)]
    _, m, k = min(choices)
    return m, k


def ideal_pump_units(params, ratio, band, code, m, k, sigma_t=SIGMA_T):
    """Pump units that hold Kp^2/Ki at 9 N fref for the model's own ring gain at (band, code)."""
    reference = params["reference_hz"]
    lsb_hz = ring_slope(params, band, code)
    kv = params["vprop_gain_hz_per_v"] * lsb_hz / params["dac_lsb_hz"]
    ki = (4 + m) * 2.0 ** -k * lsb_hz * reference * math.sqrt(2 / math.pi) / sigma_t
    current = math.sqrt(9 * ratio * reference * ki) / (kv * params["r_ohm"] * reference)
    return current / params["pump_unit_a"]


def static_vprop(params, pump):
    """VPROP - VREF that the pump holds when the detector's decisions balance.

    FB then lags REF by minus the detector's offset, and the PFD's reset pulse
    adds equal UP and DN times on top."""
    lag = -params["bbpd_offset_s"]
    reset = params["pfd_reset_s"]
    up = params["pump_up_a"][pump] * (reset + max(lag, 0.0))
    down = params["pump_down_a"][pump] * (reset + max(-lag, 0.0))
    return (up - down) * params["reference_hz"] * params["r_ohm"]


def nominal_presets(params, ratio):
    """Band and code at which the ring meets the target, with the integral gain and pump of the plan."""
    target = ratio * params["reference_hz"]
    reachable = [band for band in range(8) if ring_hz(params, band, 0) <= target <= ring_hz(params, band, 1023)]
    if not reachable:
        raise ModelError(f"no band reaches {target / 1e6:.1f} MHz")
    band = min(reachable, key=lambda band: abs(band_centre(params, band) - target))
    low, high = 0.0, 1023.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring_hz(params, band, middle) < target else (low, middle)
    code = (low + high) / 2
    m, k = integral_gain(ring_slope(params, band, code))
    units = ideal_pump_units(params, ratio, band, code, m, k)
    pump = min(max(int(round(units)) - 8, 0), 63)
    return {"ratio": ratio, "band": band, "code": code, "dsm": 0.0, "pump": pump, "m": m, "k": k}


def cold_start(params, ratio, phase, seed, folder, cycles=10000, name=None, options=None, rtl=None):
    """Cold start from reset release: lock time, chosen codes and failure flag."""
    settings = {"start_phase": phase, "seed": seed, "sigma_t": SIGMA_T, "stop_after_lock": 10,
                "stop_after_fail": 10}
    settings.update(options or {})
    name = name or f"cold_{ratio}_{phase:g}_{seed}"
    result = run(params, folder, name, [(FIRST_WRITE, 0, control_word(ratio))], cycles, settings, rtl)
    trim = trim_fields(result.results["trim_result"])
    states = result.trace["state"]
    search_end = np.flatnonzero(states == 2)
    return {
        "lock_us": _lock_us(result),
        "locked": result.results["lock_cycle"] >= 0,
        "band": trim["band"], "m": trim["m"], "k": trim["k"], "pump": trim["pump"],
        "preset": trim["preset"],
        "cal_fail": bool(result.trace["cal_fail"][-1]),
        "retries": int(result.results["trim_retries"]),
        "search_band": int(result.trace["band"][search_end[0]]) if search_end.size else None,
        "assertion_failures": assertion_failures(result.results),
        "run": result,
    }


def band_centre(params, band):
    """The band's frequency at mid-code, where the band search counts."""
    return ring_hz(params, band, 512)


def band_span(params, band):
    return ring_hz(params, band, 1023) - ring_hz(params, band, 0)


def retry_variant(params, ratio):
    """The corner's ring scaled so that the target lies 0.55 of a span above a band centre."""
    target = ratio * params["reference_hz"]
    rows = params["ring"]["frequency_hz"]
    below = [band for band in range(7) if band_centre(params, band) <= target]
    if not below:
        raise ModelError("no band centre below the target")
    band = below[-1]
    scale = target / (band_centre(params, band) + 0.55 * band_span(params, band))
    variant = dict(params)
    variant["ring"] = {"codes": params["ring"]["codes"],
                       "frequency_hz": [[value * scale for value in row] for row in rows]}
    for name in ("vprop_gain_hz_per_v", "dac_lsb_hz"):
        variant[name] = params[name] * scale
    return variant, band


def lock_time(params, folder, phases=(0.0, 0.25, 0.5, 0.75), seed=1):
    """Worst cold-start lock time over N = 16, 18 and 20 and several start phases."""
    cases = []
    for ratio in (16, 18, 20):
        for phase in phases:
            outcome = cold_start(params, ratio, phase, seed, folder)
            cases.append({"ratio": ratio, "phase": phase, "variant": "corner", **outcome})
    if not any(case["retries"] for case in cases):
        variant, band = retry_variant(params, 20)
        outcome = cold_start(variant, 20, 0.0, seed, folder, name="cold_retry_20")
        cases.append({"ratio": 20, "phase": 0.0, "variant": f"target 0.55 span above band {band}", **outcome})
    worst = max(cases, key=lambda case: case["lock_us"])
    codes = {}
    for case in cases:
        if case["variant"] == "corner" and case["ratio"] not in codes:
            codes[case["ratio"]] = {key: case[key] for key in ("band", "m", "k", "pump", "preset")}
    retry = [f"N = {case['ratio']}, phase {case['phase']:g}, {case['variant']}" for case in cases if case["retries"]]
    return {
        "lock_us": worst["lock_us"],
        "worst": {key: worst[key] for key in ("ratio", "phase", "variant")},
        "retry_cases": retry,
        "codes": codes,
        "cal_fail": any(case["cal_fail"] for case in cases),
        "assertion_failures": sum(case["assertion_failures"] for case in cases),
        "cases": [{key: value for key, value in case.items() if key != "run"} for case in cases],
    }


def phase_step(params, presets, step_s, start_error_s, cycles, folder, step_cycle=175, sigma_t=0.0, name="phase_step"):
    """REF-to-FB error a reference cycle from resume at the presets, with a REF step at step_cycle.

    The detector jitter defaults to none, as in a transistor run."""
    writes = resume_script(presets)
    resume_cycle = FIRST_WRITE + len(writes) - 1
    options = {"sigma_t": sigma_t, "fb_lag_on_pump": start_error_s * params["reference_hz"],
               "ref_step": step_s, "ref_step_cycle": resume_cycle + step_cycle}
    result = run(params, folder, name, writes, resume_cycle + cycles + 2, options)
    trace = result.trace
    keep = trace["cycle"] >= resume_cycle
    errors = trace["error_ps"][keep] * 1e-12
    if np.count_nonzero(np.isnan(errors)) > 2:
        raise ModelError("phase step run lost FB edges")
    return {
        "error_s": errors.tolist(),
        "code": trace["code"][keep].tolist(),
        "lock": trace["lock"][keep].tolist(),
        "step_cycle": step_cycle,
        "period_s": 1 / params["reference_hz"],
        "assertion_failures": assertion_failures(result.results),
    }


def wander(params, presets, folder, settle=300, cycles=600):
    """Deterministic in-band wander of the noiseless model in lock, about its mean."""
    writes = resume_script(presets)
    resume_cycle = FIRST_WRITE + len(writes) - 1
    result = run(params, folder, "wander", writes, resume_cycle + settle + cycles + 2, {"sigma_t": 0.0})
    trace = result.trace
    keep = trace["cycle"] >= resume_cycle + settle
    errors = trace["error_ps"][keep][:cycles] * 1e-12
    locked = trace["lock"][keep][:cycles]
    if errors.size < 500 or np.any(np.isnan(errors)):
        raise ModelError("wander run has fewer than 500 cycles with an FB edge")
    if not np.all(locked == 1):
        raise ModelError("the loop is not locked through the wander window")
    return {
        "rms_s": float(np.std(errors)),
        "pp_s": float(np.ptp(errors)),
        "mean_s": float(np.mean(errors)),
        "cycles": int(errors.size),
        "assertion_failures": assertion_failures(result.results),
    }
