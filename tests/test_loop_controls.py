import re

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


def test_logic_include_drives_every_control():
    text = loop.logic_include()
    for name in loop.CONTROLS:
        assert f"xd_{name} n_{name} " in text
        assert f"rout_{name} b_{name} n_{name} 20k" in text
