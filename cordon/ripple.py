"""Supply-ripple jitter of CLK_OUT, run after the ripple bench's deck in its run folder.

Prints dj_pp_ps, the peak-to-peak time-interval error of the rising edges once the
mean period is removed, over whole ripple periods after the settling time."""

import os
import sys
from pathlib import Path

import numpy as np

from cordon import measure, spice

RIPPLE = 10e6
PERIODS = 2
SETTLE = 50e-9
WAVES = {"dj_pp_ps": "ripple.txt"}


def edges_after(time, value, settle=SETTLE):
    """Rising mid-swing crossings after the settling time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError(f"the run ends before {settle * 1e9:.0f} ns of settling")
    level = (np.max(value[late]) + np.min(value[late])) / 2
    edges = measure.crossings(time, value, level)
    return edges[edges >= settle]


def jitter_pp(edges, ripple=RIPPLE, periods=PERIODS):
    """Peak-to-peak time-interval error over the first whole ripple periods of the edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges after settling")
    window = periods / ripple
    if edges[-1] - edges[0] < window:
        raise measure.MeasureError(f"the edges span {(edges[-1] - edges[0]) * 1e9:.1f} ns, "
                                   f"{periods} ripple periods need {window * 1e9:.1f} ns")
    edges = edges[edges <= edges[0] + window]
    error, period = measure.time_interval_error(edges)
    return float(np.ptp(error)), period


def figures(folder, waves=WAVES):
    result = {}
    for name, file in waves.items():
        data = spice.read_waves(Path(folder) / file)
        if "time" not in data or "v(clk_out)" not in data:
            raise measure.MeasureError(f"{file} lacks time or v(clk_out)")
        spread, period = jitter_pp(edges_after(data["time"], data["v(clk_out)"]))
        result[name] = spread * 1e12
        result[name.replace("dj", "f_out", 1).replace("_pp_ps", "_mhz")] = 1e-6 / period
    return result


def main(arguments):
    folder = Path(arguments[0]) if arguments and "=" not in arguments[0] else Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = dict(argument.split("=", 1) for argument in arguments if "=" in argument) or WAVES
    try:
        values = figures(folder, waves)
    except (measure.MeasureError, spice.SimulationError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
