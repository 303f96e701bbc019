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
