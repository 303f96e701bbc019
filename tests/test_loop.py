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
