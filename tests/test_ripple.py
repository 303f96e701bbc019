import math

import numpy as np
import pytest

from cordon import measure, ripple, spice

PERIOD = 1e-9
AMPLITUDE = 20e-12


def rippled_edges(count=800, amplitude=AMPLITUDE, start=0.0, centre=None):
    """Edges with a sinusoidal error that is even about the centre of the measured window.

    A ramp-free error there leaves the fitted line untouched, so its peak-to-peak is exactly 2 * amplitude."""
    index = np.arange(count)
    nominal = start + index * PERIOD
    if centre is None:
        centre = start + ripple.PERIODS / ripple.RIPPLE / 2
    return nominal + amplitude * np.cos(2 * math.pi * ripple.RIPPLE * (nominal - centre))


def clock(edges, vdd=1.8, ramp=100e-12, points=50):
    """A clock with the given rising edges (mid-swing) and half-period highs, sampled finely."""
    time = np.arange(0, edges[-1] + PERIOD, PERIOD / points)
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / ramp + 0.5, 0, 1)
        value = np.maximum(value, vdd * (rise - fall))
    return time, value


def write_waves(path, time, value):
    with open(path, "w") as handle:
        handle.write("time v(clk_out)\n")
        np.savetxt(handle, np.column_stack([time, value]))


def test_known_sinusoidal_error():
    spread, period = ripple.jitter_pp(rippled_edges())
    assert spread == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_spread_follows_amplitude():
    small, _ = ripple.jitter_pp(rippled_edges(amplitude=10e-12))
    large, _ = ripple.jitter_pp(rippled_edges(amplitude=40e-12))
    assert large / small == pytest.approx(4, rel=0.02)


def test_no_ripple_gives_no_error():
    spread, _ = ripple.jitter_pp(rippled_edges(amplitude=0))
    assert spread < 1e-15


def test_run_too_short_fails():
    with pytest.raises(measure.MeasureError):
        ripple.jitter_pp(rippled_edges(count=int(ripple.PERIODS / ripple.RIPPLE / PERIOD) - 20))
    with pytest.raises(measure.MeasureError):
        ripple.jitter_pp([1e-9, 2e-9])


def test_edges_before_settling_are_dropped():
    edges = rippled_edges(count=700, start=0.5e-9)
    time, value = clock(edges)
    found = ripple.edges_after(time, value)
    assert found[0] >= ripple.SETTLE
    assert found[0] - ripple.SETTLE < PERIOD
    assert found == pytest.approx(edges[edges >= ripple.SETTLE], abs=1e-13)


def test_waveform_file(tmp_path):
    first = ripple.SETTLE + 0.5e-9
    edges = rippled_edges(count=700, start=0.5e-9, centre=first + ripple.PERIODS / ripple.RIPPLE / 2)
    time, value = clock(edges)
    write_waves(tmp_path / "ripple.txt", time, value)
    values = ripple.figures(tmp_path)
    assert values["dj_pp_ps"] == pytest.approx(40, rel=0.02)
    assert values["f_out_mhz"] == pytest.approx(1000, rel=1e-3)
    assert ripple.main([str(tmp_path)]) == 0


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert ripple.main([str(tmp_path)]) == 1
    (tmp_path / "ripple.txt").write_text("time v(clk_out)\n0 0\n1e-9 oops\n")
    assert ripple.main([str(tmp_path)]) == 1
    (tmp_path / "ripple.txt").write_text("time v(ck)\n0 0\n1e-9 1\n2e-9 0\n")
    assert ripple.main([str(tmp_path)]) == 1
    with pytest.raises(spice.SimulationError):
        ripple.figures(tmp_path / "absent")
    assert "dj_pp_ps" not in capsys.readouterr().out
