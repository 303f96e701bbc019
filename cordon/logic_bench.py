"""Self-checking bench of the loop logic, closed around the SystemVerilog model under Verilator."""

import argparse
import copy
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cordon import model_sv
from cordon.model_sv import ModelError

PARAMS = model_sv.ROOT / "tests" / "cases" / "params_tt.json"
FOLDER = model_sv.ROOT / "build" / "logic_bench"
LOCK_LIMIT_US = 100.0
GAIN_ENDS_HZ = (41e3, 245e3)
WINDOW_PHASES = (0.0, 0.37, 0.71)
START_PHASES = (0.0, 0.25, 0.5, 0.75)

# The ring is calibrated cold and heated until it runs 1.41 times faster at
# fixed code, the largest rise between -40 and 125 C at the slow corner
# crossings, and then cooled back. The drift asks the integral path for at
# most half its full step, and the hops are judged over 1000 cycles, four
# time constants of the hop error measured on the schematic ring at tt.
HEAT = 1.41
DRIFT_SHARE = 0.5
DRIFT_DELAY = 200
HOP_WINDOW = 1000
# The drift runs update the model every 0.4 ns instead of 0.05 ns to keep the
# bench within its CPU time. The divider's delay bounds the step from above.
DRIFT_UPDATE_NS = 0.4
RATIOS = (16, 18, 20)


def scaled_about(params, target, band, code, factor):
    """Every frequency step of the ring scaled by factor about the point (band, code), moved onto target."""
    variant = copy.deepcopy(params)
    pivot = model_sv.ring_hz(params, band, code)
    variant["ring"]["frequency_hz"] = [[target + factor * (value - pivot) for value in row]
                                       for row in params["ring"]["frequency_hz"]]
    for name in ("vprop_gain_hz_per_v", "dac_lsb_hz"):
        variant[name] = params[name] * factor
    return variant


def scaled(params, factor):
    """The ring's whole characteristic multiplied by factor, as a change of temperature or supply does."""
    variant = copy.deepcopy(params)
    variant["ring"]["frequency_hz"] = [[value * factor for value in row] for row in params["ring"]["frequency_hz"]]
    for name in ("vprop_gain_hz_per_v", "dac_lsb_hz"):
        variant[name] = params[name] * factor
    return variant


def centre_offset(params, ratio, share):
    """The ring scaled so that the target lies share of a band's span above (or below) a band centre."""
    target = ratio * params["reference_hz"]
    centre = model_sv.band_centre
    if share > 0:
        band = max(band for band in range(7) if centre(params, band) <= target)
    else:
        band = min(band for band in range(1, 8) if centre(params, band) >= target)
    factor = target / (centre(params, band) + share * model_sv.band_span(params, band))
    return scaled(params, factor), band


def first(condition):
    index = np.flatnonzero(condition)
    return int(index[0]) if index.size else None


ASSERTIONS = {"failures_code_step": "code steps over one LSB in tracking",
              "failures_band": "band changes outside search and trim",
              "failures_fb": "reference cycles in lock without exactly one FB edge",
              "failures_code_wrap": "code wraps",
              "failures_dac": "cycles with the DAC lines off the decode of the code",
              "failures_bias_fast": "cycles with the bias bypass off its rule"}


def pump_units(params, code):
    """The pump's mean UP and DN current at a code, in units."""
    return (params["pump_up_a"][code] + params["pump_down_a"][code]) / 2 / params["pump_unit_a"]


def check_clean(run):
    problems = []
    for key, text in ASSERTIONS.items():
        if run.results[key]:
            problems.append(f"{int(run.results[key])} {text}")
    if run.results["lost_counts"]:
        problems.append(f"{int(run.results['lost_counts'])} divider counts lost")
    if run.results["late_edges"]:
        problems.append(f"{int(run.results['late_edges'])} FB edges placed late")
    return problems


def case_cold(params, folder, ratio):
    outcome = model_sv.cold_start(params, ratio, 0.0, 1, folder, name=f"cold_{ratio}")
    problems = check_clean(outcome["run"])
    if not outcome["locked"]:
        problems.append("no lock")
    if outcome["cal_fail"]:
        problems.append("failure flag")
    if outcome["lock_us"] > LOCK_LIMIT_US:
        problems.append(f"lock after {outcome['lock_us']:.1f} us")
    ideal = model_sv.ideal_pump_units(params, ratio, outcome["band"], outcome["preset"], outcome["m"], outcome["k"])
    units = pump_units(params, outcome["pump"])
    if abs(units / ideal - 1) > 0.10:
        problems.append(f"pump {units:.1f} units against {ideal:.1f}")
    detail = (f"lock {outcome['lock_us']:.1f} us, band {outcome['band']}, preset {outcome['preset']}, "
              f"m {outcome['m']}, k {outcome['k']}, pump {outcome['pump']} ({units:.1f} units, "
              f"ideal {ideal:.1f}), retries {outcome['retries']}")
    return problems, detail


def case_gain(params, folder, ratio, lsb_hz):
    base = model_sv.nominal_presets(params, ratio)
    variant = scaled_about(params, ratio * params["reference_hz"], base["band"], base["code"],
                           lsb_hz / model_sv.ring_slope(params, base["band"], base["code"]))
    problems = []
    details = []
    for phase in WINDOW_PHASES:
        outcome = model_sv.cold_start(variant, ratio, phase, 1, folder,
                                      name=f"gain_{ratio}_{lsb_hz / 1e3:.0f}k_{phase:g}")
        problems += check_clean(outcome["run"])
        if outcome["cal_fail"]:
            problems.append(f"failure flag at phase {phase:g}")
            continue
        if not outcome["locked"]:
            problems.append(f"no lock at phase {phase:g}")
        ideal = model_sv.ideal_pump_units(variant, ratio, outcome["band"], outcome["preset"],
                                          outcome["m"], outcome["k"])
        units = pump_units(variant, outcome["pump"])
        if abs(units / ideal - 1) > 0.10:
            problems.append(f"pump {units:.1f} units against {ideal:.1f} at phase {phase:g}")
        details.append(f"phase {phase:g}: m {outcome['m']} k {outcome['k']} pump {outcome['pump']} "
                       f"({units:.1f} units, ideal {ideal:.1f})")
    return problems, "; ".join(details)


def case_band_edge(params, folder, ratio, share):
    variant, band = centre_offset(params, ratio, share)
    outcome = model_sv.cold_start(variant, ratio, 0.0, 1, folder, name=f"edge_{ratio}_{share:+g}")
    problems = check_clean(outcome["run"])
    if outcome["cal_fail"]:
        problems.append("failure flag")
    if not outcome["locked"]:
        problems.append("no lock")
    if outcome["retries"] > 1:
        problems.append(f"{outcome['retries']} retries")
    detail = (f"target {share:+.2f} span from band {band}'s centre: search band {outcome['search_band']}, "
              f"retries {outcome['retries']}, final band {outcome['band']}, preset {outcome['preset']}, "
              f"lock {outcome['lock_us']:.1f} us")
    return problems, detail


def case_pattern(params, folder):
    variant = copy.deepcopy(params)
    variant["bbpd_offset_s"] = 0.0
    variant["bbpd_hysteresis_s"] = 0.0
    presets = model_sv.nominal_presets(variant, 20)
    writes = model_sv.resume_script(presets)
    resume = model_sv.FIRST_WRITE + len(writes) - 1
    run = model_sv.run(variant, folder, "pattern", writes, resume + 400,
                       {"sigma_t": 0.0, "pattern": "110", "pattern_cycle": resume + 1, "fb_lag_on_pump": 0.0})
    trace = run.trace
    after = trace["cycle"] > resume
    rise = first(after & (trace["lock"] == 1))
    problems = check_clean(run)
    if rise is None or trace["cycle"][rise] - resume > 256:
        problems.append("lock flag not raised within 256 cycles")
    detail = "no lock flag" if rise is None else f"lock flag {int(trace['cycle'][rise] - resume)} cycles after resume"
    return problems, detail


def case_top_code(params, folder):
    # band 7, where no band hop can take the code away from the clamp
    quiet = copy.deepcopy(params)
    quiet["bbpd_offset_s"] = 0.0
    band = 7
    m, k = model_sv.integral_gain(model_sv.ring_slope(quiet, band, 1019))
    units = model_sv.ideal_pump_units(quiet, 20, band, 1019, m, k)
    presets = {"ratio": 20, "band": band, "code": 1019.0, "dsm": 0.0, "m": m, "k": k,
               "pump": min(max(int(round(units)) - 8, 0), 63)}
    target = 20 * params["reference_hz"]
    # the accumulator must ask for 1023.5 once the pump's static share is counted
    slope = model_sv.ring_slope(quiet, band, 1023)
    share = quiet["vprop_gain_hz_per_v"] * slope / quiet["dac_lsb_hz"] * model_sv.static_vprop(quiet, presets["pump"])
    top = model_sv.ring_hz(quiet, band, 1023) + 0.5 * slope + share
    variant = scaled(quiet, target / top)
    writes = model_sv.resume_script(presets)
    resume = model_sv.FIRST_WRITE + len(writes) - 1
    # the resume changes the band from its reset value, so the run leaves time
    # for that change's error to decay before the code can reach the top
    run = model_sv.run(variant, folder, "top_code", writes, resume + 4000,
                       {"sigma_t": model_sv.SIGMA_T, "fb_lag_on_pump": 0.0})
    trace = run.trace
    after = trace["cycle"] > resume + 1
    loss = first(after & (trace["loss_of_lock"] == 1))
    end = loss if loss is not None else len(trace["code"])
    # the clamp is where the code comes to rest at 1023, since the
    # delta-sigma reaches 1023 long before the accumulator does
    below = np.flatnonzero(trace["code"][:end] != 1023)
    clamp = int(below[-1]) + 1 if below.size and below[-1] + 1 < end else None
    start = first(after)
    steps = np.diff(trace["code"][start:end])
    problems = check_clean(run)
    fall = int(-steps.min()) if steps.size else 0
    if fall > 1:
        problems.append(f"code fell by {fall} in one cycle")
    if clamp is None:
        problems.append("code never reached 1023")
    elif loss is None or loss - clamp > 64:
        problems.append("no loss of lock within 64 cycles of the clamp")
    detail = (f"largest fall {fall}, clamp at cycle {None if clamp is None else int(trace['cycle'][clamp] - resume)}, "
              f"loss of lock at cycle {None if loss is None else int(trace['cycle'][loss] - resume)} after resume")
    return problems, detail


def case_cal_fail(params, folder):
    target = 20 * params["reference_hz"]
    variant = scaled(params, 0.9 * target / model_sv.ring_hz(params, 7, 1023))
    outcome = model_sv.cold_start(variant, 20, 0.0, 1, folder, name="cal_fail", cycles=8000,
                                  options={"stop_after_fail": 200})
    trace = outcome["run"].trace
    raised = first(trace["cal_fail"] == 1)
    problems = check_clean(outcome["run"])
    if raised is None:
        problems.append("failure flag never raised")
    else:
        held = slice(raised + 2, None)
        if np.any(trace["en_pump"][held] != 0):
            problems.append("pump on after the failure")
        if np.ptp(trace["code"][held]) != 0:
            problems.append("code moves after the failure")
        if np.any(trace["lock"][held] != 0):
            problems.append("lock flag after the failure")
    detail = (f"ring top {0.9 * target / 1e6:.0f} MHz for a {target / 1e6:.0f} MHz target: "
              + ("no failure flag" if raised is None else
                 f"failure flag at {trace['ref_ns'][raised] / 1e3:.1f} us, state {int(trace['state'][-1])}"))
    return problems, detail


def case_missing_edge(params, folder):
    problems = []
    details = []
    # one removal early in a lock window and one at its end
    for delay in (200, 250):
        outcome = model_sv.cold_start(params, 20, 0.0, 1, folder, name=f"missing_edge_{delay}", cycles=9000,
                                      options={"stop_after_lock": 0, "swallow_delay": delay})
        run = outcome["run"]
        trace = run.trace
        problems += check_clean(run)
        lock = first(trace["lock"] == 1)
        if lock is None:
            problems.append("no lock before the missing edge")
            continue
        swallow = lock + delay
        index = np.arange(len(trace["lock"]))
        loss = first((index > swallow) & (trace["loss_of_lock"] == 1))
        relock = None if loss is None else first((index > loss) & (trace["lock"] == 1))
        if loss is None or loss - swallow > 130:
            problems.append(f"no loss of lock within two windows of an edge removed {delay} cycles after lock")
        elif relock is None:
            problems.append(f"no lock again after the edge removed {delay} cycles after lock")
        details.append(f"edge removed {delay} cycles after lock: loss of lock "
                       + ("never" if loss is None else f"{loss - swallow} cycles later")
                       + ("" if relock is None else f", lock again {(relock - loss) * 0.02:.1f} us after that"))
    return problems, "; ".join(details)


def worst_error(errors):
    """The REF-to-FB error of largest magnitude, with its sign; nan where a cycle has no FB edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ModelError("no cycles to judge")
    if np.any(np.isnan(errors)):
        return float("nan")
    return float(errors[np.argmax(np.abs(errors))])


def hop_excursions(trace, start, window):
    """Band hops in tracking after index start, each with the worst REF-to-FB error in the window from its edge."""
    band = trace["band"]
    state = trace["state"]
    index = np.arange(start + 1, len(band))
    edges = index[(band[index] != band[index - 1]) & (state[index] == model_sv.TRACKING)
                  & (state[index - 1] == model_sv.TRACKING)]
    hops = []
    for edge in edges:
        hops.append({"cycle": int(trace["cycle"][edge]), "up": bool(band[edge] > band[edge - 1]),
                     "worst_ps": worst_error(trace["error_ps"][edge:edge + window])})
    return hops


def worst_of(hops):
    """The worst error of a list of hops, nan when there is none or one lacks an FB edge."""
    if not hops or any(np.isnan(hop["worst_ps"]) for hop in hops):
        return float("nan")
    return worst_error([hop["worst_ps"] for hop in hops])


def cold_scale(params):
    """Cold scale of the ring that leaves every ratio's target inside the hop codes at both ends of the heat.

    It is the geometric mean of the lowest scale at which band 7 still reaches
    the target below code 991 cold and the highest at which band 0 still comes
    below it above code 32 hot, so the margins at both ends are equal."""
    reference = params["reference_hz"]
    lowest = max(ratio * reference / model_sv.ring_hz(params, 7, 991) for ratio in RATIOS)
    highest = min(ratio * reference / (HEAT * model_sv.ring_hz(params, 0, 32)) for ratio in RATIOS)
    if lowest >= highest:
        raise ModelError(f"no cold scale holds every target through a heat of {HEAT}")
    return (lowest * highest) ** 0.5, highest / lowest


def drift_cycles(calibrated, ratio):
    """Cycles of each ramp, from the codes that the shallowest band needs and the integral step of the plan."""
    target = ratio * calibrated["reference_hz"]
    shallowest = min(model_sv.ring_slope(calibrated, band, 512) for band in range(model_sv.BANDS))
    codes = target / shallowest * (1 - 1 / HEAT)
    nominal = model_sv.nominal_presets(calibrated, ratio)
    step = (4 + nominal["m"]) * 2.0 ** -nominal["k"]
    return int(np.ceil(codes / (DRIFT_SHARE * step))), codes


def case_drift(params, folder, ratio):
    scale, _ = cold_scale(params)
    calibrated = scaled(params, scale)
    ramp, codes = drift_cycles(calibrated, ratio)
    outcome = model_sv.cold_start(calibrated, ratio, 0.0, 1, folder, name=f"drift_{ratio}",
                                  cycles=5000 + DRIFT_DELAY + 2 * ramp + HOP_WINDOW,
                                  options={"stop_after_lock": 0, "drift": HEAT - 1, "drift_delay": DRIFT_DELAY,
                                           "drift_cycles": ramp, "drift_return": 1,
                                           "update_step": min(DRIFT_UPDATE_NS, calibrated["divider_delay_s"] * 1e9)})
    trace = outcome["run"].trace
    problems = check_clean(outcome["run"])
    lock = first(trace["lock"] == 1)
    if lock is None:
        return problems + ["no lock before the drift"], "no lock"
    if len(trace["cycle"]) < lock + DRIFT_DELAY + 2 * ramp + HOP_WINDOW:
        problems.append("run ended before the drift did")
    after = slice(lock + 1, None)
    lost = bool(np.any(trace["loss_of_lock"][after] != 0))
    if lost:
        problems.append("loss of lock during the drift")
    missing = int(np.count_nonzero(np.isnan(trace["error_ps"][after])))
    if missing:
        problems.append(f"{missing} reference cycles without an FB edge")
    codes_seen = trace["code"][after]
    if codes_seen.min() == 0 or codes_seen.max() == 1023:
        problems.append("code at a clamp")
    hops = hop_excursions(trace, lock, HOP_WINDOW)
    up = [hop for hop in hops if hop["up"]]
    down = [hop for hop in hops if not hop["up"]]
    if not up or not down:
        problems.append(f"{len(down)} hops down while heating and {len(up)} up while cooling")
    overall = worst_error(trace["error_ps"][after]) if not missing else float("nan")
    bands = sorted({int(value) for value in trace["band"][after]})
    dips = int(np.count_nonzero(np.diff(trace["lock"][after]) < 0))
    step = (4 + outcome["m"]) * 2.0 ** -outcome["k"]
    errors = calibrated["hop_error_hz"]
    detail = (f"calibrated at scale {scale:.3f} in band {outcome['band']}, preset {outcome['preset']}, "
              f"m {outcome['m']}, k {outcome['k']}; ring {HEAT:.2f} times faster and back over {ramp} cycles "
              f"each way, at most {codes / ramp:.4f} codes a cycle against a step of {step:.4f}; "
              f"hop error {errors[0] / 1e6:+.1f} MHz up, {errors[1] / 1e6:+.1f} MHz down; "
              f"{len(down)} hops down and {len(up)} up; worst error within {HOP_WINDOW} cycles of a hop "
              f"{worst_of(down):+.1f} ps down, {worst_of(up):+.1f} ps up, over the drift {overall:+.1f} ps; "
              f"codes {int(codes_seen.min())} to {int(codes_seen.max())}, bands "
              f"{', '.join(str(band) for band in bands)}; lock flag dropped {dips} times; loss of lock "
              + ("raised" if lost else "never raised"))
    return problems, detail


def case_phases(params, folder):
    problems = []
    times = []
    for phase in START_PHASES:
        outcome = model_sv.cold_start(params, 20, phase, 2, folder, name=f"phase_{phase:g}")
        problems += check_clean(outcome["run"])
        if not outcome["locked"] or outcome["lock_us"] > LOCK_LIMIT_US:
            problems.append(f"phase {phase:g}: lock after {outcome['lock_us']:.1f} us")
        times.append(f"{outcome['lock_us']:.1f}")
    return problems, "lock at " + ", ".join(times) + " us"


def case_band7(params, folder):
    target = 20 * params["reference_hz"]
    variant = scaled(params, target / model_sv.ring_hz(params, 7, 600))
    outcome = model_sv.cold_start(variant, 20, 0.0, 1, folder, name="band7_lag", options={"fb_lag_on_pump": 0.95})
    run = outcome["run"]
    problems = check_clean(run)
    if outcome["band"] != 7:
        problems.append(f"calibrated to band {outcome['band']}")
    if not outcome["locked"]:
        problems.append("no lock")
    lock = first(run.trace["lock"] == 1)
    if lock is not None and np.any(np.isnan(run.trace["error_ps"][lock:])):
        problems.append("a reference cycle in lock without its FB edge")
    detail = (f"band {outcome['band']}, peak ring {run.results['frequency_peak_hz'] / 1e6:.0f} MHz against a "
              f"divider rating of {params.get('divider_max_hz', model_sv.DIVIDER_MAX_HZ) / 1e6:.0f} MHz, "
              f"lock {outcome['lock_us']:.1f} us")
    return problems, detail


def cases(params, folder):
    listed = [(f"cold start, N = {ratio}", case_cold, (ratio,)) for ratio in (16, 18, 20)]
    listed += [(f"ring gain {lsb / 1e3:.0f} kHz an LSB, N = {ratio}", case_gain, (ratio, lsb))
               for lsb in GAIN_ENDS_HZ for ratio in (16, 20)]
    listed += [(f"target {share:+.2f} span from a band centre, N = {ratio}", case_band_edge, (ratio, share))
               for share in (0.55, -0.55) for ratio in (16, 18, 20)]
    listed += [("period-3 decisions, zero offset", case_pattern, ()),
               ("target at code 1023.5 of band 7", case_top_code, ()),
               ("target above band 7, calibration fails", case_cal_fail, ()),
               ("missing FB edge and recovery", case_missing_edge, ())]
    listed += [(f"drift cold to {HEAT:.2f} times faster and back, N = {ratio}", case_drift, (ratio,))
               for ratio in RATIOS]
    listed += [("acquisition from four start phases", case_phases, ()),
               ("band 7, FB 0.95 period late at pump on", case_band7, ())]
    return [(name, function, (params, folder) + arguments) for name, function, arguments in listed]


def run_case(case):
    name, function, arguments = case
    try:
        problems, detail = function(*arguments)
    except Exception as error:  # a case that cannot run counts as a miss
        problems, detail = [f"run failed: {type(error).__name__}: {error}"], ""
    return name, problems, detail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cordon.logic_bench")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--case", default="", help="run only the cases whose name contains this")
    args = parser.parse_args(argv)

    try:
        params = json.loads(Path(args.params).read_text())
        model_sv.parameter_text(params)
        model_sv.build(args.folder)
    except (OSError, json.JSONDecodeError, ModelError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    listed = [case for case in cases(params, args.folder) if args.case in case[0]]
    if not listed:
        print(f"logic bench: no case matches '{args.case}'", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(run_case, listed))
    failures = 0
    for name, problems, detail in outcomes:
        verdict = "pass" if not problems else "MISS (" + "; ".join(problems) + ")"
        failures += bool(problems)
        print(f"case {name}: {verdict}; {detail}")
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
