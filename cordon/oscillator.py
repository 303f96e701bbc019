"""Behavioural oscillator and dividers of the settling run, fitted to a corner's block benches.

The frequency follows the model's ring: the oscillator bench's table by band at codes 0 and
1023, plus the V-to-I's share, bounded to its range and scaled by the band's slope against
band 4's LSB, behind the mirror pole and the band's supply pole."""

import math

CODES = [0, 1023]
BANDS = 8


class OscillatorError(ValueError):
    pass


def _positive(params, name):
    try:
        value = float(params[name])
    except KeyError:
        raise OscillatorError(f"the characterisation lacks {name}") from None
    except (TypeError, ValueError):
        raise OscillatorError(f"{name} is not a number: {params[name]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise OscillatorError(f"{name} must be a positive number, not {value}")
    return value


def table(params):
    """The ring's rows (frequency at code 0, Hz per code) by band."""
    ring = params.get("ring")
    if not isinstance(ring, dict) or list(ring.get("codes", [])) != CODES:
        raise OscillatorError(f"the ring table must be given at codes {CODES}")
    rows = ring.get("frequency_hz")
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise OscillatorError(f"the ring table needs {BANDS} bands")
    found = []
    for band, row in enumerate(rows):
        try:
            low, high = (float(value) for value in row)
        except (TypeError, ValueError):
            raise OscillatorError(f"band {band} of the ring table is not two numbers: {row!r}") from None
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise OscillatorError(f"band {band} of the ring table does not rise with the code: {row!r}")
        found.append((low, (high - low) / (CODES[1] - CODES[0])))
    return found


def vprop_range(params):
    try:
        low, high = (float(value) for value in params["vprop_range_v"])
    except KeyError:
        raise OscillatorError("the characterisation lacks vprop_range_v") from None
    except (TypeError, ValueError):
        raise OscillatorError(f"vprop_range_v is not two numbers: {params['vprop_range_v']!r}") from None
    if not low < 0 < high:
        raise OscillatorError(f"vprop_range_v must run from below VREF to above it, not {low} to {high}")
    return low, high


def lsb_per_volt(params):
    """DAC codes of band 4 that a volt of VPROP above VREF is worth."""
    return _positive(params, "vprop_gain_hz_per_v") / _positive(params, "dac_lsb_hz")


def frequency_hz(params, band, code, vprop):
    """Settled CLK_OUT frequency at a band, a code and VPROP - VREF."""
    low, step = table(params)[band]
    bottom, top = vprop_range(params)
    return low + step * (code + lsb_per_volt(params) * min(max(vprop, bottom), top))


def preset_code(params, band, vprop, target_hz):
    """Integral code at which the oscillator runs at the target with VPROP - VREF at a given level."""
    low, step = table(params)[band]
    bottom, top = vprop_range(params)
    if not math.isfinite(vprop):
        raise OscillatorError(f"VPROP - VREF is not a number: {vprop}")
    code = (target_hz - low) / step - lsb_per_volt(params) * min(max(vprop, bottom), top)
    if not CODES[0] <= code <= CODES[1]:
        raise OscillatorError(f"band {band} does not reach {target_hz / 1e6:.2f} MHz")
    return code


def deck_parameters(params, band, target_hz, ratio, first_fb_s):
    """The .param line of the settling deck's oscillator."""
    bottom, top = vprop_range(params)
    poles = params.get("supply_pole_hz")
    if not isinstance(poles, list) or len(poles) != BANDS:
        raise OscillatorError(f"supply_pole_hz must hold {BANDS} poles")
    values = {"target_hz": target_hz, "ratio": ratio, "first_fb_s": first_fb_s,
              "lsb_per_volt": lsb_per_volt(params), "vprop_low": bottom, "vprop_high": top,
              "mirror_pole_hz": _positive(params, "mirror_pole_hz"),
              "supply_pole_hz": _positive({"pole": poles[band]}, "pole")}
    for index, (low, step) in enumerate(table(params)):
        values[f"f_low{index}"] = low
        values[f"f_lsb{index}"] = step
    return ".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items()) + "\n"
