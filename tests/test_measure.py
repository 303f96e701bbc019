import math

import numpy as np
import pytest

from cordon import measure


def square(frequency, stop, delay=0.0, points=40):
    """A trapezoid clock from 0 to 1 V with 10 % edges, sampled finely."""
    period = 1 / frequency
    time = np.linspace(0, stop, int(stop / period * points) + 1)
    phase = ((time - delay) / period) % 1
    value = np.clip(np.minimum(phase, 0.5 - phase + 0.05) / 0.05, 0, 1)
    value[time < delay] = 0
    return time, value


def test_rising_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_clock_period_from_crossings():
    time, value = square(50e6, 400e-9, delay=3e-9)
    edges = measure.crossings(time, value, 0.5)
    assert measure.mean_period(edges) == pytest.approx(20e-9, rel=1e-6)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 20e-9
    late = reference + 30e-12
    times, errors = measure.phase_errors(reference, late, 20e-9)
    assert errors == pytest.approx(np.full(10, 30e-12))
    times, errors = measure.phase_errors(reference, reference - 45e-12, 20e-9)
    assert errors == pytest.approx(np.full(10, -45e-12))


def test_phase_error_skips_reference_edges_without_feedback():
    reference = np.arange(10) * 20e-9
    feedback = reference[5:] + 1e-9
    times, errors = measure.phase_errors(reference, feedback, 20e-9)
    assert times == pytest.approx(reference[5:])
    assert errors == pytest.approx(np.full(5, 1e-9))


def test_phase_error_rejects_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [math.nan], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.last_cycles([0, 1], [1e-12, 2e-12], 10)


def test_static_error_is_the_mean_magnitude():
    assert measure.static_error([10e-12, 30e-12]) == pytest.approx(20e-12)
    assert measure.static_error([-10e-12, -30e-12]) == pytest.approx(20e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_error([])


def test_worst_error_in_both_orders():
    assert measure.worst_error([5e-12, -80e-12, 60e-12]) == pytest.approx(-80e-12)
    assert measure.worst_error([60e-12, -80e-12, 5e-12]) == pytest.approx(-80e-12)
    assert measure.worst_error([-60e-12, 80e-12]) == pytest.approx(80e-12)
    assert measure.worst_error([80e-12, -60e-12]) == pytest.approx(80e-12)


def test_lock_needs_all_three_conditions():
    output = np.arange(201) * 1e-9
    errors = np.full(10, 20e-12)
    assert measure.is_locked(errors, output, 1e-9, True)
    assert not measure.is_locked(errors, output, 1e-9, False)
    assert not measure.is_locked(np.append(errors, 101e-12), output, 1e-9, True)
    assert not measure.is_locked(np.append(errors, -101e-12), output, 1e-9, True)
    assert not measure.is_locked(errors, output * 1.002, 1e-9, True)
    assert not measure.is_locked(errors, output, 2e-9, True)
    with pytest.raises(measure.MeasureError):
        measure.is_locked([], output, 1e-9, True)


def test_spur_of_a_known_modulation():
    carrier, reference, amplitude = 1e9, 50e6, 2e-12
    index = np.arange(201)
    edges = index / carrier + amplitude * np.sin(2 * math.pi * reference * index / carrier + 0.3)
    beta = 2 * math.pi * carrier * amplitude
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(edges, reference) == pytest.approx(expected, abs=0.05)
    doubled = index / carrier + 2 * amplitude * np.sin(2 * math.pi * reference * index / carrier)
    assert measure.spur_dbc(doubled, reference) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_ignores_other_frequencies():
    carrier, reference = 1e9, 50e6
    index = np.arange(201)
    edges = index / carrier + 2e-12 * np.sin(2 * math.pi * 2 * reference * index / carrier)
    assert measure.spur_dbc(edges, reference) < -80


def test_spur_over_a_broken_number_of_periods():
    carrier, reference, amplitude = 1e9, 50e6, 2e-12
    index = np.arange(187)
    edges = index / carrier + amplitude * np.sin(2 * math.pi * reference * index / carrier + 1.0)
    expected = 20 * math.log10(math.pi * carrier * amplitude)
    assert measure.spur_dbc(edges, reference) == pytest.approx(expected, abs=0.1)


def test_spur_needs_two_reference_periods():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(31) * 1e-9, 50e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc([0.0, 1e-9], 50e6)


def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert measure.average_power(time, current, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=1e-2)
    assert measure.average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.8, 50e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current[:-1], 1.8, 0, 50e-9)


def test_judged_errors_take_the_last_reference_edges():
    reference = np.arange(40) * 20e-9 + 1e-9
    feedback = reference + 12e-12
    judged, errors = measure.judged_errors(reference, feedback, 20e-9, 10, stop=reference[-1] + 5e-9)
    # the last edge lies under half a period before the end, so it is left out
    assert judged == pytest.approx(reference[-11:-1])
    assert errors == pytest.approx(np.full(10, 12e-12))
    judged, errors = measure.judged_errors(reference, reference - 30e-12, 20e-9, 10, stop=reference[-1] + 15e-9)
    assert judged == pytest.approx(reference[-10:])
    assert errors == pytest.approx(np.full(10, -30e-12))


def test_feedback_that_stops_early_is_not_locked():
    reference = np.arange(300) * 20e-9 + 1e-9
    feedback = reference[reference < 5e-6] + 5e-12
    output = np.arange(0, 6e-6, 1e-9)
    _, errors = measure.judged_errors(reference, feedback, 20e-9, 10, stop=6e-6)
    assert np.all(np.isnan(errors))
    assert not measure.is_locked(errors, output, 1e-9, True)
    _, errors = measure.judged_errors(reference, reference + 5e-12, 20e-9, 10, stop=6e-6)
    assert measure.is_locked(errors, output, 1e-9, True)


def test_judged_errors_reject_short_or_garbled_runs():
    reference = np.arange(5) * 20e-9
    with pytest.raises(measure.MeasureError):
        measure.judged_errors(reference, reference, 20e-9, 10, stop=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.judged_errors([math.nan] * 12, reference, 20e-9, 10, stop=1e-6)


def test_wander_about_the_mean():
    errors = 20e-12 + 5e-12 * np.array([1, -1] * 60)
    rms, peak = measure.wander(errors)
    assert rms == pytest.approx(5e-12)
    assert peak == pytest.approx(10e-12)
    tone = -7e-12 + 3e-12 * np.sin(2 * np.pi * np.arange(400) / 40)
    rms, peak = measure.wander(tone)
    assert rms == pytest.approx(3e-12 / math.sqrt(2), rel=1e-3)
    assert peak == pytest.approx(6e-12, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.wander([1e-12])
    with pytest.raises(measure.MeasureError):
        measure.wander([1e-12, math.nan, 2e-12])


def test_edges_where_a_phase_passes_whole_cycles():
    time = np.linspace(0, 10e-9, 37)
    cycles = 1.0e9 * time + 0.25
    assert measure.phase_edges(time, cycles) == pytest.approx(np.arange(1, 11) * 1e-9 - 0.25e-9, abs=1e-18)


def test_edges_follow_a_phase_that_speeds_up():
    # the frequency doubles at 5 ns, so edges come every 0.5 ns from there
    time = np.linspace(0, 8e-9, 801)
    cycles = np.where(time < 5e-9, 1e9 * time, 5 + 2e9 * (time - 5e-9))
    edges = measure.phase_edges(time, cycles)
    assert edges == pytest.approx(np.concatenate((np.arange(0, 6) * 1e-9, 5e-9 + np.arange(1, 7) * 0.5e-9)), abs=1e-18)


def test_a_phase_that_runs_backwards_or_is_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_edges([0, 1e-9, 2e-9], [0.0, 1.5, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.phase_edges([0, 1e-9, 2e-9], [0.0, math.nan, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.phase_edges([0, 1e-9], [0.0, 1.0, 2.0])


def divided(ratio=20, cycles=12, offset=1e-12, period=1e-9, jitter=0.0):
    """Output edges every period and FB edges every ratio outputs, an offset after an output edge."""
    output = np.arange(ratio * cycles + 40) * period
    output = output + jitter * np.sin(np.arange(output.size))
    feedback = output[10::ratio][:cycles] + offset
    return feedback, output


@pytest.mark.parametrize("offset", [1e-12, -1e-12, 0.5e-9, 0.0])
def test_clock_counts_whatever_the_edges_offset(offset):
    feedback, output = divided(offset=offset, jitter=3e-12)
    assert list(measure.clock_counts(feedback, output)) == [20] * 11


def test_clock_counts_catch_a_lost_and_an_extra_edge():
    feedback, output = divided()
    assert list(measure.clock_counts(feedback, np.delete(output, 75))) == [20, 20, 20, 19] + [20] * 7
    feedback[6:] += 1e-9
    counts = list(measure.clock_counts(feedback, output))
    assert counts[5] == 21 and counts.count(20) == 10


def test_clock_counts_of_a_divider_by_ten_read_ten():
    feedback, output = divided(ratio=10)
    assert list(measure.clock_counts(feedback, output)) == [10] * 11


def test_clock_counts_need_edges_around_the_cycles():
    feedback, output = divided()
    with pytest.raises(measure.MeasureError):
        measure.clock_counts(feedback, output[:200])
    with pytest.raises(measure.MeasureError):
        measure.clock_counts(feedback[:1], output)
    with pytest.raises(measure.MeasureError):
        measure.clock_counts(feedback[::-1], output)


def test_net_charge_of_a_pulse_into_the_filter():
    # 20 fC dumped at 1 ns on 12 kOhm and 0.75 pF decays with 9 ns; the window holds it all
    resistance, capacitance, charge = 12e3, 0.75e-12, 20e-15
    time = np.linspace(0, 20e-9, 20001)
    voltage = np.where(time >= 1e-9, charge / capacitance * np.exp(-(time - 1e-9) / (resistance * capacitance)), 0.0)
    assert measure.net_charge(time, voltage, resistance, capacitance, 0.5e-9, 20e-9) == pytest.approx(charge, rel=1e-4)
    assert measure.net_charge(time, -voltage, resistance, capacitance, 0.5e-9, 12e-9) == pytest.approx(-charge, rel=1e-4)


def test_net_charge_of_a_steady_current():
    # 1 uA held for 10 ns leaves 12 mV across 12 kOhm, and carries 10 fC
    time = np.linspace(0, 10e-9, 11)
    assert measure.net_charge(time, np.full(11, 12e-3), 12e3, 1e-12, 0, 10e-9) == pytest.approx(10e-15)


def test_net_charge_window_must_lie_in_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.net_charge(time, np.zeros(11), 12e3, 1e-12, 0, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.net_charge(time, np.zeros(11), 12e3, 1e-12, 5e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.net_charge(time, np.zeros(11), 0.0, 1e-12, 0, 10e-9)


def test_a_correction_needs_the_right_charge_and_a_shrinking_error():
    lagging = np.array([500e-12, 320e-12, 200e-12, 120e-12])
    assert measure.corrects(lagging, 30e-15)
    assert not measure.corrects(lagging, -30e-15)
    assert measure.corrects(-lagging, -30e-15)
    assert not measure.corrects(-lagging, 30e-15)
    assert not measure.corrects(lagging[::-1], 30e-15)
    assert not measure.corrects(-lagging[::-1], -30e-15)


def test_a_correction_with_a_lost_edge_fails():
    assert not measure.corrects([500e-12, math.nan, 100e-12], 30e-15)
    with pytest.raises(measure.MeasureError):
        measure.corrects([500e-12], 30e-15)


def test_line_through_points_read_at_a_point():
    errors = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])
    charges = 38e-6 * (errors + 43e-12)
    value, slope = measure.line_at(errors, charges, -8e-12)
    assert value == pytest.approx(38e-6 * 35e-12) and slope == pytest.approx(38e-6)
    value, slope = measure.line_at(errors[::-1], -charges[::-1], -8e-12)
    assert value == pytest.approx(-38e-6 * 35e-12) and slope == pytest.approx(-38e-6)


def test_line_through_too_few_or_garbled_points_fails():
    with pytest.raises(measure.MeasureError):
        measure.line_at([1e-12], [1e-15], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.line_at([1e-12, 1e-12], [1e-15, 2e-15], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.line_at([1e-12, math.nan], [1e-15, 2e-15], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.line_at([1e-12, 2e-12], [1e-15], 0.0)
