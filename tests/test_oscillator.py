import copy
import math
import re

import pytest

from cordon import oscillator


def corner():
    """A characterisation with round numbers: band b runs from 600 + 100 b MHz over 1023 codes of 0.1 MHz."""
    return {
        "ring": {"codes": [0, 1023], "frequency_hz": [[600e6 + 100e6 * band, 702.3e6 + 100e6 * band] for band in range(8)]},
        "vprop_gain_hz_per_v": 500e6,
        "dac_lsb_hz": 100e3,
        "vprop_range_v": [-0.1, 0.2],
        "mirror_pole_hz": 275e6,
        "supply_pole_hz": [340e6, 310e6, 290e6, 280e6, 270e6, 266e6, 262e6, 261e6],
    }


def test_frequency_follows_code_and_vprop():
    params = corner()
    # 5000 codes a volt, so 10 mV is worth 50 codes of the band's 0.1 MHz
    assert oscillator.lsb_per_volt(params) == pytest.approx(5000)
    assert oscillator.frequency_hz(params, 3, 500, 0.0) == pytest.approx(950e6)
    assert oscillator.frequency_hz(params, 3, 500, 0.01) == pytest.approx(955e6)
    assert oscillator.frequency_hz(params, 3, 500, -0.01) == pytest.approx(945e6)
    assert oscillator.frequency_hz(params, 5, 0, 0.0) == pytest.approx(1100e6)


def test_vprop_is_bounded_at_either_end_of_its_range():
    params = corner()
    assert oscillator.frequency_hz(params, 3, 500, 0.5) == pytest.approx(950e6 + 0.2 * 5000 * 0.1e6)
    assert oscillator.frequency_hz(params, 3, 500, -0.5) == pytest.approx(950e6 - 0.1 * 5000 * 0.1e6)


def test_the_band_slope_scales_the_vprop_share_as_in_the_model():
    params = corner()
    params["ring"]["frequency_hz"][2] = [800e6, 800e6 + 0.2e6 * 1023]
    assert oscillator.frequency_hz(params, 2, 100, 0.01) - oscillator.frequency_hz(params, 2, 100, 0.0) == pytest.approx(10e6)


@pytest.mark.parametrize("vprop", [1.3e-3, -0.4e-3, 0.0])
def test_preset_runs_at_the_target_with_vprop_at_its_level(vprop):
    params = corner()
    code = oscillator.preset_code(params, 3, vprop, 1e9)
    assert oscillator.frequency_hz(params, 3, code, vprop) == pytest.approx(1e9, abs=1e-3)
    assert code == pytest.approx(1000 - 5000 * vprop)


def test_preset_with_vprop_beyond_its_range_takes_the_bound():
    assert oscillator.preset_code(corner(), 3, 0.5, 1e9) == pytest.approx(1000 - 5000 * 0.2)


def test_preset_beyond_the_band_or_without_a_level_fails():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.preset_code(corner(), 1, 0.0, 1e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.preset_code(corner(), 3, math.nan, 1e9)


@pytest.mark.parametrize("change", [
    lambda params: params["ring"].update(codes=[0, 512, 1023]),
    lambda params: params["ring"]["frequency_hz"].pop(),
    lambda params: params["ring"]["frequency_hz"].__setitem__(4, [1e9, 0.9e9]),
    lambda params: params["ring"]["frequency_hz"].__setitem__(4, ["fast", 1e9]),
    lambda params: params.pop("vprop_range_v"),
    lambda params: params.__setitem__("vprop_range_v", [0.1, 0.2]),
    lambda params: params.__setitem__("dac_lsb_hz", 0.0),
    lambda params: params.pop("vprop_gain_hz_per_v"),
])
def test_a_garbled_characterisation_fails(change):
    params = copy.deepcopy(corner())
    change(params)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.frequency_hz(params, 3, 500, 0.0)
        oscillator.deck_parameters(params, 3, 1e9, 20, 1e-9)


def test_deck_parameters_carry_the_table_and_the_band_pole():
    text = oscillator.deck_parameters(corner(), 3, 1e9, 20, 1e-9)
    values = dict((name, float(value)) for name, value in re.findall(r"(\w+)=(\S+)", text))
    assert text.startswith(".param ")
    assert values["f_low3"] == pytest.approx(900e6) and values["f_lsb3"] == pytest.approx(0.1e6)
    assert values["supply_pole_hz"] == pytest.approx(280e6)
    assert values["lsb_per_volt"] == pytest.approx(5000)
    assert (values["vprop_low"], values["vprop_high"]) == pytest.approx((-0.1, 0.2))
    assert values["ratio"] == 20 and values["first_fb_s"] == pytest.approx(1e-9)
    assert all(f"f_low{band}" in values for band in range(8))


def test_deck_parameters_need_a_pole_for_every_band():
    params = corner()
    params["supply_pole_hz"] = params["supply_pole_hz"][:7]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.deck_parameters(params, 3, 1e9, 20, 1e-9)
    params["supply_pole_hz"] = [280e6] * 3 + [-1.0] + [280e6] * 4
    with pytest.raises(oscillator.OscillatorError):
        oscillator.deck_parameters(params, 3, 1e9, 20, 1e-9)
