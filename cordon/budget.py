"""Phase margin and random jitter of the loop from characterised blocks (model)."""

import json
import math
from pathlib import Path

import control
import numpy as np
from scipy import integrate, optimize

RATIOS = (16, 18, 20)
SIGMA_T = 3e-12
SIGMA_SPAN = (0.5, 2.0)
JITTER_BAND = (10e3, 25e6)
OUTPUT_HZ = 1.0e9
REFERENCE_FLOOR_DBC = -150.0
BANG_BANG = math.sqrt(2 / math.pi)
INTEGRAL_STEP_HZ = 1.3e3
PUMP_UNITS = 34
PLANNED_LSB_HZ = 110e3
TRIM_SPAN = 959
K_MAX = 12
PRESET_WINDOW = (96, 927)
FEED = ("bias generator", "DAC sources", "band and base sources", "proportional path")

REQUIRED = {
    "reference_hz": float, "vprop_gain_hz_per_v": float, "vi_gm_a_per_v": float, "dac_lsb_a": float,
    "dac_lsb_hz": float, "pump_unit_a": float, "pump_up_a": list, "pump_down_a": list, "r_ohm": float,
    "c2_f": float, "mirror_pole_hz": float, "supply_pole_hz": list, "divider_delay_s": float,
    "pfd_reset_s": float, "ring": dict,
}
POSITIVE = ("reference_hz", "vprop_gain_hz_per_v", "vi_gm_a_per_v", "dac_lsb_a", "dac_lsb_hz", "pump_unit_a",
            "r_ohm", "c2_f", "mirror_pole_hz")
BANDS = 8
TIMING = ("detector", "output_buffer")


class BudgetError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check_params(params):
    """The characterisation file's numbers, or an error naming the first that is missing or garbled."""
    if not isinstance(params, dict):
        raise BudgetError("the characterisation is not a JSON object")
    for name, kind in REQUIRED.items():
        if name not in params:
            raise BudgetError(f"the characterisation lacks {name}")
        if kind is float:
            _number(params[name], name)
        elif not isinstance(params[name], kind):
            raise BudgetError(f"{name} is not a {kind.__name__}")
    for name in POSITIVE:
        if params[name] <= 0:
            raise BudgetError(f"{name} must be positive, not {params[name]}")
    if params["divider_delay_s"] < 0 or params["pfd_reset_s"] < 0:
        raise BudgetError("delays must not be negative")
    poles = [_number(value, "supply_pole_hz") for value in params["supply_pole_hz"]]
    if len(poles) != BANDS or min(poles) <= 0:
        raise BudgetError(f"supply_pole_hz must hold {BANDS} positive poles, one a band")
    for name in ("pump_up_a", "pump_down_a"):
        values = [_number(value, name) for value in params[name]]
        if len(values) != 64 or min(values) <= 0:
            raise BudgetError(f"{name} must hold 64 positive currents")
    ring = params["ring"]
    codes = ring.get("codes")
    table = ring.get("frequency_hz")
    if not isinstance(codes, list) or not isinstance(table, list) or len(table) != 8:
        raise BudgetError("ring must hold codes and eight rows of frequency_hz")
    codes = [_number(code, "ring.codes") for code in codes]
    if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise BudgetError("ring.codes must rise")
    for row in table:
        if not isinstance(row, list) or len(row) != len(codes):
            raise BudgetError("a ring.frequency_hz row does not match ring.codes")
        for value in row:
            if _number(value, "ring.frequency_hz") <= 0:
                raise BudgetError("ring frequencies must be positive")
    return params


def supply_pole(params, band):
    """The ring's virtual-supply pole in Hz in a band."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise BudgetError(f"band must be an integer from 0 to {BANDS - 1}, not {band!r}")
    poles = params["supply_pole_hz"]
    if not isinstance(poles, list) or len(poles) != BANDS:
        raise BudgetError(f"supply_pole_hz must hold {BANDS} poles")
    pole = _number(poles[band], f"supply_pole_hz[{band}]")
    if pole <= 0:
        raise BudgetError(f"supply_pole_hz[{band}] must be positive")
    return pole


def load_params(path):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"no characterisation file {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    return check_params(params)


# ring tuning

def ring_frequency(params, band, code):
    ring = params["ring"]
    return float(np.interp(code, ring["codes"], ring["frequency_hz"][band]))


def ring_slope(params, band, code):
    """Output frequency per DAC code at a band and code, from the piecewise-linear table."""
    codes = np.asarray(params["ring"]["codes"], dtype=float)
    row = np.asarray(params["ring"]["frequency_hz"][band], dtype=float)
    segment = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, len(codes) - 2))
    return (row[segment + 1] - row[segment]) / (codes[segment + 1] - codes[segment])


def operating_point(params, target_hz):
    """(band, code) that puts the ring at target_hz, preferring the band with the code nearest mid-range."""
    best = None
    for band in range(8):
        row = np.asarray(params["ring"]["frequency_hz"][band], dtype=float)
        codes = np.asarray(params["ring"]["codes"], dtype=float)
        if np.any(np.diff(row) <= 0) or not row[0] <= target_hz <= row[-1]:
            continue
        code = float(np.interp(target_hz, row, codes))
        inside = PRESET_WINDOW[0] <= code <= PRESET_WINDOW[1]
        score = (not inside, abs(code - 511.5))
        if best is None or score < best[0]:
            best = (score, band, code)
    if best is None:
        raise BudgetError(f"no band reaches {target_hz / 1e6:.1f} MHz")
    return best[1], best[2]


def local_gains(params, ratio):
    """(K_V, f_lsb) at the operating point for a ratio, scaled from band 4, code 512 by the ring's slope."""
    reference = params["reference_hz"]
    band, code = operating_point(params, ratio * reference)
    scale = ring_slope(params, band, code) / ring_slope(params, 4, 512)
    if scale <= 0:
        raise BudgetError(f"the ring does not speed up with the code at band {band}")
    return params["vprop_gain_hz_per_v"] * scale, params["dac_lsb_hz"] * scale


# integral gain and pump code

def integral_gains():
    """Every integral gain (4 + m) 2^-k with its (m, k), rising."""
    return sorted(((4 + m) * 2.0 ** -k, m, k) for m in range(4) for k in range(K_MAX + 1))


def step_gain(m, k, steps):
    """The integral gain `steps` places from (4 + m) 2^-k in the rising list of gains, held at the ends."""
    values = sorted({value for value, _, _ in integral_gains()})
    index = values.index((4 + m) * 2.0 ** -k) + steps
    return values[min(max(index, 0), len(values) - 1)]


def choose_codes(params, ratio):
    """The gain trim's rule: the band, m, k nearest the planned integral step, then the pump code that holds Kp^2/Ki.

    The DAC gain is taken as the trim measures it, over codes 32 to 991 of the band that holds the
    target. The pump scales as sqrt(N (4 + m) 2^-k / f_lsb) from 34 units at N = 20, 110 kHz an LSB,
    m = 2 and k = 9, because K_V and R track the DAC gain by design."""
    reference = params["reference_hz"]
    band, _ = operating_point(params, ratio * reference)
    lsb = (ring_frequency(params, band, 991) - ring_frequency(params, band, 32)) / TRIM_SPAN
    wanted = INTEGRAL_STEP_HZ / lsb
    k = next((k for k in range(K_MAX + 1) if 4 * 2.0 ** -k <= wanted), K_MAX)
    m = int(math.floor(wanted * 2.0 ** k - 4 + 0.5))
    if m > 3 and k > 0:
        m, k = 0, k - 1
    m = min(max(m, 0), 3)
    units = round(PUMP_UNITS * math.sqrt(ratio / 20 * (4 + m) * 2.0 ** -k / (6 * 2.0 ** -9) * PLANNED_LSB_HZ / lsb))
    return {"band": band, "m": m, "k": k, "pump": int(min(max(units - 8, 0), 63))}


def check_codes(codes):
    table = {}
    if not isinstance(codes, dict):
        raise BudgetError("codes must map each ratio to band, m, k and pump")
    for ratio in RATIOS:
        entry = codes.get(ratio, codes.get(str(ratio)))
        if not isinstance(entry, dict):
            raise BudgetError(f"no codes for N = {ratio}")
        values = [entry.get(name) for name in ("band", "m", "k", "pump")]
        if any(isinstance(value, bool) or not isinstance(value, int) for value in values):
            raise BudgetError(f"codes for N = {ratio} need integer band, m, k and pump: {entry!r}")
        band, m, k, pump = values
        if not (0 <= band < BANDS and 0 <= m <= 3 and 0 <= k <= K_MAX and 0 <= pump <= 63):
            raise BudgetError(f"codes for N = {ratio} out of range: {entry!r}")
        table[ratio] = {"band": band, "m": m, "k": k, "pump": pump}
    return table


# open loop in the time-error domain

class Loop:
    """L(s) = (P(s) + I(s)) e^(-s t_div) / ((1 + s/w_s) N fref s).

    P carries the pump's half-period sampling delay, the ripple pole 1/(R C2) and the
    V-to-I mirror pole; I = Ki e^(-1.5 s T) / s, because the decision taken on REF's
    rising edge reaches the DAC code on the falling edge of the following cycle."""

    def __init__(self, ratio, reference_hz, kp, ki, ripple_pole, mirror_pole, supply_pole, divider_delay=0.0,
                 pump_delay=None, integral_delay=None):
        self.ratio = ratio
        self.reference_hz = reference_hz
        self.kp = kp
        self.ki = ki
        self.pump_delay = 0.5 / reference_hz if pump_delay is None else pump_delay
        self.integral_delay = 1.5 / reference_hz if integral_delay is None else integral_delay
        self.divider_delay = divider_delay
        self.proportional = control.tf([kp], [1.0])
        for pole in (ripple_pole, mirror_pole):
            if pole is not None and math.isfinite(pole):
                self.proportional = self.proportional * control.tf([1.0], [1.0 / pole, 1.0])
        self.integral = control.tf([ki], [1.0, 0.0])
        self.plant = control.tf([1.0], [ratio * reference_hz, 0.0])
        if supply_pole is not None and math.isfinite(supply_pole):
            self.plant = self.plant * control.tf([1.0], [1.0 / supply_pole, 1.0])

    def __call__(self, omega):
        s = 1j * np.asarray(omega, dtype=float)
        proportional = self.proportional(s) * np.exp(-s * self.pump_delay)
        integral = self.integral(s) * np.exp(-s * self.integral_delay)
        return (proportional + integral) * self.plant(s) * np.exp(-s * self.divider_delay)


def margins(loop, low=1e3, high=1e10, points=4000):
    """(phase margin in degrees, crossover in Hz), the worst over every unity-gain crossing."""
    omega = np.logspace(math.log10(low), math.log10(high), points)
    response = loop(omega)
    magnitude = np.log(np.abs(response))
    phase = np.unwrap(np.angle(response))
    crossings = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if crossings.size == 0:
        raise BudgetError("the open loop never crosses unity gain")
    found = []
    for index in crossings:
        crossover = optimize.brentq(lambda w: math.log(abs(loop(w))), omega[index], omega[index + 1], xtol=1e-6)
        angle = np.angle(loop(crossover))
        angle += 2 * math.pi * round((phase[index] - angle) / (2 * math.pi))
        found.append((180 + math.degrees(angle), crossover / (2 * math.pi)))
    return min(found)


def build_loop(params, ratio, band, m, k, pump, sigma_t=SIGMA_T, gain=None):
    """The open loop at a ratio with the given codes; gain overrides (4 + m) 2^-k."""
    reference = params["reference_hz"]
    kv, lsb = local_gains(params, ratio)
    current = 0.5 * (params["pump_up_a"][pump] + params["pump_down_a"][pump])
    integral_gain = (4 + m) * 2.0 ** -k if gain is None else gain
    kp = kv * current * params["r_ohm"] * reference
    ki = integral_gain * lsb * reference * BANG_BANG / sigma_t
    return Loop(ratio, reference, kp, ki, 1 / (params["r_ohm"] * params["c2_f"]),
                2 * math.pi * params["mirror_pole_hz"], 2 * math.pi * supply_pole(params, band),
                params["divider_delay_s"])


def phase_margin(params, codes, sigma_t=SIGMA_T, sigma_points=9):
    """Worst phase margin over N, sigma_t from half to twice its estimate and one count of trim error.

    A count of trim error is the pump code one up or down and the neighbouring integral gain."""
    check_params(params)
    table = check_codes(codes)
    sigmas = sigma_t * np.geomspace(*SIGMA_SPAN, sigma_points)
    rows = []
    for ratio in RATIOS:
        chosen = table[ratio]
        for sigma in sigmas:
            for pump_error in (-1, 0, 1):
                for gain_error in (-1, 0, 1):
                    pump = min(max(chosen["pump"] + pump_error, 0), 63)
                    gain = step_gain(chosen["m"], chosen["k"], gain_error)
                    loop = build_loop(params, ratio, chosen["band"], chosen["m"], chosen["k"], pump, sigma, gain)
                    margin, crossover = margins(loop)
                    rows.append({"ratio": ratio, "sigma_t": float(sigma), "pump": pump, "gain": gain,
                                 "pm_deg": margin, "crossover_hz": crossover})
    worst = min(rows, key=lambda row: row["pm_deg"])
    design = table[RATIOS[-1]]
    margin, crossover = margins(build_loop(params, RATIOS[-1], design["band"], design["m"], design["k"], design["pump"],
                                           sigma_t))
    return {"pm_deg": worst["pm_deg"], "worst": worst, "design_pm_deg": margin, "design_crossover_hz": crossover,
            "cases": rows}


# phase noise

def jitter_from_phase_noise(offsets, ssb_dbc, band=JITTER_BAND, carrier_hz=OUTPUT_HZ):
    """rms time jitter in seconds from a single-sideband phase noise L(f) in dBc/Hz, integrated over band.

    The spectrum is interpolated linearly in log-log and must cover the band."""
    offsets = np.asarray(offsets, dtype=float)
    ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ssb_dbc.shape or offsets.size < 2:
        raise BudgetError("offsets and phase noise must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ssb_dbc))) or np.any(np.diff(offsets) <= 0):
        raise BudgetError("offsets must rise and every value must be finite")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise BudgetError("the spectrum does not cover the integration band")
    grid = np.geomspace(band[0], band[1], 4001)
    level = np.interp(np.log(grid), np.log(offsets), ssb_dbc)
    variance = 2 * integrate.trapezoid(10 ** (level / 10), grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def jitter_total(random_ps, wander_ps):
    """Random jitter and the model's deterministic wander, combined as a root sum of squares."""
    for value in (random_ps, wander_ps):
        _number(value, "jitter")
        if value < 0:
            raise BudgetError("a jitter cannot be negative")
    return math.hypot(random_ps, wander_ps)


def offsets_grid(points=400):
    return np.geomspace(1e3, 100e6, points)


def closed_loop(loop, offsets):
    """(high-pass 1/(1 + L), low-pass L/(1 + L)) magnitudes squared at offsets in Hz."""
    gain = loop(2 * math.pi * np.asarray(offsets))
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def sources(params, noise, band, offsets=None):
    """Free-running phase noise S_phi(f) (rad^2/Hz, single-sided) of each source at the output, before the loop.

    Returns {name: (spectrum, shaping)} with shaping 'high' for sources at the oscillator, 'low' for
    sources at the loop's input and 'none' for sources after it."""
    offsets = offsets_grid() if offsets is None else np.asarray(offsets)
    reference = params["reference_hz"]
    hz_per_amp = params["dac_lsb_hz"] / params["dac_lsb_a"]
    found = {}

    # ring devices from the impulse sensitivity
    white = noise["ring_white_rad2_per_s"]
    flicker = noise["ring_flicker_rad2_per_s_at_1hz"]
    found["ring devices"] = ((white + flicker / offsets) / (2 * math.pi * offsets) ** 2, "high")

    # current into the ring supply
    # the pump reaches VPROP only while UP and DN overlap in the PFD's reset, so its
    # white noise counts by that duty and its flicker by the duty squared
    duty = params["pfd_reset_s"] * reference
    supply = 1 / (1 + (offsets / supply_pole(params, band)) ** 2)
    for name in FEED:
        current = spectrum_at(noise["feed"][name], offsets)
        if name == "proportional path":
            current = current + spectrum_at(noise["pump_on"], offsets, duty, duty ** 2)
        found[name] = (hz_per_amp ** 2 * current * supply / offsets ** 2, "high")

    # delta-sigma quantisation, first order at the reference rate
    period = 1 / reference
    shaped = 4 * np.sin(math.pi * offsets * period) ** 2 * np.sinc(offsets * period) ** 2
    _, lsb = local_gains(params, RATIOS[-1])
    found["delta-sigma quantisation"] = (2 * lsb ** 2 / 12 * period * shaped / offsets ** 2, "high")

    # reference, dividers and detectors
    floor = 2 * 10 ** (noise.get("reference_floor_dbc", REFERENCE_FLOOR_DBC) / 10) * RATIOS[-1] ** 2
    found["reference, dividers and PFD"] = (np.full_like(offsets, floor), "low")

    # the detector's timing noise adds to the reference at the loop's input. only the integral path
    # carries it, so the low-pass of the whole loop overstates it a little above the zero.
    carrier = (2 * math.pi * OUTPUT_HZ) ** 2
    found["detector"] = (carrier * timing_at(noise["detector"], offsets), "low")

    # CLK_OUT leaves the ring through the buffer, and FB is taken from the dividers before it
    found["output buffer"] = (carrier * timing_at(noise["output_buffer"], offsets), "none")
    return found


def timing_at(entry, offsets):
    """A timing noise density in s^2/Hz at offsets, interpolated in log-log."""
    level = np.log(np.maximum(np.asarray(entry["timing_s2_per_hz"], dtype=float), 1e-80))
    return np.exp(np.interp(np.log(offsets), np.log(entry["frequency_hz"]), level))


def spectrum_at(entry, offsets, white_weight=1.0, flicker_weight=1.0):
    """A current noise spectrum in A^2/Hz at offsets, interpolated in log-log from its white and flicker parts."""
    frequency = np.log(entry["frequency_hz"])
    total = np.zeros(len(offsets))
    for key, weight in (("white_a2_per_hz", white_weight), ("flicker_a2_per_hz", flicker_weight)):
        level = np.log(np.maximum(entry[key], 1e-60))
        total += weight * np.exp(np.interp(np.log(offsets), frequency, level))
    return total


def jitter(params, noise, codes, sigma_t=SIGMA_T):
    """Random jitter by source and in total, in ps rms over 10 kHz to 25 MHz at 1.0 GHz (model estimate)."""
    check_params(params)
    check_noise(noise)
    table = check_codes(codes)
    chosen = table[RATIOS[-1]]
    loop = build_loop(params, RATIOS[-1], chosen["band"], chosen["m"], chosen["k"], chosen["pump"], sigma_t)
    offsets = offsets_grid()
    high, low = closed_loop(loop, offsets)
    lines, spectra = {}, {}
    for name, (spectrum, shaping) in sources(params, noise, chosen["band"], offsets).items():
        shaped = spectrum * {"high": high, "low": low, "none": 1.0}[shaping]
        ssb = 10 * np.log10(np.maximum(shaped / 2, 1e-30))
        spectra[name] = ssb
        lines[name] = jitter_from_phase_noise(offsets, ssb) * 1e12
    total = math.sqrt(sum(value ** 2 for value in lines.values()))

    # time error at the detector, for comparison with the sigma_t that sets Ki
    wide = np.geomspace(1e3, params["reference_hz"] / 2, 800)
    high, low = closed_loop(loop, wide)
    variance = sum(integrate.trapezoid(spectrum * (high if shaping == "high" else low), wide)
                   for spectrum, shaping in sources(params, noise, chosen["band"], wide).values() if shaping != "none")
    detector = math.sqrt(variance) / (2 * math.pi * OUTPUT_HZ)
    return {"sources_ps": lines, "jitter_random_ps": total, "detector_sigma_ps": detector * 1e12,
            "supply_pole_hz": supply_pole(params, chosen["band"]), "offsets_hz": offsets, "ssb_dbc": spectra}


def check_noise(noise):
    if not isinstance(noise, dict):
        raise BudgetError("the noise inputs are not a mapping")
    for name in ("ring_white_rad2_per_s", "ring_flicker_rad2_per_s_at_1hz"):
        if name not in noise:
            raise BudgetError(f"the noise inputs lack {name}")
        if _number(noise[name], name) < 0:
            raise BudgetError(f"{name} cannot be negative")
    feed = noise.get("feed")
    if not isinstance(feed, dict) or not isinstance(noise.get("pump_on"), dict):
        raise BudgetError("the noise inputs lack feed or pump_on")
    feed = dict(feed, **{"pump on": noise["pump_on"]})
    for name in FEED + ("pump on",):
        entry = feed.get(name)
        if not isinstance(entry, dict):
            raise BudgetError(f"the feed noise lacks {name}")
        arrays = []
        for key in ("frequency_hz", "white_a2_per_hz", "flicker_a2_per_hz"):
            values = entry.get(key)
            if not isinstance(values, list) or len(values) < 2:
                raise BudgetError(f"{name} {key} must be a list of values")
            arrays.append([_number(value, f"{name} {key}") for value in values])
        frequency, white, flicker = (np.asarray(values) for values in arrays)
        if not (frequency.size == white.size == flicker.size) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise BudgetError(f"{name} needs rising frequencies and a value at each")
        if np.any(white < 0) or np.any(flicker < 0):
            raise BudgetError(f"{name} holds a negative noise density")
        if frequency[0] > 1e3 * (1 + 1e-9) or frequency[-1] < 1e8:
            raise BudgetError(f"{name} does not cover 1 kHz to 100 MHz")
    for name in TIMING:
        entry = noise.get(name)
        if not isinstance(entry, dict):
            raise BudgetError(f"the noise inputs lack {name}")
        arrays = []
        for key in ("frequency_hz", "timing_s2_per_hz"):
            values = entry.get(key)
            if not isinstance(values, list) or len(values) < 2:
                raise BudgetError(f"{name} {key} must be a list of values")
            arrays.append(np.asarray([_number(value, f"{name} {key}") for value in values]))
        frequency, timing = arrays
        if frequency.size != timing.size or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise BudgetError(f"{name} needs rising frequencies and a value at each")
        if np.any(timing < 0):
            raise BudgetError(f"{name} holds a negative noise density")
        if frequency[0] > 1e3 * (1 + 1e-9) or frequency[-1] < 1e8:
            raise BudgetError(f"{name} does not cover 1 kHz to 100 MHz")
    return noise


def main(arguments=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="phase margin and random jitter from a characterisation")
    parser.add_argument("params")
    parser.add_argument("noise")
    parser.add_argument("--codes", help="JSON of band, m, k and pump for N = 16, 18 and 20; the trim's rule if left out")
    parser.add_argument("--sigma-t", type=float, default=SIGMA_T)
    options = parser.parse_args(arguments)
    try:
        params = load_params(options.params)
        noise_path = Path(options.noise)
        if not noise_path.exists():
            raise BudgetError(f"no noise file {noise_path}")
        noise = json.loads(noise_path.read_text())
        if options.codes:
            codes = json.loads(Path(options.codes).read_text())
        else:
            codes = {ratio: choose_codes(params, ratio) for ratio in RATIOS}
        margin = phase_margin(params, codes, options.sigma_t)
        found = jitter(params, noise, codes, options.sigma_t)
    except (BudgetError, json.JSONDecodeError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    worst = margin["worst"]
    print(f"pm_deg = {margin['pm_deg']:.2f}")
    print(f"pm_worst_case = N {worst['ratio']}, sigma_t {worst['sigma_t'] * 1e12:.2f} ps, pump {worst['pump']}, "
          f"gain {worst['gain']:.6g}, crossover {worst['crossover_hz'] / 1e6:.3f} MHz")
    print(f"design_pm_deg = {margin['design_pm_deg']:.2f}")
    print(f"crossover_mhz = {margin['design_crossover_hz'] / 1e6:.3f}")
    for name, value in found["sources_ps"].items():
        print(f"jitter_{name.replace(',', '').replace(' ', '_').lower()}_ps = {value:.3f}")
    print(f"jitter_random_ps = {found['jitter_random_ps']:.3f}")
    print(f"detector_sigma_ps = {found['detector_sigma_ps']:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
