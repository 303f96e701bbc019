import re

import numpy as np
import pytest

from cordon import loop, spice


def test_control_levels_thermometer_and_lsbs():
    levels = loop.control_levels(856, 3, 17, 2, [1, 0, 1, 1, 1])
    named = dict(zip(loop.CONTROLS, levels))
    assert len(levels) == len(loop.CONTROLS)
    # 856 = 26 * 32 + 24
    assert [named[f"u{cell}"] for cell in range(1, 32)] == [1] * 26 + [0] * 5
    assert [named[f"b{bit}"] for bit in range(4, -1, -1)] == [1, 1, 0, 0, 0]
    assert [named["band2"], named["band1"], named["band0"]] == [0, 1, 1]
    assert named["bias_fast"] == 0 and named["en_pump"] == 1


def test_control_levels_ends_of_the_range():
    low = dict(zip(loop.CONTROLS, loop.control_levels(31, 0, 0, 0, [1, 0, 1, 1, 1])))
    high = dict(zip(loop.CONTROLS, loop.control_levels(1023, 7, 63, 2, [1, 0, 1, 1, 1])))
    assert all(low[f"u{cell}"] == 0 for cell in range(1, 32))
    assert all(low[f"b{bit}"] == 1 for bit in range(5))
    assert all(high[f"u{cell}"] == 1 for cell in range(1, 32))


def test_logic_outputs_follow_the_wrapper_ports():
    text = (spice.ROOT / "rtl" / "pll_logic_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"output\s+logic\s+\[(\d+):0\]", text)]
    assert widths == [27, 6, 31]
    assert len(loop.LOGIC_OUTPUTS) == sum(widths)
    # dout_high carries bias_fast on its top bit, then the binary lines
    assert loop.LOGIC_OUTPUTS[27:33] == ["bias_fast", "b4", "b3", "b2", "b1", "b0"]
    assert loop.LOGIC_OUTPUTS[33] == "u31" and loop.LOGIC_OUTPUTS[-1] == "u1"


def test_switching_controls_near_a_group_boundary():
    # 845 = 26 * 32 + 13: the span 829 to 861 crosses into group 26 only
    assert loop.switching_controls(845) == ["u26", "b4", "b3", "b2", "b1", "b0"]
    # 524 = 16 * 32 + 12: 508 to 540 crosses into group 16
    assert loop.switching_controls(524) == ["u16", "b4", "b3", "b2", "b1", "b0"]
    # 560 = 17 * 32 + 16: 544 to 576 reaches group 18 at 576
    assert loop.switching_controls(560) == ["u18", "b4", "b3", "b2", "b1", "b0"]
    # 560 is in group 17, whose line is high from 544 to 576, so u17 holds still
    assert "u17" not in loop.switching_controls(560)
    assert loop.switching_controls(8) == ["b4", "b3", "b2", "b1", "b0"]
    assert loop.switching_controls(1020) == ["b4", "b3", "b2", "b1", "b0"]


def test_logic_include_drives_the_switching_controls_and_ties_the_rest():
    text = loop.logic_include(845)
    driven = loop.switching_controls(845)
    for name in loop.CONTROLS:
        if name in driven:
            assert f"xd_{name} n_{name} 0 0 vddd vddd {name} sky130_fd_sc_hd__inv_1" in text
            assert f"rout_{name} b_{name} n_{name} 20k" in text
            assert f"ainv_{name} {name}_d {name}_n inverter" in text
        else:
            assert f"xd_{name} " not in text
            assert f"rout_{name} b_{name} {name} 20k" in text
            assert f"ainv_{name} " not in text
    bridge = next(line for line in text.splitlines() if line.startswith("abridge_out"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", bridge)
    assert len(inputs.split()) == len(outputs.split()) == len(loop.CONTROLS)
    for source, target in zip(inputs.split(), outputs.split()):
        name = target[2:]
        assert source == (f"{name}_n" if name in driven else f"{name}_d")


def test_initial_levels_follow_the_driver_or_the_line(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.subprocess, "run", lambda *args, **kwargs: None)
    codes = {"band": 3, "pump": 17, "m": 2, "k": 9}
    text = loop.logic_controls(tmp_path, 1.8, codes, 845 << 8)
    # band 3 holds band1 high with no driver; b4 of 845 (01101 in the low bits) is low behind an inverter
    assert ".ic v(band1)=1.8" in text and ".ic v(band2)=0" in text
    assert ".ic v(n_b4)=1.8" in text and ".ic v(n_b0)=0" in text
    # u26 switches and is high at 845, u27 holds low
    assert ".ic v(n_u26)=0" in text and ".ic v(u27)=0" in text
    assert (tmp_path / "logic.inc").exists()


def test_settle_controls_hold_the_preset_on_the_lines_that_the_deck_uses(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.subprocess, "run", lambda *args, **kwargs: None)
    codes = {"band": 3, "pump": 17, "m": 2, "k": 9}
    text = loop.settle_controls(tmp_path, 1.8, codes, (845 << 8) + 40)
    include = (tmp_path / "logic.inc").read_text()
    # 845 = 1101001101
    assert ".ic v(code9)=1.8" in text and ".ic v(code8)=1.8" in text and ".ic v(code7)=0" in text
    assert ".ic v(code1)=0" in text and ".ic v(code0)=1.8" in text
    assert ".ic v(band1)=1.8" in text and ".ic v(band2)=0" in text
    assert ".ic v(en_pump)=1.8" in text and ".ic v(bias_fast)=0" in text
    # pump code 17 = 010001
    assert ".ic v(trim4)=1.8" in text and ".ic v(trim0)=1.8" in text and ".ic v(trim5)=0" in text
    assert ".param resume_level=1.8" in text
    bridge = next(line for line in include.splitlines() if line.startswith("abridge_out"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", bridge)
    assert inputs.split() == [f"{name}_d" for name in loop.SETTLE_CONTROLS]
    assert outputs.split() == [f"b_{name}" for name in loop.SETTLE_CONTROLS]
    for name in loop.SETTLE_CONTROLS:
        assert f"rout_{name} b_{name} {name} 20k" in include
        assert (f"cline_{name} {name} 0 5f" in include) == name.startswith(("band", "code"))
    assert "u31" not in include.split("alogic")[0] and "xd_" not in include


def pwl_pairs(text):
    numbers = [float(value) for value in re.findall(r"[-\d.]+e[-+]\d+ [-\d.]+", text.replace("\n+", " ")) for value in value.split()]
    return numbers[0::2], numbers[1::2]


def test_reference_corners_leave_the_edges_where_they_were():
    edges = [1e-9, 21e-9, 41e-9]
    plain = pwl_pairs(loop.reference_source(1.8, edges, 50e-9))
    corners = loop.step_corners(edges, [True, False, False])
    gridded = pwl_pairs(loop.reference_source(1.8, edges, 50e-9, corners=corners))
    assert len(gridded[0]) > len(plain[0]) + 40
    fine = np.linspace(0, 50e-9, 200001)
    assert np.interp(fine, *gridded) == pytest.approx(np.interp(fine, *plain), abs=1e-9)
    times = np.array(gridded[0])
    assert np.all(np.diff(times) > 0) and times[-1] < 50e-9


def test_step_corners_are_wide_where_asked_and_quiet_at_the_start():
    corners = loop.step_corners([0.43e-9, 20.43e-9, 40.43e-9], [True, False, True])
    assert corners.min() >= loop.SETTLE_QUIET
    second = corners[(corners > 10e-9) & (corners < 30e-9)] - 20.43e-9
    third = corners[corners > 30e-9] - 40.43e-9
    assert second.min() == pytest.approx(loop.SETTLE_NARROW[0]) and second.max() <= loop.SETTLE_NARROW[1] + 1e-15
    assert third.min() == pytest.approx(loop.SETTLE_WIDE[0]) and third.max() <= loop.SETTLE_WIDE[1] + 1e-15
    assert np.diff(third) == pytest.approx(np.full(third.size - 1, loop.SETTLE_GRID_STEP))
