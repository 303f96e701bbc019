import pytest

from cordon import block, model_sv, spice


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


def kept_osc_run(folder, run, log):
    key = spice.memo_key(spice.compose(spice.Corner(), spice.ROOT / "bench" / "osc.sp", run))
    kept = folder / "memo" / key
    kept.mkdir(parents=True)
    (kept / "memo.json").write_text('{"deck": "osc.sp", "cpu_s": 90.0, "points": 0}')
    (kept / "osc.log").write_text(log)
    (kept / "osc.err").write_text("")


OSC_LOG = "".join(f"f_b{band}_lo_mhz = {600 + 90 * band}\nf_b{band}_hi_mhz = {720 + 90 * band}\n" for band in range(8))


def test_the_osc_bench_prints_the_cold_start_after_its_log(tmp_path, monkeypatch, capsys):
    run = corner_environment(tmp_path, monkeypatch)
    kept_osc_run(tmp_path, run, OSC_LOG)
    times = {16: 40.0, 18: 38.5, 20: 120.0}

    def cold_start(params, ratio, phase, seed, folder, name=None):
        assert (phase, seed) == (0.0, 1)
        assert params["ring"]["frequency_hz"][4] == [960e6, 1080e6]
        return {"locked": True, "cal_fail": False, "lock_us": times[ratio], "band": 0, "preset": 500}

    monkeypatch.setattr(model_sv, "cold_start", cold_start)
    assert block.main(["osc"]) == 0
    out, err = capsys.readouterr()
    assert out.index("f_b7_hi_mhz = 1350") < out.index("cold_start_failures = 1")
    assert "cold_start_n18_lock_us = 38.50" in out and "cold_start_lock_us = 120.00" in out
    assert "ring_start:" in err and (run / "ring_start" / "params.json").exists()


def test_the_osc_bench_fails_without_a_band_figure(tmp_path, monkeypatch, capsys):
    run = corner_environment(tmp_path, monkeypatch)
    kept_osc_run(tmp_path, run, OSC_LOG.replace("f_b6_lo_mhz = 1140\n", ""))
    assert block.main(["osc"]) == 1
    out, err = capsys.readouterr()
    assert "f_b6_lo_mhz" in err and "cold_start" not in out


def test_the_osc_bench_fails_on_a_model_error(tmp_path, monkeypatch, capsys):
    run = corner_environment(tmp_path, monkeypatch)
    kept_osc_run(tmp_path, run, OSC_LOG)

    def broken(*arguments, **options):
        raise model_sv.ModelError("verilator is not on PATH")

    monkeypatch.setattr(model_sv, "cold_start", broken)
    assert block.main(["osc"]) == 1
    assert "verilator is not on PATH" in capsys.readouterr().err
