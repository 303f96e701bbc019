"""Edge, error, spur, lock and power measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform passes level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _series(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, period):
    """(REF edge time, FB minus REF) for each REF edge with an FB edge within half a period.

    Positive means FB lags REF."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("edge list holds a value that is not a number")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    closest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    if fb_edges.size == 1:
        closest = np.full_like(ref_edges, fb_edges[0])
    error = closest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def judged_errors(ref_edges, fb_edges, period, count, stop):
    """REF-to-FB errors of the last count reference edges of a run that ends at stop.

    A reference edge is judged when its FB edge could still fall inside the run,
    so the last edge taken lies half a period or more before stop. An edge with
    no FB edge within half a period gives NaN, which fails every judgement."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0 or count < 1:
        raise MeasureError("period and count must be positive")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("edge list holds a value that is not a number")
    candidates = ref_edges[ref_edges <= stop - period / 2]
    if candidates.size < count:
        raise MeasureError(f"only {candidates.size} reference edges in the run, {count} needed")
    judged = candidates[-count:]
    errors = np.full(count, np.nan)
    if fb_edges.size:
        nearest = np.clip(np.searchsorted(fb_edges, judged), 1, max(fb_edges.size - 1, 1))
        before = fb_edges[np.minimum(nearest - 1, fb_edges.size - 1)]
        after = fb_edges[np.minimum(nearest, fb_edges.size - 1)]
        closest = np.where(np.abs(before - judged) <= np.abs(after - judged), before, after)
        found = np.abs(closest - judged) < period / 2
        errors[found] = (closest - judged)[found]
    return judged, errors


def wander(errors):
    """(rms, peak-to-peak) of the errors about their mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("wander needs two or more errors, each with its FB edge")
    deviation = errors - np.mean(errors)
    return float(np.sqrt(np.mean(deviation ** 2))), float(np.ptp(errors))


def last_cycles(ref_times, errors, count):
    if len(errors) < count:
        raise MeasureError(f"only {len(errors)} reference cycles with a feedback edge, {count} needed")
    return np.asarray(ref_times[-count:]), np.asarray(errors[-count:])


def static_error(errors):
    """Magnitude of the mean REF-to-FB error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no usable errors")
    return abs(float(np.mean(errors)))


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no usable errors")
    return float(errors[np.argmax(np.abs(errors))])


def mean_period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def is_locked(errors, output_edges, target_period, flag, error_limit=100e-12, period_tolerance=1e-3):
    """Every error present and within the limit, the mean output period within tolerance, and the logic's flag set."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    if not np.all(np.isfinite(errors)):
        return False
    within = bool(np.all(np.abs(errors) <= error_limit))
    period = mean_period(output_edges)
    on_frequency = abs(period / target_period - 1) <= period_tolerance
    return within and on_frequency and bool(flag)


def time_interval_error(edges):
    """Each edge's distance from the least-squares straight line through the edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("time-interval error needs three edges or more")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index), slope


def spur_dbc(output_edges, reference_frequency):
    """Reference-rate sideband of the output, from its time-interval error.

    A straight line and a sinusoid at the reference rate are fitted together,
    so the edges need not span a whole number of periods. A sinusoidal time
    error of peak A at f_ref on a carrier f_out gives a phase deviation
    beta = 2 pi f_out A, and each sideband lies beta/2 below the carrier."""
    edges = np.asarray(output_edges, dtype=float)
    _, period = time_interval_error(edges)
    span = (edges.size - 1) * period * reference_frequency
    if span < 2:
        raise MeasureError(f"the edges span {span:.3f} reference periods, two or more are needed")
    index = np.arange(edges.size)
    phase = 2 * math.pi * reference_frequency * period * index
    basis = np.column_stack([np.ones(edges.size), index, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0]
    amplitude = math.hypot(fit[2], fit[3])
    beta = 2 * math.pi / period * amplitude
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def average_power(time, current, volts, start, stop):
    """Average power drawn from a supply of fixed voltage between two times.

    current is the source's branch current as ngspice gives it (negative while it delivers)."""
    time, current = _series(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2
    return -volts * charge / (stop - start)


def phase_edges(time, cycles):
    """Times at which a phase in cycles passes each whole number, by linear interpolation."""
    time, cycles = _series(time, cycles)
    if np.any(np.diff(cycles) < 0):
        raise MeasureError("the phase runs backwards")
    levels = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(levels, cycles, time)


def clock_counts(feedback, output):
    """Output edges in each feedback cycle.

    Each cycle is counted between points a fixed time after its two FB edges, half an
    output period after the output edge nearest the first FB edge, so that an output edge
    close to an FB edge cannot pass from one cycle to the next."""
    feedback = np.asarray(feedback, dtype=float)
    output = np.asarray(output, dtype=float)
    if feedback.size < 2 or output.size < 2:
        raise MeasureError("counting needs two FB edges and two output edges or more")
    if not (np.all(np.isfinite(feedback)) and np.all(np.isfinite(output))):
        raise MeasureError("edge list holds a value that is not a number")
    if np.any(np.diff(feedback) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasureError("edges must rise")
    period = float(np.median(np.diff(output)))
    nearest = output[np.argmin(np.abs(output - feedback[0]))]
    bounds = feedback + (nearest - feedback[0] + period / 2)
    if bounds[0] < output[0] or bounds[-1] > output[-1]:
        raise MeasureError("the output edges do not cover the FB cycles")
    return np.diff(np.searchsorted(output, bounds))


def net_charge(time, voltage, resistance, capacitance, start, stop):
    """Charge delivered into a resistor and a capacitor in parallel between two times, from their voltage."""
    time, voltage = _series(time, voltage)
    if resistance <= 0 or capacitance < 0:
        raise MeasureError("the filter needs a positive resistance and a capacitance of zero or more")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("charge window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, voltage)
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return float(area / resistance + capacitance * (v[-1] - v[0]))


def corrects(errors, charge):
    """True when the pump's net charge has the sign that the first error calls for (positive
    while FB lags) and the error has shrunk by the last."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("a correction needs two errors or more")
    if not (np.all(np.isfinite(errors)) and math.isfinite(charge)):
        return False
    right_sign = charge > 0 if errors[0] > 0 else charge < 0
    return bool(right_sign and abs(errors[-1]) < abs(errors[0]))


def line_at(x, y, at):
    """Value at `at` of the least-squares straight line through the points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a line needs two points or more, each with both values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and math.isfinite(at)):
        raise MeasureError("a point holds a value that is not a number")
    if np.ptp(x) <= 0:
        raise MeasureError("a line needs two distinct abscissae")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset + slope * at), float(slope)
