import json

import pytest

from cordon import model_sv, ring_start
from cordon.model_sv import ModelError

CASES = model_sv.ROOT / "tests" / "cases"
BASE = json.loads((CASES / "params_tt.json").read_text())
RECORDED = sorted((CASES / "ring_start").glob("*.json"))
# band 7 at code 1023 runs at 937 MHz, so only N = 20 is out of range
SLOW = 0.7


def ring_figures(factor=1.0):
    figures = {}
    for band, (low, high) in enumerate(BASE["ring"]["frequency_hz"]):
        figures[f"f_b{band}_lo_mhz"] = low * factor / 1e6
        figures[f"f_b{band}_hi_mhz"] = high * factor / 1e6
    return figures


def log_text(figures):
    return "".join(f"{name} = {value:g}\n" for name, value in figures.items()) + "f_low_mhz = 600\n"


def printed(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.fixture(scope="module")
def known_rings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_start")
    return {name: printed(ring_start.report(log_text(ring_figures(factor)), folder / name)[0])
            for name, factor in (("typical", 1.0), ("slow", SLOW))}


@pytest.fixture(scope="module")
def recorded_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("recorded")
    outcomes = {}
    for path in RECORDED:
        case = json.loads(path.read_text())
        params = ring_start.parameters(ring_start.figures(log_text(case["figures_mhz"])))
        outcomes[path.stem] = ring_start.cold_starts(params, folder / path.stem)
    return outcomes


def test_the_typical_ring_locks_at_every_ratio(known_rings):
    figures = known_rings["typical"]
    assert figures["cold_start_failures"] == 0
    times = [figures[f"cold_start_n{ratio}_lock_us"] for ratio in ring_start.RATIOS]
    assert all(0 < time <= ring_start.LOCK_LIMIT_US for time in times)
    assert figures["cold_start_lock_us"] == max(times)


def test_a_ring_short_of_1ghz_fails_at_n20_only(known_rings):
    figures = known_rings["slow"]
    assert ring_figures(SLOW)["f_b7_hi_mhz"] < 950
    assert figures["cold_start_failures"] == 1
    assert "cold_start_n20_lock_us" not in figures
    assert "cold_start_lock_us" not in figures
    assert figures["cold_start_n16_lock_us"] <= ring_start.LOCK_LIMIT_US
    assert figures["cold_start_n18_lock_us"] <= ring_start.LOCK_LIMIT_US


def test_the_typical_ring_keeps_the_case_gains():
    params = ring_start.parameters(ring_figures())
    assert params["dac_lsb_hz"] == pytest.approx(BASE["dac_lsb_hz"], rel=1e-5)
    assert params["vprop_gain_hz_per_v"] == pytest.approx(BASE["vprop_gain_hz_per_v"], rel=1e-5)
    assert params["ring"]["codes"] == [0, 1023]
    assert params["ring"]["frequency_hz"][7][1] == pytest.approx(BASE["ring"]["frequency_hz"][7][1])
    assert params["pump_up_a"] == BASE["pump_up_a"] and params["bbpd_offset_s"] == BASE["bbpd_offset_s"]


def test_gains_follow_the_band4_lsb():
    figures = ring_figures()
    figures["f_b4_hi_mhz"] = 2 * figures["f_b4_hi_mhz"] - figures["f_b4_lo_mhz"]
    params = ring_start.parameters(figures)
    assert params["dac_lsb_hz"] == pytest.approx(2 * BASE["dac_lsb_hz"], rel=1e-5)
    assert params["vprop_gain_hz_per_v"] == pytest.approx(2 * BASE["vprop_gain_hz_per_v"], rel=1e-5)
    low, high = params["ring"]["frequency_hz"][4]
    assert params["ring"]["band4_code512_hz"] == pytest.approx(low + (high - low) * 512 / 1023)


def test_a_missing_figure_fails():
    figures = ring_figures()
    del figures["f_b5_hi_mhz"]
    with pytest.raises(ring_start.RingStartError, match="f_b5_hi_mhz"):
        ring_start.figures(log_text(figures))


@pytest.mark.parametrize("value", ["9O7.8", "", "nan", "-900"])
def test_a_garbled_figure_fails(value):
    text = log_text(ring_figures()).replace("f_b3_lo_mhz = 907.837", f"f_b3_lo_mhz = {value}")
    assert f"f_b3_lo_mhz = {value}\n" in text
    with pytest.raises(ring_start.RingStartError, match="f_b3_lo_mhz"):
        ring_start.figures(text)


def test_a_band_that_does_not_rise_fails():
    figures = ring_figures()
    figures["f_b2_hi_mhz"] = figures["f_b2_lo_mhz"]
    with pytest.raises(ring_start.RingStartError, match="band 2"):
        ring_start.figures(log_text(figures))


def test_the_command_fails_on_a_missing_figure(tmp_path, capsys):
    figures = ring_figures()
    del figures["f_b0_lo_mhz"]
    log = tmp_path / "osc.log"
    log.write_text(log_text(figures))
    assert ring_start.main([str(log), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "f_b0_lo_mhz" in err and "cold_start" not in out


def test_the_command_fails_on_a_model_error(tmp_path, monkeypatch, capsys):
    def broken(*arguments, **options):
        raise ModelError("model run cold_16 failed")

    monkeypatch.setattr(model_sv, "cold_start", broken)
    log = tmp_path / "osc.log"
    log.write_text(log_text(ring_figures()))
    assert ring_start.main([str(log), "--folder", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "cold_16 failed" in err and "cold_start" not in out


def test_every_condition_is_recorded():
    assert [path.stem for path in RECORDED] == ["ff_125c", "ss_minus40c", "tt_125c", "tt_minus40c"]
    for path in RECORDED:
        case = json.loads(path.read_text())
        assert "constant-gm bias" in case["about"] and "osc bench" in case["about"]
        assert sorted(case["figures_mhz"]) == sorted(ring_start.NAMES)


@pytest.mark.parametrize("name", [path.stem for path in RECORDED])
def test_a_recorded_ring_fails_at_its_ratios(recorded_cases, name):
    case = json.loads((CASES / "ring_start" / f"{name}.json").read_text())
    outcomes = recorded_cases[name]
    assert [ratio for ratio, outcome in outcomes.items() if ring_start.failed(outcome)] == case["fails_at"]
    figures = printed(ring_start.lines(outcomes))
    assert figures["cold_start_failures"] == len(case["fails_at"])
    for ratio in ring_start.RATIOS:
        if ratio not in case["fails_at"]:
            assert figures[f"cold_start_n{ratio}_lock_us"] <= ring_start.LOCK_LIMIT_US
