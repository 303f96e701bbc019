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
