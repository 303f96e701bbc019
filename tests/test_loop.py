import math

import numpy as np
import pytest

from cordon import loop, measure

STEP = 300e-12


def settling(offset, index=40, size=140, tau=4.0):
    """A loop's error before and after a reference step at index: FB drops by the step and recovers."""
    errors = np.full(size, offset)
    cycles = np.arange(size - index)
    errors[index:] = offset - STEP * np.exp(-cycles / tau)
    return errors


def test_identical_responses_agree_whatever_their_offsets():
    assert loop.model_error_pct(settling(-8e-12), settling(12e-12), 40, STEP) == pytest.approx(0, abs=1e-9)


def test_model_error_is_the_largest_difference_in_either_direction():
    transistor = settling(0.0)
    model = settling(0.0)
    model[45] += 30e-12
    assert loop.model_error_pct(transistor, model, 40, STEP) == pytest.approx(10)
    model[47] -= 45e-12
    assert loop.model_error_pct(transistor, model, 40, STEP) == pytest.approx(15)
    assert loop.model_error_pct(model, transistor, 40, STEP) == pytest.approx(15)


def test_a_slower_model_is_caught():
    fast = settling(0.0, tau=4.0)
    slow = settling(0.0, tau=8.0)
    expected = np.max(np.abs(np.exp(-np.arange(100) / 4.0) - np.exp(-np.arange(100) / 8.0))) * 100
    assert loop.model_error_pct(fast, slow, 40, STEP) == pytest.approx(expected, rel=1e-6)
    assert expected > 20


def test_step_response_needs_its_cycles():
    errors = settling(0.0)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(errors, errors, 5, STEP)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(errors, errors, 100, STEP)
    errors[50] = math.nan
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(errors, settling(0.0), 40, STEP)


def bent_tuning(monkeypatch, error_at):
    """tune() against an error curve of the code, with the transistor runs replaced by it."""
    codes_run = []
    monkeypatch.setattr(loop, "first_feedback", lambda *args: (1e-9, 0.0))

    def proportional_run(corner, folder, codes, code, seed, first):
        codes_run.append(code)
        return error_at(code), 1.0

    monkeypatch.setattr(loop, "proportional_run", proportional_run)
    return codes_run


def test_tuning_follows_a_bent_error_curve_to_its_target(monkeypatch):
    # a slope of -5.5 ps an LSB at code 525 that steepens upward, as at ss_hot
    def error_at(code):
        return (-5.5 * (code - 525) - 0.09 * (code - 525) ** 2) * 1e-12

    codes_run = bent_tuning(monkeypatch, error_at)
    exact, slope, _, cost = loop.tune(None, None, {"band": 3, "preset": 545.0}, "", 0.0)
    assert exact == pytest.approx(525, abs=0.1)
    assert slope < 0
    assert codes_run[:2] == [545, 551]
    assert min(abs(code - exact) for code in codes_run) <= loop.TUNE_CLOSE
    assert cost == len(codes_run)


def test_tuning_that_meets_its_target_at_once_stops_there(monkeypatch):
    codes_run = bent_tuning(monkeypatch, lambda code: -7e-12 * (code - 845.5))
    exact, _, _, _ = loop.tune(None, None, {"band": 3, "preset": 845.0}, "", 0.0)
    assert exact == pytest.approx(845.5)
    assert codes_run == [845, 851]


def test_tuning_of_an_error_that_rises_with_the_code_fails(monkeypatch):
    bent_tuning(monkeypatch, lambda code: 7e-12 * (code - 600))
    with pytest.raises(loop.spice.SimulationError):
        loop.tune(None, None, {"band": 3, "preset": 545.0}, "", 0.0)


def test_tuning_past_the_end_of_the_code_range_fails(monkeypatch):
    bent_tuning(monkeypatch, lambda code: -7e-12 * (code + 40))
    with pytest.raises(loop.spice.SimulationError):
        loop.tune(None, None, {"band": 3, "preset": 20.0}, "", 0.0)


PERIOD = 1 / loop.REFERENCE
LAG = [500e-12, 330e-12, 210e-12, 140e-12, 90e-12, 60e-12]
LEAD = [-450e-12, -300e-12, -200e-12, -130e-12, -90e-12, -60e-12]


def pulses(edges, high=PERIOD / 2, vdd=1.8, ramp=10e-12):
    """(time, value) corners of a clock with the given rising edges."""
    corners = [(-1.0, 0.0)]
    for edge in edges:
        corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd), (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0.0)]
    return np.array(corners).T


def check_waves(errors=LAG + LEAD, charge_sign=1.0, dropped_fb=None, dropped_output=None, vdd=1.8):
    """Waveforms of a ten-cycle transistor run: REF, FB after it by the errors, 20 CLK_OUT edges a cycle,
    and VPROP moved by the charge of a 40 uA pump over each error."""
    reference = 1e-9 + np.arange(len(errors)) * PERIOD
    feedback = reference + np.asarray(errors)
    stop = reference[-1] + PERIOD / 2 + 1e-9
    output = np.concatenate([fb + 0.3e-9 + np.arange(20) * (later - fb) / 20
                             for fb, later in zip(feedback, np.append(feedback[1:], feedback[-1] + PERIOD))])
    output = np.concatenate((feedback[0] + 0.3e-9 - np.arange(1, 4)[::-1] * 1e-9, output))
    if dropped_output is not None:
        output = np.delete(output, dropped_output)
    kept_fb = np.delete(feedback, dropped_fb) if dropped_fb is not None else feedback
    shapes = {"v(ref)": pulses(reference), "v(fb)": pulses(kept_fb), "v(clk_out)": pulses(output, high=0.4e-9, ramp=2e-12)}
    time = np.unique(np.concatenate([np.linspace(0, stop, 24001), reference, reference - 1e-15,
                                     *(corner_times for corner_times, _ in shapes.values())]))
    time = time[(time >= 0) & (time <= stop)]
    waves = {"time": time}
    for name, (corner_times, values) in shapes.items():
        waves[name] = np.interp(time, corner_times, values)
    resistance, capacitance = 12e3, 0.75e-12
    vprop = np.zeros_like(time)
    for edge, error in zip(reference, errors):
        after = time >= edge
        vprop[after] += charge_sign * 40e-6 * error / capacitance * np.exp(-(time[after] - edge) / (resistance * capacitance))
    waves["v(xtop.vref)"] = np.full_like(time, 0.9)
    waves["v(xtop.vprop)"] = 0.9 + vprop
    waves["i(vdda)"] = np.full_like(time, -5e-3)
    return waves, {"r_ohm": resistance, "c2_f": capacitance}, stop


def test_check_run_with_the_right_count_and_sign():
    waves, params, stop = check_waves()
    figures = loop.measure_check(waves, 1.8, params, stop)
    assert figures["count_errors"] == 0 and figures["sign_errors"] == 0
    assert figures["fb_cycles"] == 11 and figures["clock_cycles_min"] == figures["clock_cycles_max"] == 20
    assert figures["power_mw"] == pytest.approx(9.0)
    assert figures["lag_first_error_ps"] == pytest.approx(500, abs=0.01)
    assert figures["lead_first_error_ps"] == pytest.approx(-450, abs=0.01)
    # what the first half's pulses leave after the second half's window opens is counted there
    assert figures["lag_charge_fc"] == pytest.approx(40e-6 * sum(LAG) * 1e15, rel=0.1)
    assert figures["lead_charge_fc"] == pytest.approx(40e-6 * sum(LEAD) * 1e15, rel=0.1)


def test_check_run_with_the_pump_the_wrong_way_round():
    waves, params, stop = check_waves(charge_sign=-1.0)
    figures = loop.measure_check(waves, 1.8, params, stop)
    assert figures["count_errors"] == 0 and figures["sign_errors"] == 2


def test_check_run_whose_error_grows():
    waves, params, stop = check_waves(errors=LAG[::-1] + LEAD)
    assert loop.measure_check(waves, 1.8, params, stop)["sign_errors"] == 1


def test_check_run_that_starts_leading():
    waves, params, stop = check_waves(errors=LEAD + LAG)
    assert loop.measure_check(waves, 1.8, params, stop)["sign_errors"] == 2


def test_check_run_with_a_lost_fb_edge_or_clock_edge():
    waves, params, stop = check_waves(dropped_fb=8)
    assert loop.measure_check(waves, 1.8, params, stop)["count_errors"] >= 1
    waves, params, stop = check_waves(dropped_output=100)
    figures = loop.measure_check(waves, 1.8, params, stop)
    assert figures["count_errors"] == 1 and figures["clock_cycles_min"] == 19


def test_check_run_that_ends_just_short_of_its_stop():
    waves, params, stop = check_waves()
    keep = waves["time"] <= stop - 0.4e-12
    waves = {name: values[keep] for name, values in waves.items()}
    figures = loop.measure_check(waves, 1.8, params, stop)
    assert figures["count_errors"] == 0 and figures["sign_errors"] == 0


def bent_pump(errors):
    """Net charge of a pump of 70 uA about its balance at -38 ps, 40 uA beyond a bend at -45 ps."""
    errors = np.asarray(errors, dtype=float)
    return np.where(errors > -45e-12, 70e-6 * (errors + 38e-12), 70e-6 * -7e-12 + 40e-6 * (errors + 45e-12))


def test_pump_line_reads_the_local_gain_at_the_offset():
    errors = np.arange(-125e-12, 120e-12, 20e-12)
    charge, gain = loop.pump_line(errors, bent_pump(errors), -8e-12)
    assert gain == pytest.approx(70e-6) and charge == pytest.approx(70e-6 * 30e-12)
    charge, gain = loop.pump_line(errors[::-1], bent_pump(errors[::-1]), -16e-12)
    assert gain == pytest.approx(70e-6) and charge == pytest.approx(70e-6 * 22e-12)


def test_pump_line_skips_a_lost_edge():
    errors = np.arange(-125e-12, 120e-12, 20e-12)
    errors[6] = math.nan
    charge, _ = loop.pump_line(errors, bent_pump(np.nan_to_num(errors)), -8e-12)
    assert charge == pytest.approx(70e-6 * 30e-12)


def test_pump_line_needs_cycles_on_both_sides_of_the_offset():
    errors = np.arange(-125e-12, -20e-12, 20e-12)
    with pytest.raises(measure.MeasureError):
        loop.pump_line(errors, bent_pump(errors), -8e-12)
    errors = np.array([-100e-12, -90e-12, 60e-12, 80e-12])
    with pytest.raises(measure.MeasureError):
        loop.pump_line(errors, bent_pump(errors), -8e-12)
