"""Phase noise at 1.0 GHz by source, from the budget's closed-loop spectra."""

import argparse
import json
from pathlib import Path
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cordon import budget  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="characterisation file of the corner")
    parser.add_argument("noise", help="noise.json written by cordon.noise at the same corner")
    parser.add_argument("picture")
    parser.add_argument("--codes", help="m, k and pump for N = 16, 18 and 20; the trim's rule if left out")
    parser.add_argument("--run", default="", help="name of the run, printed on the plot")
    options = parser.parse_args()

    params = budget.load_params(options.params)
    noise = json.loads(Path(options.noise).read_text())
    if options.codes:
        codes = json.loads(Path(options.codes).read_text())
    else:
        codes = {ratio: budget.choose_codes(params, ratio) for ratio in budget.RATIOS}
    found = budget.jitter(params, noise, codes)
    offsets = found["offsets_hz"]
    band = (offsets >= budget.JITTER_BAND[0]) & (offsets <= budget.JITTER_BAND[1])

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, level in found["ssb_dbc"].items():
        axis.semilogx(offsets[band], level[band], label=f"{name} ({found['sources_ps'][name]:.2f} ps)")
    total = 10 * np.log10(sum(10 ** (level / 10) for level in found["ssb_dbc"].values()))
    axis.semilogx(offsets[band], total[band], color="black", linewidth=1.2, linestyle="--",
                  label=f"total ({found['jitter_random_ps']:.2f} ps rms)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(np.min(total[band]) - 40, -170), np.max(total[band]) + 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    corner = params.get("corner", "")
    axis.set_title(f"closed-loop phase noise at 1.0 GHz, N = 20, {corner} {options.run}".strip(), fontsize=10)
    axis.text(0.99, 0.98, "estimate from .noise and the impulse sensitivity function (schematic)",
              transform=axis.transAxes, ha="right", va="top", fontsize=7)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main()
