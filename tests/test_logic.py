import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the wrapper goes first so that its timescale reaches every module
SOURCES = [ROOT / "rtl" / "pll_logic_cosim.sv"] + sorted(
    path for path in (ROOT / "rtl").glob("*.sv") if path.name != "pll_logic_cosim.sv"
)


def run_bench(bench, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path / "bench.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(bench)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_logic_bench(tmp_path):
    output = run_bench(ROOT / "tests" / "logic" / "pll_logic_tb.sv", tmp_path)
    assert "FAIL" not in output, output
    passed = re.search(r"^PASS checks = (\d+)$", output, re.MULTILINE)
    assert passed, output
    assert int(passed.group(1)) >= 190, output


def test_cosim_image_builds(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog (iverilog) is not installed")
    image = tmp_path / "pll_logic_cosim.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "pll_logic_cosim",
         "-P", "pll_logic_cosim.PRESET_ACC=" + str((510 << 8) | 128),
         "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert image.stat().st_size > 0


def synthetic_trace(length=1200):
    import numpy as np

    trace = {"cycle": np.arange(length, dtype=float), "band": np.full(length, 5.0),
             "state": np.full(length, 4.0), "error_ps": np.full(length, -8.0)}
    trace["band"][100:400] = 4
    return trace


@pytest.mark.parametrize("first, second", [(-80.0, 50.0), (50.0, -80.0)])
def test_hop_excursions_pick_the_worst_in_each_window(first, second):
    from cordon import logic_bench

    trace = synthetic_trace()
    trace["error_ps"][150] = first
    trace["error_ps"][170] = second
    trace["error_ps"][420] = 120.0
    trace["error_ps"][410] = -30.0
    # outside every window, so only in the worst over the whole trace
    trace["error_ps"][900] = 300.0
    hops = logic_bench.hop_excursions(trace, 10, 100)
    assert [(hop["cycle"], hop["up"]) for hop in hops] == [(100, False), (400, True)]
    assert hops[0]["worst_ps"] == -80.0
    assert hops[1]["worst_ps"] == 120.0
    assert logic_bench.worst_of(hops) == 120.0
    assert logic_bench.worst_of([hops[0]]) == -80.0
    assert logic_bench.worst_error(trace["error_ps"]) == 300.0


def test_hop_excursions_window_edges_and_state():
    from cordon import logic_bench

    trace = synthetic_trace()
    # the window runs from the hop's own cycle to window - 1 cycles after it
    trace["error_ps"][99] = 900.0
    trace["error_ps"][100] = 60.0
    trace["error_ps"][200] = -700.0
    hops = logic_bench.hop_excursions(trace, 10, 100)
    assert hops[0]["worst_ps"] == 60.0
    # a band change outside tracking, or before the start, is no hop
    trace["state"][400] = 1
    assert [hop["cycle"] for hop in logic_bench.hop_excursions(trace, 10, 100)] == [100]
    assert logic_bench.hop_excursions(trace, 150, 100) == []


def test_hop_excursions_missing_edge_or_input_fails():
    import math

    from cordon import logic_bench
    from cordon.model_sv import ModelError

    trace = synthetic_trace()
    trace["error_ps"][130] = float("nan")
    hops = logic_bench.hop_excursions(trace, 10, 100)
    assert math.isnan(hops[0]["worst_ps"])
    assert hops[1]["worst_ps"] == -8.0
    assert math.isnan(logic_bench.worst_of(hops))
    assert math.isnan(logic_bench.worst_of([]))
    with pytest.raises(ModelError):
        logic_bench.worst_error([])
    del trace["state"]
    with pytest.raises(KeyError):
        logic_bench.hop_excursions(trace, 10, 100)


def test_cold_scale_leaves_equal_margins():
    import copy

    from cordon import logic_bench, model_sv
    from cordon.model_sv import ModelError

    params = {"reference_hz": 50e6,
              "ring": {"codes": [0, 512, 1023],
                       "frequency_hz": [[600e6 + 75e6 * band, 660e6 + 75e6 * band, 710e6 + 75e6 * band]
                                        for band in range(8)]}}
    scale, spread = logic_bench.cold_scale(params)
    top = scale * model_sv.ring_hz(params, 7, 991)
    bottom = logic_bench.HEAT * scale * model_sv.ring_hz(params, 0, 32)
    # 1.0 GHz cold in band 7 and 800 MHz hot in band 0 share the margin
    assert top / 1e9 == pytest.approx(800e6 / bottom)
    assert top > 1e9 and bottom < 800e6
    assert scale == pytest.approx(0.8735, abs=1e-3)
    assert spread == pytest.approx((top / 1e9) ** 2)
    narrow = copy.deepcopy(params)
    narrow["ring"]["frequency_hz"] = [[660e6 + 30e6 * band + offset for offset in (0, 10e6, 20e6)]
                                      for band in range(8)]
    with pytest.raises(ModelError, match="cold scale"):
        logic_bench.cold_scale(narrow)


def test_drift_cycles_ask_for_the_stated_share():
    from cordon import logic_bench, model_sv

    params = {"reference_hz": 50e6, "vprop_gain_hz_per_v": 5e8, "dac_lsb_hz": 1e5, "r_ohm": 12e3,
              "pump_unit_a": 1.25e-6,
              "ring": {"codes": [0, 1023],
                       "frequency_hz": [[700e6 + 70e6 * band, 700e6 + 70e6 * band + 102.3e6 * (1 + band / 10)]
                                        for band in range(8)]}}
    cycles, codes = logic_bench.drift_cycles(params, 20)
    # band 0 is the shallowest at 100 kHz a code
    assert codes == pytest.approx(1e9 / 1e5 * (1 - 1 / logic_bench.HEAT))
    presets = model_sv.nominal_presets(params, 20)
    step = (4 + presets["m"]) * 2.0 ** -presets["k"]
    assert codes / cycles == pytest.approx(logic_bench.DRIFT_SHARE * step, rel=1e-4)
