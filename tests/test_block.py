import pytest

from cordon import block, spice


@pytest.mark.parametrize("arguments", [[], ["ripple"], ["osc", "dac"]])
def test_a_bench_outside_the_characterisation_is_refused(arguments, capsys):
    assert block.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert block.main(["osc"]) == 1
    assert "run this through signoff" in capsys.readouterr().err


def corner_environment(folder, monkeypatch):
    header = folder / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt pll_vi vdd vss\nr1 vdd vss 1k\n.ends\n")
    run = folder / "run"
    run.mkdir()
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(run))):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("CORDON_MEMO", str(folder / "memo"))
    return run


def test_a_deck_run_before_prints_its_log_at_no_cpu(tmp_path, monkeypatch, capsys):
    run = corner_environment(tmp_path, monkeypatch)
    key = spice.memo_key(spice.compose(spice.Corner(), spice.ROOT / "bench" / "vi.sp", run))
    kept = tmp_path / "memo" / key
    kept.mkdir(parents=True)
    (kept / "memo.json").write_text('{"deck": "vi.sp", "cpu_s": 12.5, "points": 0}')
    (kept / "vi.log").write_text("gm_ma_v = 0.731\n")
    (kept / "vi.err").write_text("")
    assert block.main(["vi"]) == 0
    out, err = capsys.readouterr()
    assert "gm_ma_v = 0.731" in out
    assert "vi: 0.0 s of CPU" in err
    assert (run / "vi.log").read_text() == "gm_ma_v = 0.731\n"


def test_another_corner_is_not_taken_from_the_store(tmp_path, monkeypatch):
    run = corner_environment(tmp_path, monkeypatch)
    key = spice.memo_key(spice.compose(spice.Corner(), spice.ROOT / "bench" / "vi.sp", run))
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n")
    assert spice.memo_key(spice.compose(spice.Corner(), spice.ROOT / "bench" / "vi.sp", run)) != key
