"""Lock transient of the transistor loop: REF-to-FB error, control voltage and integral code against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cordon import measure, spice  # noqa: E402
from cordon.loop import REFERENCE  # noqa: E402


def main(run, picture):
    found = sorted(Path(run).rglob("loop_waves.txt"))
    if not found:
        raise SystemExit(f"no loop_waves.txt under {run}: run the loop bench first")
    waves = spice.read_waves(found[0])
    time = waves["time"]
    vdd = float(np.max(waves["v(ref)"]))
    reference = measure.crossings(time, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    ref_times, errors = measure.phase_errors(reference, feedback, 1 / REFERENCE)
    code = sum((np.interp(ref_times, time, waves[f"v(code{bit})"]) > vdd / 2).astype(int) << bit for bit in range(10))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(ref_times * 1e6, errors * 1e12, ".-", markersize=3)
    axes[0].set_ylabel("FB - REF (ps)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[1].plot(time * 1e6, (waves["v(xtop.vprop)"] - waves["v(xtop.vref)"]) * 1e3, linewidth=0.5)
    axes[1].set_ylabel("VPROP - VREF (mV)")
    axes[2].step(ref_times * 1e6, code, where="post")
    axes[2].set_ylabel("integral code")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(f"transistor loop, {found[0].parent.name}, N = 20")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
