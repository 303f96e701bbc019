import subprocess
import sys

import pytest

from cordon import spice


def test_cpu_limit_stops_a_spinning_child():
    done = subprocess.run([sys.executable, "-c", "while True: pass"], preexec_fn=spice.cpu_limit(1))
    assert spice.past_cpu_limit(done.returncode)


def test_cpu_limit_leaves_a_short_child_alone():
    done = subprocess.run([sys.executable, "-c", "print(sum(range(1000)))"], capture_output=True, text=True,
                          preexec_fn=spice.cpu_limit(30))
    assert done.returncode == 0 and not spice.past_cpu_limit(done.returncode)
    assert done.stdout.strip() == "499500"


def test_a_failing_child_is_not_taken_for_the_limit():
    done = subprocess.run([sys.executable, "-c", "raise SystemExit(3)"], preexec_fn=spice.cpu_limit(30))
    assert done.returncode == 3 and not spice.past_cpu_limit(done.returncode)


@pytest.mark.parametrize("seconds", [0, -5])
def test_cpu_limit_rejects_a_limit_that_is_no_limit(seconds):
    with pytest.raises(ValueError):
        spice.cpu_limit(seconds)


def test_a_deck_past_its_cpu_limit_fails(tmp_path):
    deck = tmp_path / "spin.sp"
    deck.write_text("spin\nr1 a 0 1k\nv1 a 0 pulse(0 1 0 1p 1p 1n 2n)\n.control\ntran 1p 1\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="CPU seconds"):
        spice.run(deck, tmp_path, cpu_seconds=1)
