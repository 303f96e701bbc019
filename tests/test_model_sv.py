import math
import numpy as np
import pytest

from cordon import model_sv
from cordon.model_sv import ModelError


def small_params():
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27,
        "reference_hz": 50e6,
        "ring": {"codes": [0, 512, 1023],
                 "frequency_hz": [[600e6 + 75e6 * band, 660e6 + 75e6 * band, 710e6 + 75e6 * band]
                                  for band in range(8)]},
        "vprop_gain_hz_per_v": 5e8,
        "vprop_range_v": [-0.15, 0.15],
        "vi_gm_a_per_v": 6.7e-4,
        "vi_rest_a": 1e-4,
        "dac_lsb_a": 1.46e-7,
        "dac_lsb_hz": 1.1e5,
        "pump_unit_a": 1.25e-6,
        "pump_up_a": [(8 + code) * 1.25e-6 for code in range(64)],
        "pump_down_a": [(8 + code) * 1.25e-6 for code in range(64)],
        "r_ohm": 12e3,
        "c2_f": 0.74e-12,
        "bbpd_offset_s": 2e-12,
        "bbpd_hysteresis_s": 5e-13,
        "pfd_reset_s": 1.17e-10,
        "mirror_pole_hz": 1.5e8,
        "supply_pole_hz": [1.2e8 + 1e7 * band for band in range(8)],
        "divider_delay_s": 3e-10,
        "hop_error_hz": [0.0, 0.0],
        "hop_tau_s": [5e-6, 5e-6],
    }


def test_parameter_text_known_file():
    lines = model_sv.parameter_text(small_params()).splitlines()
    assert lines[0] == "reference_hz 50000000.0"
    assert lines[1] == "ring_codes 3 0.0 512.0 1023.0"
    assert lines[2] == "ring_hz_0 600000000.0 660000000.0 710000000.0"
    assert lines[9] == "ring_hz_7 1125000000.0 1185000000.0 1235000000.0"
    assert lines[10:16] == ["vprop_gain_hz_per_v 500000000.0", "vprop_range_v -0.15 0.15",
                            "vi_gm_a_per_v 0.00067", "vi_rest_a 0.0001", "dac_lsb_a 1.46e-07",
                            "dac_lsb_hz 110000.0"]
    assert lines[16].split()[0] == "pump_up_a" and len(lines[16].split()) == 65
    assert float(lines[16].split()[1]) == 1e-05 and float(lines[16].split()[64]) == 8.875e-05
    assert lines[18:] == ["r_ohm 12000.0", "c2_f 7.4e-13", "bbpd_offset_s 2e-12", "bbpd_hysteresis_s 5e-13",
                          "pfd_reset_s 1.17e-10", "mirror_pole_hz 150000000.0",
                          "supply_pole_hz " + " ".join(f"{120e6 + 10e6 * band!r}" for band in range(8)),
                          "divider_delay_s 3e-10", "divider_max_hz 1450000000.0",
                          "hop_error_hz 0.0 0.0", "hop_tau_s 5e-06 5e-06", "end"]


@pytest.mark.parametrize("key", ["r_ohm", "pump_down_a", "ring", "divider_delay_s", "vprop_range_v",
                                 "hop_error_hz", "hop_tau_s"])
def test_parameter_text_missing_key_fails(key):
    params = small_params()
    del params[key]
    with pytest.raises(ModelError, match="missing"):
        model_sv.parameter_text(params)


def test_parameter_text_two_point_ring():
    params = small_params()
    params["ring"] = {"codes": [0, 1023], "frequency_hz": [[600e6, 710e6]] * 8}
    lines = model_sv.parameter_text(params).splitlines()
    assert lines[1] == "ring_codes 2 0.0 1023.0"
    assert lines[2] == "ring_hz_0 600000000.0 710000000.0"
    assert model_sv.ring_hz(params, 3, 511.5) == pytest.approx(655e6)


def test_parameter_text_bad_shapes_fail():
    params = small_params()
    params["ring"]["frequency_hz"] = params["ring"]["frequency_hz"][:7]
    with pytest.raises(ModelError):
        model_sv.parameter_text(params)
    params = small_params()
    params["pump_up_a"] = params["pump_up_a"][:63]
    with pytest.raises(ModelError):
        model_sv.parameter_text(params)
    params = small_params()
    params["ring"]["codes"] = [0, 600, 512]
    with pytest.raises(ModelError, match="increase"):
        model_sv.parameter_text(params)
    params = small_params()
    params["c2_f"] = "big"
    with pytest.raises(ModelError):
        model_sv.parameter_text(params)


@pytest.mark.parametrize("poles", [[1.2e8] * 7, 1.2e8, [1.2e8] * 7 + ["fast"], [1.2e8] * 7 + [0.0]])
def test_parameter_text_bad_supply_poles_fail(poles):
    params = small_params()
    params["supply_pole_hz"] = poles
    with pytest.raises(ModelError, match="supply_pole_hz"):
        model_sv.parameter_text(params)


@pytest.mark.parametrize("key, values", [
    ("hop_error_hz", [15.4e6, math.nan]), ("hop_error_hz", [math.inf, 0.0]), ("hop_error_hz", [15.4e6]),
    ("hop_error_hz", 15.4e6), ("hop_error_hz", ["fast", 0.0]), ("hop_tau_s", [5e-6, math.nan]),
    ("hop_tau_s", [5e-6, 5e-6, 5e-6]), ("hop_tau_s", [0.0, 5e-6]), ("hop_tau_s", [5e-6, -5e-6]),
])
def test_parameter_text_bad_hop_figures_fail(key, values):
    params = small_params()
    params[key] = values
    with pytest.raises(ModelError, match=key):
        model_sv.parameter_text(params)


def test_parameter_text_hop_figures_in_order():
    params = small_params()
    params["hop_error_hz"] = [15.4e6, -7e6]
    params["hop_tau_s"] = [5e-6, 2e-6]
    lines = model_sv.parameter_text(params).splitlines()
    assert lines[-3:] == ["hop_error_hz 15400000.0 -7000000.0", "hop_tau_s 5e-06 2e-06", "end"]


RESULTS = "\n".join(f"result {key} {value}" for key, value in zip(
    model_sv.RESULT_KEYS, [1948, 90.0, 1748, 2474938906, 12, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1.1e9, 1]))


def test_parse_results():
    results = model_sv.parse_results("noise line\n" + RESULTS + "\n- $finish\n")
    assert results["lock_cycle"] == 1748
    assert results["release_ns"] == 90.0
    assert results["done"] == 1


def test_parse_results_garbled_or_missing_fails():
    with pytest.raises(ModelError, match="garbled"):
        model_sv.parse_results(RESULTS.replace("result lock_cycle 1748", "result lock_cycle 17x8"))
    with pytest.raises(ModelError, match="garbled"):
        model_sv.parse_results(RESULTS + "\nresult extra 1 2")
    with pytest.raises(ModelError, match="done"):
        model_sv.parse_results(RESULTS.replace("result done 1", ""))
    with pytest.raises(ModelError):
        model_sv.parse_results("")


def trace_line(cycle, error="-2.5"):
    return f"{cycle} {20 * cycle + 80}.0 {error} 1 595 4 26 4 1 0 0 1 0 999.9 -0.16 0"


def test_parse_trace():
    trace = model_sv.parse_trace("\n".join(trace_line(cycle) for cycle in (-1, 0, 1)) + "\n")
    assert list(trace["cycle"]) == [-1, 0, 1]
    assert trace["error_ps"][1] == -2.5
    assert trace["code"][0] == 595 and trace["band"][0] == 4 and trace["state"][0] == 4
    nan = model_sv.parse_trace(trace_line(3, "nan"))
    assert np.isnan(nan["error_ps"][0])


def test_parse_trace_garbled_fails():
    with pytest.raises(ModelError, match="fields"):
        model_sv.parse_trace(trace_line(0) + " 7")
    with pytest.raises(ModelError, match="garbled"):
        model_sv.parse_trace(trace_line(0).replace("595", "5q5"))
    with pytest.raises(ModelError, match="consecutive"):
        model_sv.parse_trace(trace_line(0) + "\n" + trace_line(2))
    with pytest.raises(ModelError, match="empty"):
        model_sv.parse_trace("")


def test_trim_fields_and_control_word():
    word = 600 << 20 | 4 << 16 | 9 << 12 | 2 << 8 | 26
    assert model_sv.trim_fields(word) == {"pump": 26, "m": 2, "k": 9, "band": 4, "preset": 600}
    assert model_sv.control_word(18, resume=True) == 0b100011
    assert model_sv.control_word(20, manual=True) == 0b010101
    with pytest.raises(ModelError):
        model_sv.control_word(17)


def test_ideal_pump_at_the_plan_point():
    params = small_params()
    # 110 kHz an LSB at band 4 below code 512, m = 2 and k = 9 as in the plan
    params["ring"]["frequency_hz"][4] = [1e9 - 512 * 1.1e5, 1e9, 1e9 + 511 * 1.1e5]
    units = model_sv.ideal_pump_units(params, 20, 4, 300, 2, 9)
    assert units == pytest.approx(33.2, abs=0.3)
    assert model_sv.ideal_pump_units(params, 16, 4, 300, 2, 9) == pytest.approx(units * (16 / 20) ** 0.5)


def test_worst_lock_time_picks_the_largest_in_either_order(monkeypatch):
    for order in ((30.0, 70.0), (70.0, 30.0)):
        times = iter(order * 6)

        def fake(params, ratio, phase, seed, folder, **options):
            return {"lock_us": next(times), "locked": True, "band": 4, "m": 2, "k": 9, "pump": 26,
                    "preset": 600, "cal_fail": False, "retries": int(ratio == 18), "search_band": 4,
                    "assertion_failures": 0}

        monkeypatch.setattr(model_sv, "cold_start", fake)
        result = model_sv.lock_time(small_params(), "unused")
        assert result["lock_us"] == 70.0
        assert result["retry_cases"] and all("N = 18" in case for case in result["retry_cases"])


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def test_open_loop_ring_rate(model_folder):
    params = small_params()
    band, code = 4, 300
    expected = 660e6 + 75e6 * 4 - (660e6 - 600e6) * (512 - code) / 512
    ratio = 20
    writes = [(4, 1, band), (4, 10, code * 65536), (4, 0, model_sv.control_word(ratio, manual=True))]
    run = model_sv.run(params, model_folder, "open_loop", writes, 400, {"sigma_t": 0.0})
    trace = run.trace
    steady = (trace["cycle"] > 200) & ~np.isnan(trace["error_ps"])
    assert np.all(trace["code"][trace["cycle"] > 200] == code)
    assert np.all(trace["band"][trace["cycle"] > 200] == band)
    slips = np.diff(trace["error_ps"][steady]) * 1e-12
    slip = np.median(slips)
    measured = ratio / (1 / params["reference_hz"] + slip)
    assert measured == pytest.approx(expected, rel=1e-5)


def test_case_variants_place_the_target():
    from cordon import logic_bench

    params = small_params()
    target = 1e9
    for share in (0.55, -0.55):
        variant, band = logic_bench.centre_offset(params, 20, share)
        centre = model_sv.band_centre(variant, band)
        assert target - centre == pytest.approx(share * model_sv.band_span(variant, band))
    above, band = logic_bench.centre_offset(params, 20, 0.55)
    below, other = logic_bench.centre_offset(params, 20, -0.55)
    assert model_sv.band_centre(above, band) < target < model_sv.band_centre(below, other)

    variant = logic_bench.scaled_about(params, target, 4, 300, 0.5)
    assert model_sv.ring_hz(variant, 4, 300) == pytest.approx(target)
    assert model_sv.ring_slope(variant, 4, 300) == pytest.approx(0.5 * model_sv.ring_slope(params, 4, 300))
    assert variant["vprop_gain_hz_per_v"] == pytest.approx(0.5 * params["vprop_gain_hz_per_v"])
    assert params["ring"]["frequency_hz"][4][0] == 900e6


def test_static_vprop_sign():
    params = small_params()
    params["bbpd_offset_s"] = -8e-12
    # FB lags by 8 ps, so UP is on longer and VPROP sits above VREF
    assert model_sv.static_vprop(params, 24) == pytest.approx(40e-6 * 8e-12 * 50e6 * 12e3)
    params["bbpd_offset_s"] = 8e-12
    assert model_sv.static_vprop(params, 24) == pytest.approx(-40e-6 * 8e-12 * 50e6 * 12e3)


def test_phase_step_decays_at_the_proportional_rate(model_folder):
    params = small_params()
    presets = model_sv.nominal_presets(params, 20)
    result = model_sv.phase_step(params, presets, 300e-12, 0.5e-9, 240, model_folder, step_cycle=200)
    errors = np.array(result["error_s"])
    assert errors[3] == pytest.approx(0.5e-9, abs=1e-12)
    static = errors[150:200].mean()
    assert errors[200] - static == pytest.approx(-300e-12, abs=15e-12)
    # each cycle's pump charge through R moves the ring by K_V Icp R e, so the
    # error shrinks by 1 - K_V Icp R T / N a cycle
    current = (params["pump_up_a"][presets["pump"]] + params["pump_down_a"][presets["pump"]]) / 2
    gain = params["vprop_gain_hz_per_v"] * model_sv.ring_slope(params, presets["band"], presets["code"]) / params["dac_lsb_hz"]
    expected = 1 - gain * current * params["r_ohm"] / (20 * params["reference_hz"])
    offsets = errors[200:206] - static
    assert np.median(offsets[1:] / offsets[:-1]) == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("poles", ["1.2e8 " * 7, "1.2e8 " * 7 + "fast"])
def test_model_rejects_short_or_garbled_supply_poles(model_folder, monkeypatch, poles):
    text = model_sv.parameter_text(small_params())
    lines = [f"supply_pole_hz {poles}" if line.startswith("supply_pole_hz") else line for line in text.splitlines()]
    monkeypatch.setattr(model_sv, "parameter_text", lambda params: "\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="supply_pole_hz"):
        model_sv.run(small_params(), model_folder, "short_poles", [], 10)


def test_ring_lags_by_the_supply_pole_of_its_band(model_folder):
    params = small_params()
    params["supply_pole_hz"] = [1e9] * 8
    params["supply_pole_hz"][5] = 2e6
    decay = math.exp(-2 * math.pi * 2e6 / params["reference_hz"])
    settled = {}
    for band in (4, 5):
        writes = [(4, 1, band), (4, 10, 300 * 65536), (4, 0, model_sv.control_word(20, manual=True)),
                  (200, 10, 700 * 65536)]
        trace = model_sv.run(params, model_folder, f"supply_pole_{band}", writes, 260, {"sigma_t": 0.0}).trace
        frequency = trace["ring_mhz"][(trace["cycle"] >= 202) & (trace["cycle"] <= 210)]
        gap = trace["ring_mhz"][trace["cycle"] == 259][0] - frequency
        settled[band] = gap
        if band == 5:
            assert gap[1:] / gap[:-1] == pytest.approx([decay] * 8, rel=1e-4)
    # the other bands' 1 GHz pole settles within a reference cycle
    assert np.max(np.abs(settled[4])) < 1e-6


@pytest.mark.parametrize("line", ["hop_tau_s 5e-06 0", "hop_tau_s 5e-06", None])
def test_model_rejects_bad_hop_lines(model_folder, monkeypatch, line):
    text = model_sv.parameter_text(small_params())
    lines = [line if entry.startswith("hop_tau_s") else entry for entry in text.splitlines()]
    lines = [entry for entry in lines if entry is not None]
    monkeypatch.setattr(model_sv, "parameter_text", lambda params: "\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="hop_tau_s|end"):
        model_sv.run(small_params(), model_folder, "bad_hop_line", [], 10)


HOP_UP = (20e6, 1e-6)
HOP_DOWN = (-8e6, 0.6e-6)
HOP_CODE = 213
BYPASS_NS = 180.0


def hop_error_at(times_ns, hops):
    """Error left by the hops (edge in ns, error in Hz, tau in s) at the given times."""
    times_ns = np.asarray(times_ns, dtype=float)
    total = np.zeros_like(times_ns)
    for edge, error, tau in hops:
        release = edge + BYPASS_NS
        held = (times_ns >= edge) & (times_ns < release)
        later = times_ns >= release
        total[held] += error
        total[later] += error * np.exp(-(times_ns[later] - release) * 1e-9 / tau)
    return total


@pytest.fixture(scope="module")
def hop_run(model_folder):
    params = small_params()
    params["hop_error_hz"] = [HOP_UP[0], HOP_DOWN[0]]
    params["hop_tau_s"] = [HOP_UP[1], HOP_DOWN[1]]
    writes = [(4, 1, 4), (4, 10, HOP_CODE * 65536), (4, 0, model_sv.control_word(20, manual=True)),
              (100, 1, 5), (400, 1, 4)]
    trace = model_sv.run(params, model_folder, "hop_error", writes, 520, {"sigma_t": 0.0}).trace
    period_ns = 1e9 / params["reference_hz"]
    # A row's band and frequency are sampled a quarter period after the REF
    # edge that follows ref_ns, and a written band reaches the ring on the
    # falling edge after its write.
    sampled = trace["ref_ns"] + 1.25 * period_ns
    up = int(np.flatnonzero(trace["band"] == 5)[0])
    down = up + int(np.flatnonzero(trace["band"][up:] == 4)[0])
    hops = [(trace["ref_ns"][up] + period_ns / 2, *HOP_UP), (trace["ref_ns"][down] + period_ns / 2, *HOP_DOWN)]
    base = {band: model_sv.ring_hz(params, band, HOP_CODE) for band in (4, 5)}
    return trace, sampled, hops, base, up, down


def test_hop_error_held_then_decaying(hop_run):
    trace, sampled, hops, base, up, down = hop_run
    settled = np.where(trace["band"] == 5, base[5], base[4])
    error = trace["ring_mhz"] * 1e6 - settled
    expected = hop_error_at(sampled, hops)
    assert np.all(np.abs(error[50:up]) < 2.0)
    # held through the nine bypass cycles, then decaying; the first sample
    # still carries a few hertz of the supply pole's step
    assert error[up:up + 9] == pytest.approx([HOP_UP[0]] * 9, abs=50.0)
    assert error[down:down + 9] == pytest.approx(list(expected[down:down + 9]), abs=50.0)
    assert error[down:down + 9] == pytest.approx([HOP_DOWN[0]] * 9, abs=0.1e6)
    assert error[up + 9:] == pytest.approx(list(expected[up + 9:]), rel=1e-4, abs=2.0)
    assert error[up + 59] == pytest.approx(HOP_UP[0] * math.exp(-(50 * 20 + 15) / 1000), rel=1e-4)
    assert error[down + 40] < 0


@pytest.mark.parametrize("direction, delay_ns", [("up", 1000.0), ("up", 2000.0), ("down", 500.0)])
def test_hop_error_in_the_phase_a_window_later(hop_run, direction, delay_ns):
    trace, sampled, hops, base, up, down = hop_run
    edge = hops[0][0] if direction == "up" else hops[1][0]
    band = 5 if direction == "up" else 4
    # FB edges over a 100 ns window from delay_ns after the bypass ends
    fb_ns = trace["ref_ns"] + trace["error_ps"] * 1e-3
    first = int(np.flatnonzero(fb_ns >= edge + BYPASS_NS + delay_ns)[0])
    last = first + 5
    assert np.all(trace["fb_edges"][first:last + 1] == 1)
    assert np.all(trace["band"][first:last + 1] == band)
    measured = 20 * (last - first) / ((fb_ns[last] - fb_ns[first]) * 1e-9) - base[band]
    grid = np.linspace(fb_ns[first], fb_ns[last], 20001)
    expected = float(np.mean(hop_error_at(grid, hops)))
    assert abs(expected) > 1e6
    assert measured == pytest.approx(expected, rel=0.01)
