"""Block parameters of the loop at one corner, measured on the block benches, for the model and the budget."""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cordon import spice

BENCHES = ["osc", "char_ring", "char_pump", "vi", "dac", "pfd", "bbpd"]
PRINTED = re.compile(r"(?m)^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VPROP_STEP = 0.03
TRIM_CODES = 64
# against a hung run, several times each bench's CPU seconds on a loaded machine
CPU_S = {"osc": 3600, "char_ring": 3600, "char_pump": 3600, "vi": 3600, "dac": 3600, "pfd": 3600, "bbpd": 3600}


def printed(text):
    """Every "name = number" line of a log; the last value of a name wins."""
    return {name: float(value) for name, value in PRINTED.findall(text)}


def run_bench(corner, folder, name):
    run_folder = Path(folder) / "blocks" / name
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = spice.compose(corner, spice.ROOT / "bench" / f"{name}.sp", run_folder)
    text, cpu, _, _ = spice.run(deck, run_folder, cpu_seconds=CPU_S[name], memo=True)
    return printed(text), cpu


def need(figures, bench, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise spice.SimulationError(f"the {bench} bench printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def ring_table(osc, mid):
    """CLK_OUT frequency at integral codes 0 and 1023 in each band, from the oscillator bench."""
    rows = [need(osc, "osc", f"f_b{band}_lo_mhz", f"f_b{band}_hi_mhz") for band in range(8)]
    return {"codes": [0, 1023], "frequency_hz": [[low * 1e6, high * 1e6] for low, high in rows],
            "band4_code512_hz": mid}


def assemble(corner, figures):
    osc, ring, pump, vi, dac, pfd, bbpd = (figures[name] for name in BENCHES)
    mid, up, down = need(ring, "char_ring", "f_dv0_hz", "f_dv1_hz", "f_dv2_hz")
    i0, gm, imax, imin, pole = need(vi, "vi", "i0_ua", "gm_ma_v", "imax_ua", "imin_ua", "pole_mhz")
    gm_a = gm * 1e-3
    table = ring_table(osc, mid)
    band4 = table["frequency_hz"][4]
    return {
        "corner": corner.name,
        "vdd": corner.vdd,
        "reference_hz": 50e6,
        "ring": table,
        "vprop_gain_hz_per_v": (up - down) / (2 * VPROP_STEP),
        "vprop_range_v": [(imin - i0) * 1e-6 / gm_a, (imax - i0) * 1e-6 / gm_a],
        "vi_gm_a_per_v": gm_a,
        "vi_rest_a": i0 * 1e-6,
        "dac_lsb_a": need(dac, "dac", "i_lsb_na")[0] * 1e-9,
        "dac_lsb_hz": (band4[1] - band4[0]) / 1023,
        "pump_up_a": [need(pump, "char_pump", f"pump_c{code}_up_a")[0] for code in range(TRIM_CODES)],
        "pump_down_a": [need(pump, "char_pump", f"pump_c{code}_down_a")[0] for code in range(TRIM_CODES)],
        "r_ohm": need(pump, "char_pump", "r_ohm")[0],
        "c2_f": need(pump, "char_pump", "c2_f")[0],
        # the bench's offset is the FB lag at which the decisions balance, the model's the FB lead
        "bbpd_offset_s": -need(bbpd, "bbpd", "offset_ps")[0] * 1e-12,
        "bbpd_hysteresis_s": need(bbpd, "bbpd", "hysteresis_ps")[0] * 1e-12,
        "pfd_reset_s": need(pfd, "pfd", "reset_ps")[0] * 1e-12,
        "mirror_pole_hz": pole * 1e6,
        "supply_pole_hz": need(ring, "char_ring", *(f"supply_pole_b{band}_hz" for band in range(8))),
        "divider_delay_s": need(ring, "char_ring", "divider_delay_s")[0],
        # The transient hop bench costs about two CPU hours a corner, so a corner's model carries no hop
        # residue. The steered band cells leave 0.2 to 0.3 MHz at tt, which the logic bench's case file carries.
        "hop_error_hz": [0.0, 0.0],
        "hop_tau_s": [1e-6, 1e-6],
    }


def characterise(corner, folder, workers=2):
    """Run the block benches at the corner and return (parameters, CPU seconds)."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(run_bench, corner, folder, name) for name in BENCHES}
        results = {name: run.result() for name, run in runs.items()}
    for name, result in results.items():
        print(f"characterise: {name} {result[1]:.1f} s of CPU", file=sys.stderr)
    params = assemble(corner, {name: result[0] for name, result in results.items()})
    params["pump_unit_a"] = (params["pump_up_a"][-1] - params["pump_up_a"][0]) / (TRIM_CODES - 1)
    params = {"source": f"block benches at {corner.name} on the schematic, written by cordon.characterise", **params}
    Path(folder, "params.json").write_text(json.dumps(params, indent=1))
    return params, sum(result[1] for result in results.values())
