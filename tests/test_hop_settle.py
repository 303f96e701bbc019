import numpy as np
import pytest

from cordon import hop_settle, measure, spice

VDD = 1.8
SAMPLE = 50e-12
HOP = 300e-9
BYPASS = 180e-9
EDGE = 30e-12
STOP = HOP + 5.01e-6
BELOW = 3

# band 3 runs 118 kHz an LSB and band 4 125 kHz, so a swapped band shows as a 6 % error
LSB = {"down": 118e3, "up": 125e3}
TOP_FREQUENCY = 1000.0e6
UP_STATIC = 1000.4e6
DOWN_STATIC = TOP_FREQUENCY - 264 * LSB["down"]
DOWN_ORIGIN = UP_STATIC - 264 * LSB["up"]


def window_error(error, tau, start, stop):
    """Mean of error * exp(-t / tau) over [start, stop], t from the hop."""
    return error * tau / (stop - start) * (np.exp(-start / tau) - np.exp(-stop / tau))


def first_window_error(error, tau):
    release = BYPASS + EDGE / 2
    return window_error(error, tau, release, release + hop_settle.WINDOW)


def sine_clock(phase):
    return VDD * (0.5 - 0.5 * np.cos(2 * np.pi * phase))


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def hop_run(origin, static, error, tau, gate_step=-5e-3):
    """A clock at origin until the hop, then at static plus error decaying with tau, with FAST and the gate line."""
    time = np.arange(0, STOP, SAMPLE)
    after = np.clip(time - HOP, 0, None)
    phase = origin * np.minimum(time, HOP) + static * after + error * tau * (1 - np.exp(-after / tau))
    rise = np.clip((time - HOP) / EDGE, 0, 1)
    fall = np.clip((time - HOP - BYPASS) / EDGE, 0, 1)
    # a spike at the hop's edge, which the window means must leave out
    spike = 20e-3 * ((time >= HOP) & (time < HOP + 2e-9))
    gate = 0.53 + spike + gate_step * (time >= HOP) * np.exp(-after / 1e-6)
    return {"time": time, "v(ck)": sine_clock(phase), "v(fast)": VDD * (rise - fall), "v(xring.vbpg)": gate}


def static_run(frequency, band, code, stop=400e-9):
    time = np.arange(0, stop, SAMPLE)
    columns = {"time": time, "v(ck)": sine_clock(frequency * time)}
    for bit, name in zip((4, 2, 1), hop_settle.BAND_LINES):
        columns[name] = np.full_like(time, VDD * bool(band & bit))
    for bit, name in zip(range(9, -1, -1), hop_settle.CODE_LINES):
        columns[name] = np.full_like(time, VDD * bool(code & (1 << bit)))
    return columns


def write_case(folder, up_lsbs, up_tau, down_lsbs, down_tau, below=BELOW):
    """Up hop fast by up_lsbs at the hop, down hop slow by down_lsbs, each in its destination band's LSBs."""
    write_waves(folder / "hop_up.txt", hop_run(TOP_FREQUENCY, UP_STATIC, up_lsbs * LSB["up"], up_tau))
    write_waves(folder / "hop_down.txt", hop_run(DOWN_ORIGIN, DOWN_STATIC, -down_lsbs * LSB["down"], down_tau))
    write_waves(folder / "static_up.txt", static_run(UP_STATIC, below + 1, 296))
    write_waves(folder / "static_down.txt", static_run(DOWN_STATIC, below, 727))


def test_decay_time_of_an_exponential():
    centres = 0.23e-6 + 0.1e-6 * np.arange(48)
    for tau in (0.4e-6, 2e-6, 7e-6):
        assert hop_settle.decay_time(centres, 3e6 * np.exp(-centres / tau)) == pytest.approx(tau, rel=1e-4)
        assert hop_settle.decay_time(centres, -3e6 * np.exp(-centres / tau)) == pytest.approx(tau, rel=1e-4)


def test_decay_fit_starts_at_the_largest_error():
    centres = 0.23e-6 + 0.1e-6 * np.arange(48)
    errors = 8e6 * np.exp(-(centres - 0.63e-6) / 1.5e-6)
    errors[:4] = [-2e6, 1e6, 4e6, 7e6]
    assert hop_settle.decay_time(centres, errors) == pytest.approx(1.5e-6, rel=1e-4)


def test_decay_needs_windows_after_the_peak():
    centres = 0.23e-6 + 0.1e-6 * np.arange(10)
    with pytest.raises(measure.MeasureError):
        hop_settle.decay_time(centres, np.linspace(1e6, 5e6, 10))


def test_window_frequency():
    edges = 1e-9 * np.arange(200) + 0.3e-9
    assert hop_settle.window_frequency(edges, 50e-9, 150e-9) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        hop_settle.window_frequency(edges, 300e-9, 400e-9)


def test_bypass_edges():
    run = hop_run(TOP_FREQUENCY, UP_STATIC, 0, 1e-6)
    hop, release = hop_settle.bypass(run["time"], run["v(fast)"])
    assert hop == pytest.approx(HOP + EDGE / 2, abs=SAMPLE / 2)
    assert release - hop == pytest.approx(BYPASS, abs=SAMPLE / 2)
    with pytest.raises(measure.MeasureError):
        hop_settle.bypass(run["time"], np.zeros_like(run["time"]))


def test_settling_error_and_sign():
    up = hop_run(TOP_FREQUENCY, UP_STATIC, 100 * LSB["up"], 2e-6)
    edges = hop_settle.rising_edges(up["time"], up["v(ck)"])
    hop, release = hop_settle.bypass(up["time"], up["v(fast)"])
    centres, errors = hop_settle.settling(edges, hop, release, UP_STATIC)
    assert centres.size == 48
    assert centres[-1] + hop_settle.WINDOW / 2 <= hop_settle.SPAN
    assert errors[0] == pytest.approx(first_window_error(100 * LSB["up"], 2e-6), rel=0.01)
    assert errors[0] > 0
    assert errors[-1] == pytest.approx(window_error(100 * LSB["up"], 2e-6, centres[-1] - 50e-9, centres[-1] + 50e-9),
                                       rel=0.02)


def test_short_run_fails():
    up = hop_run(TOP_FREQUENCY, UP_STATIC, 100 * LSB["up"], 2e-6)
    keep = up["time"] < HOP + 3e-6
    edges = hop_settle.rising_edges(up["time"][keep], up["v(ck)"][keep])
    with pytest.raises(measure.MeasureError):
        hop_settle.settling(edges, HOP, HOP + BYPASS, UP_STATIC)


@pytest.mark.parametrize("up_lsbs, down_lsbs, worse", [(100, 60, "up"), (40, 80, "down")])
def test_figures_pick_the_worse_direction(tmp_path, up_lsbs, down_lsbs, worse):
    write_case(tmp_path, up_lsbs, 2e-6, down_lsbs, 0.8e-6)
    values = hop_settle.figures(tmp_path)

    assert values["hop_lower_band"] == BELOW
    assert values["hop_up_lsb_hz"] == pytest.approx(LSB["up"], rel=1e-3)
    assert values["hop_down_lsb_hz"] == pytest.approx(LSB["down"], rel=1e-3)
    assert values["hop_up_static_mhz"] == pytest.approx(UP_STATIC / 1e6, rel=2e-6)
    assert values["hop_down_static_mhz"] == pytest.approx(DOWN_STATIC / 1e6, rel=2e-6)

    up_first = first_window_error(up_lsbs * LSB["up"], 2e-6)
    down_first = first_window_error(-down_lsbs * LSB["down"], 0.8e-6)
    assert values["hop_up_error_hz"] == pytest.approx(up_first, rel=0.01)
    assert values["hop_down_error_hz"] == pytest.approx(down_first, rel=0.01)
    assert values["hop_up_settle_lsb"] == pytest.approx(up_first / LSB["up"], rel=0.01)
    assert values["hop_down_settle_lsb"] == pytest.approx(-down_first / LSB["down"], rel=0.01)
    assert values["hop_up_tau_s"] == pytest.approx(2e-6, rel=0.02)
    assert values["hop_down_tau_s"] == pytest.approx(0.8e-6, rel=0.02)
    assert values["hop_settle_lsb"] == values[f"hop_{worse}_settle_lsb"]
    release = BYPASS + EDGE / 2
    assert values["hop_up_vbpg_mv"] == pytest.approx(window_error(-5, 1e-6, release, release + hop_settle.WINDOW), rel=0.01)


def test_main_prints_the_figures(tmp_path, capsys):
    write_case(tmp_path, 100, 2e-6, 60, 0.8e-6)
    assert hop_settle.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hop_settle_lsb"]) == pytest.approx(first_window_error(100, 2e-6), rel=0.01)


def test_static_run_at_the_wrong_setting_fails(tmp_path):
    write_case(tmp_path, 100, 2e-6, 60, 0.8e-6)
    write_waves(tmp_path / "static_up.txt", static_run(UP_STATIC, BELOW + 1, 297))
    with pytest.raises(measure.MeasureError):
        hop_settle.figures(tmp_path)
    write_waves(tmp_path / "static_up.txt", static_run(UP_STATIC, BELOW, 296))
    with pytest.raises(measure.MeasureError):
        hop_settle.figures(tmp_path)


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    write_case(tmp_path, 100, 2e-6, 60, 0.8e-6)
    (tmp_path / "hop_down.txt").unlink()
    assert hop_settle.main([str(tmp_path)]) == 1
    with pytest.raises(spice.SimulationError):
        hop_settle.figures(tmp_path)

    (tmp_path / "hop_down.txt").write_text("time v(ck) v(fast) v(xring.vbpg)\n0 0 0 0.53\n1e-9 oops 0 0.53\n")
    assert hop_settle.main([str(tmp_path)]) == 1

    run = hop_run(DOWN_ORIGIN, DOWN_STATIC, -60 * LSB["down"], 0.8e-6)
    del run["v(fast)"]
    write_waves(tmp_path / "hop_down.txt", run)
    assert hop_settle.main([str(tmp_path)]) == 1
    assert "hop_settle_lsb" not in capsys.readouterr().out
