import os
import re
import subprocess
from pathlib import Path

import pytest

from cordon import parallel

FINGERS = """* pll_x, extracted by Magic
.subckt pll_x VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.6 ps=4.3 w=4 l=0.5
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.58 ps=4.29 w=4 l=0.5
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.6 ps=4.3 w=4 l=0.5
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X5 VDD Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 Y VSS 2e-15
.ends pll_x
"""


def joined_lines(text):
    return [line for line in text.split("\n") if line.startswith("XJ")]


def test_fingers_on_the_same_nets_become_one_line_with_their_count():
    text, read = parallel.join(FINGERS)
    lines = joined_lines(text)
    assert read == 5
    assert len(lines) == 3
    assert sum("m=3 mult=3" in line for line in lines) == 1
    assert sum(" m=" not in line for line in lines) == 2


def test_a_swapped_finger_joins_with_its_areas_swapped():
    text, _ = parallel.join(FINGERS)
    three = next(line for line in joined_lines(text) if "m=3" in line)
    words = three.split()
    assert words[1:5] == ["VSS", "A", "Y", "VSS"]
    assert "ad=0.6" in words and "as=0.58" in words


def test_other_lines_are_kept():
    text, _ = parallel.join(FINGERS)
    assert "X5 VDD Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 Y VSS 2e-15" in text
    assert text.index("XJ0") < text.index(".ends pll_x")


@pytest.mark.parametrize("broken, message", [
    (FINGERS.replace("w=4 l=0.5\nX4", "w=4 l=0.5 m=2\nX4"), "already carries m"),
    (FINGERS.replace("ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5\nX4", "ad=0.58 pd 4.29\nX4"), "not a parameter"),
    (FINGERS.replace(".ends pll_x\n", ""), "no .ends"),
    (FINGERS.replace("X1 VSS A Y", "+ X1 VSS A Y"), "continued"),
    ("* nothing\n.subckt e A\nCw0 A 0 1f\n.ends\n", "no transistor"),
])
def test_a_netlist_it_cannot_read_fails(broken, message):
    with pytest.raises(parallel.NetlistError, match=message):
        parallel.join(broken)


def test_a_missing_file_fails(tmp_path, capsys):
    assert parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def drain_current(folder, cells):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = folder / "run.sp"
    deck.write_text(f"""fingers against the joined line
.lib {library} tt
{cells}
vdd vdd 0 1.8
va a 0 0.9
vy y 0 0.9
x1 vdd 0 a y pll_x
.control
op
print i(vy)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"i\(vy\)\s*=\s*(\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


def test_the_joined_netlist_draws_the_fingers_current(tmp_path):
    fingers = drain_current(tmp_path, FINGERS.replace("X5 VDD Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""))
    text, _ = parallel.join(FINGERS.replace("X5 VDD Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""))
    joined = drain_current(tmp_path, text)
    assert abs(fingers) > 1e-4
    assert joined == pytest.approx(fingers, rel=1e-6)
