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


CELLS = """.subckt divider top out
r1 top out 1k
r2 out 0 {rb}
.ends
.subckt spare a b
r1 a b 5k
.ends
"""
DECK = """divider
.include cells.inc
.param rb=3k
v1 top 0 1
x1 top out divider
.control
op
print v(out)
wrdata out.txt v(out)
.endc
.end
"""


def write_deck(folder, cells=CELLS, deck=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.inc").write_text(cells)
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def test_memo_key_ignores_the_folder_and_unreached_cells(tmp_path):
    first = spice.memo_key(write_deck(tmp_path / "a"))
    assert spice.memo_key(write_deck(tmp_path / "b")) == first
    assert spice.memo_key(write_deck(tmp_path / "c", cells=CELLS.replace("5k", "6k"))) == first


def test_memo_key_follows_a_reached_cell_and_the_deck(tmp_path):
    first = spice.memo_key(write_deck(tmp_path / "a"))
    assert spice.memo_key(write_deck(tmp_path / "b", cells=CELLS.replace("1k", "2k"))) != first
    assert spice.memo_key(write_deck(tmp_path / "c", deck=DECK.replace("rb=3k", "rb=4k"))) != first


def test_memo_key_reads_a_cell_as_ngspice_does(tmp_path):
    first = spice.memo_key(write_deck(tmp_path / "a"))
    written = CELLS.replace("r1 top out 1k", "R1 top  out 1K $ upper leg")
    assert spice.memo_key(write_deck(tmp_path / "b", cells=written)) == first
    assert spice.memo_key(write_deck(tmp_path / "c", cells=written.replace("1K", "1.5K"))) != first
    assert spice.memo_key(write_deck(tmp_path / "d", deck=DECK.replace("print v(out)", "PRINT v(out)"))) != first


def test_memo_key_fails_on_a_missing_include(tmp_path):
    deck = write_deck(tmp_path / "a")
    (tmp_path / "a" / "cells.inc").unlink()
    with pytest.raises(spice.SimulationError, match="does not exist"):
        spice.memo_key(deck)


def test_memo_restores_a_run_without_simulating(tmp_path, monkeypatch):
    monkeypatch.setenv("CORDON_MEMO", str(tmp_path / "memo"))
    text, _, _, _ = spice.run(write_deck(tmp_path / "a"), tmp_path / "a", cpu_seconds=60, memo=True)
    assert "v(out) = 7.5" in text
    again, cpu, _, _ = spice.run(write_deck(tmp_path / "b"), tmp_path / "b", cpu_seconds=60, memo=True)
    assert cpu == 0.0 and "v(out) = 7.5" in again
    assert (tmp_path / "b" / "out.txt").read_text() == (tmp_path / "a" / "out.txt").read_text()


def test_memo_simulates_a_changed_cell_again(tmp_path, monkeypatch):
    monkeypatch.setenv("CORDON_MEMO", str(tmp_path / "memo"))
    spice.run(write_deck(tmp_path / "a"), tmp_path / "a", cpu_seconds=60, memo=True)
    text, _, _, _ = spice.run(write_deck(tmp_path / "b", cells=CELLS.replace("1k", "3k")), tmp_path / "b",
                              cpu_seconds=60, memo=True)
    assert "v(out) = 5.0" in text


def test_memo_keeps_no_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("CORDON_MEMO", str(tmp_path / "memo"))
    broken = DECK.replace("x1 top out divider", "x1 top out nosuch")
    for name in ("a", "b"):
        with pytest.raises(spice.SimulationError):
            spice.run(write_deck(tmp_path / name, deck=broken), tmp_path / name, cpu_seconds=60, memo=True)


def test_memo_runs_a_deck_once_when_two_ask_together(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setenv("CORDON_MEMO", str(tmp_path / "memo"))
    decks = [write_deck(tmp_path / name) for name in ("a", "b")]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda deck: spice.run(deck, deck.parent, cpu_seconds=60, memo=True), decks))
    assert sorted(result[1] == 0.0 for result in results) == [False, True]
