#!/usr/bin/env python3
"""Runs each block's shortest bench at the corner crossings and writes doc/crossings.md."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
FOLDER = Path("build/crossings")
DOC = Path("doc/crossings.md")
RUN_MINUTES = 30


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


CROSSINGS = [
    Crossing("ss_cold", "ss", 1.71, -40, "", "", "slow devices, cold, low supply"),
    Crossing("ff_hot_low", "ff", 1.71, 125, "", "", "fast devices, hot, low supply"),
    Crossing("ss_rc_low", "ss", 1.71, 125, "low", "low", "slow devices with low resistance and capacitance, hot, low supply"),
    Crossing("ff_rc_high", "ff", 1.89, -40, "high", "high", "fast devices with high resistance and capacitance, cold, high supply"),
]

BENCHES = ["bias", "pfd", "cp", "bbpd", "dac", "vi", "ring", "div", "outbuf", "osc"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter", re.I | re.M)


class GarbledOutput(ValueError):
    pass


def parse_figures(text):
    """Every "name = number" line of a bench log, the last value of each name.

    A named value that is not a finite number is garbled output and raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise GarbledOutput(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise GarbledOutput(f"{name} = {value} is not finite")
        figures[name] = number
    return figures


# the test of each bench, as (label, figures that it reads, rule)
def _within(low, high):
    return lambda value: low <= value <= high


def _band_frequencies(figures):
    return [figures[f"f_b{band}_{end}_mhz"] for end in ("lo", "hi") for band in range(8)]


def _oscillates(figures):
    low, high = _band_frequencies(figures)[:8], _band_frequencies(figures)[8:]
    return all(f > 100 for f in low + high) and all(b > a for a, b in zip(low, low[1:])) and all(h > l for l, h in zip(low, high))


BAND_NAMES = [f"f_b{band}_{end}_mhz" for end in ("lo", "hi") for band in range(8)]

TESTS = {
    "bias": [
        ("one equilibrium in each core", ["equilibria", "equilibria_threshold"],
         lambda f: f["equilibria"] == 1 and f["equilibria_threshold"] == 1),
        ("core settles within the 4 us reset window", ["startup_ns"], lambda f: 0 <= f["startup_ns"] <= 4000),
        ("unit source settles before the first band count (4.16 us)", ["startup_unit_p_ns"],
         lambda f: 0 <= f["startup_unit_p_ns"] <= 4160),
        ("reference currents 5 to 20 uA", ["ib_cp_ua", "ib_dac_ua", "ib_vi_ua"],
         lambda f: all(5 <= f[name] <= 20 for name in ("ib_cp_ua", "ib_dac_ua", "ib_vi_ua"))),
    ],
    "pfd": [
        ("reset pulse 20 to 400 ps", ["reset_ps"], lambda f: 20 <= f["reset_ps"] <= 400),
        ("net pulse follows the skew's sign", ["net_ps_p10", "net_ps_p20", "net_ps_m20"],
         lambda f: 0 < f["net_ps_p10"] < f["net_ps_p20"] and f["net_ps_m20"] < 0),
        ("1 ns lead gives 0.9 to 1.1 ns net", ["net_ps_p1000"], lambda f: 900 <= f["net_ps_p1000"] <= 1100),
    ],
    "cp": [
        ("code 19 currents 20 to 80 uA", ["i_up_ua_c19", "i_dn_ua_c19"],
         lambda f: 20 <= f["i_up_ua_c19"] <= 80 and 20 <= f["i_dn_ua_c19"] <= 80),
        ("up and down within 5 %", ["mismatch_pct", "mismatch_lo_pct", "mismatch_hi_pct"],
         lambda f: all(abs(f[name]) <= 5 for name in ("mismatch_pct", "mismatch_lo_pct", "mismatch_hi_pct"))),
        ("current rises with the code", ["i_c0_ua", "i_up_ua_c19", "i_c63_ua"],
         lambda f: f["i_c0_ua"] < f["i_up_ua_c19"] < f["i_c63_ua"]),
    ],
    "bbpd": [
        ("feedback period 20 ns", ["fb_period_ns"], lambda f: abs(f["fb_period_ns"] - 20) <= 0.02),
        ("offset within 30 ps", ["offset_ps"], lambda f: abs(f["offset_ps"]) <= 30),
        ("hysteresis 0 to 10 ps", ["hysteresis_ps"], lambda f: 0 <= f["hysteresis_ps"] <= 10),
    ],
    "dac": [
        ("monotonic (worst DNL above -1 LSB)", ["dnl_worst_lsb"], lambda f: f["dnl_worst_lsb"] > -1),
        ("full scale 75 to 300 uA", ["i_fs_ua"], lambda f: 75 <= f["i_fs_ua"] <= 300),
        ("settles within 5 ns", ["settle_ns"], lambda f: 0 <= f["settle_ns"] <= 5),
    ],
    "vi": [
        ("transconductance 0.3 to 1.5 mA/V", ["gm_ma_v"], lambda f: 0.3 <= f["gm_ma_v"] <= 1.5),
        ("rest current 50 to 200 uA", ["i0_ua"], lambda f: 50 <= f["i0_ua"] <= 200),
        ("output limit above 1.5 times rest", ["imax_ua", "i0_ua"], lambda f: f["imax_ua"] >= 1.5 * f["i0_ua"]),
        ("output pole above 20 MHz", ["pole_mhz"], lambda f: f["pole_mhz"] >= 20),
    ],
    "ring": [
        ("oscillates in every band, rising with band and code", BAND_NAMES, _oscillates),
        ("covers 800 to 1000 MHz", ["f_low_mhz", "f_high_mhz"], lambda f: f["f_low_mhz"] <= 800 and f["f_high_mhz"] >= 1000),
        ("adjacent bands overlap", ["overlap_pct"], lambda f: f["overlap_pct"] > 0),
    ],
    "div": [
        ("counts /16, /18 and /20 with no error", ["count_errors", "ratio_8", "ratio_9", "ratio_10"],
         lambda f: f["count_errors"] == 0 and all(abs(f[f"ratio_{n}"] - 2 * n) < 0.01 for n in (8, 9, 10))),
        ("held low while disabled", ["fb_disabled_v"], lambda f: f["fb_disabled_v"] < 0.1),
    ],
    "outbuf": [
        ("duty cycle 40 to 60 %", ["duty_pct"], lambda f: 40 <= f["duty_pct"] <= 60),
        ("edges under 200 ps", ["t_rise_ps", "t_fall_ps"], lambda f: 0 < f["t_rise_ps"] <= 200 and 0 < f["t_fall_ps"] <= 200),
        ("held low while disabled", ["out_disabled_v"], lambda f: f["out_disabled_v"] < 0.1),
    ],
    "osc": [
        ("oscillates in every band, rising with band and code", BAND_NAMES, _oscillates),
        ("covers 800 to 1000 MHz", ["f_low_mhz", "f_high_mhz"], lambda f: f["f_low_mhz"] <= 800 and f["f_high_mhz"] >= 1000),
        ("adjacent bands overlap", ["overlap_pct"], lambda f: f["overlap_pct"] > 0),
        ("trim presets at codes 96 and 927 cover 800 to 1000 MHz", ["f_low_preset_mhz", "f_high_preset_mhz"],
         lambda f: f["f_low_preset_mhz"] <= 800 and f["f_high_preset_mhz"] >= 1000),
        ("model cold start locks at N = 16, 18 and 20", ["cold_start_failures"], lambda f: f["cold_start_failures"] == 0),
    ],
}

# figures shown in the table, in this order
SHOWN = {
    "bias": ["ib_cp_ua", "ib_dac_ua", "ib_vi_ua", "vref_v", "startup_ns", "startup_unit_p_ns", "equilibria",
             "equilibria_threshold"],
    "pfd": ["reset_ps", "net_ps_p10", "net_ps_m20", "net_ps_p1000", "clk_to_up_ps"],
    "cp": ["i_up_ua_c19", "i_dn_ua_c19", "mismatch_pct", "i_c0_ua", "i_c63_ua", "vprop_peak_mv"],
    "bbpd": ["fb_period_ns", "offset_ps", "hysteresis_ps"],
    "dac": ["i_lsb_na", "i_fs_ua", "dnl_worst_lsb", "rout_mohm", "settle_ns"],
    "vi": ["i0_ua", "gm_ma_v", "imax_ua", "pole_mhz", "pole_low_mhz"],
    "ring": ["f_low_mhz", "f_high_mhz", "overlap_pct", "v_iin_max", "duty_pct"],
    "div": ["f_ring_max_mhz", "f_test_mhz", "count_errors", "ratio_8", "ratio_9", "ratio_10"],
    "outbuf": ["t_rise_ps", "t_fall_ps", "duty_pct", "delay_ps", "outbuf_power_mw"],
    "osc": ["f_low_mhz", "f_high_mhz", "overlap_pct", "f_low_preset_mhz", "f_high_preset_mhz", "v_iin_max", "k_dac_b4_khz",
            "cold_start_failures", "cold_start_lock_us"],
}


def judge(bench, figures):
    """(label, passed, reason) for each test of the bench; a missing figure fails its test."""
    results = []
    for label, needed, rule in TESTS[bench]:
        missing = [name for name in needed if name not in figures]
        if missing:
            results.append((label, False, "missing " + ", ".join(missing)))
            continue
        try:
            passed = bool(rule(figures))
        except (ArithmeticError, KeyError) as error:
            results.append((label, False, f"unjudged: {error}"))
            continue
        detail = "" if passed else ", ".join(f"{name} = {figures[name]:.4g}" for name in needed[:4])
        results.append((label, passed, detail))
    return results


def check_log(bench, text):
    """Figures and test results of one run's log; an error line or garbled figure fails every test."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        return {}, [(label, False, f"simulator error: {errors[0]}") for label, _, _ in TESTS[bench]]
    try:
        figures = parse_figures(text)
    except GarbledOutput as error:
        return {}, [(label, False, f"garbled output: {error}") for label, _, _ in TESTS[bench]]
    return figures, judge(bench, figures)


def write_config(folder):
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in CROSSINGS:
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}"]
        if crossing.res:
            lines += [f'res = "{crossing.res}"', f'cap = "{crossing.cap}"']
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def bench_log(out, bench, crossing):
    """The log of one signoff sim run: run.log for a deck, command.log for a command bench."""
    folder = out / "spec" / bench / crossing.name
    return next((folder / name for name in ("run.log", "command.log") if (folder / name).exists()), folder / "run.log")


def run_one(config, bench, crossing, folder):
    out = folder / "runs" / f"{bench}_{crossing.name}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing.name, "--samples", "0", "-j", "1", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        return {}, [(label, False, f"timed out after {RUN_MINUTES} minutes") for label, _, _ in TESTS[bench]]
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(done.stdout + done.stderr)
    log = bench_log(ROOT / out, bench, crossing)
    if not log.exists():
        reason = f"no run log (signoff sim exit {done.returncode})"
        return {}, [(label, False, reason) for label, _, _ in TESTS[bench]]
    return check_log(bench, log.read_text(errors="replace"))


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def blocks_commit():
    """The commit whose blocks and benches are simulated, marked when they hold uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "bench"], cwd=ROOT, capture_output=True,
                             text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes to the blocks" if changed.stdout.strip() else "")


def render(results, source="an unnamed commit"):
    """The document, from {(bench, crossing name): (figures, tests)}."""
    names = [crossing.name for crossing in CROSSINGS]
    lines = [
        "<!-- generated by scripts/crossings.py; rerun it rather than editing this file -->",
        "# Corner crossings",
        "",
        "Each block's shortest testbench is run at four corners that cross the sign-off corners. "
        "Slow devices are paired with cold and fast devices with heat at the low supply, and the resistor and "
        "capacitor corners are set against the device corner. Figures are from schematic simulations of the "
        f"blocks of commit {source}, one signoff sim run for each bench and corner, made by `python3 scripts/crossings.py`, which keeps every run under build/crossings/.",
        "",
        "| Corner | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | {crossing.res or 'typical'} |")
    lines += ["", "A block works at a corner when every test of its bench passes. A missing figure, a simulator error, "
              "garbled output or a time-out fails the test.", ""]

    failures = []
    for bench in BENCHES:
        lines += [f"## {bench}", "", "| Figure or test | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for figure in SHOWN[bench]:
            row = [number(results[(bench, name)][0].get(figure)) for name in names]
            lines.append(f"| {figure} | " + " | ".join(row) + " |")
        for label, _, _ in TESTS[bench]:
            row = []
            for name in names:
                outcome = next(test for test in results[(bench, name)][1] if test[0] == label)
                row.append("pass" if outcome[1] else "**fail**")
                if not outcome[1]:
                    failures.append((bench, name, label, outcome[2]))
            lines.append(f"| {label} | " + " | ".join(row) + " |")
        lines.append("")

    lines += ["## Failures", ""]
    if failures:
        lines += ["| Bench | Corner | Test | Detail |", "|---|---|---|---|"]
        lines += [f"| {bench} | {name} | {label} | {detail} |" for bench, name, label, detail in failures]
    else:
        lines.append("Every block works at every crossing.")
    lines.append("")
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches (repeatable)")
    parser.add_argument("--no-run", action="store_true", help="judge the logs of the last runs again")
    arguments = parser.parse_args()

    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder).relative_to(ROOT)
    benches = [] if arguments.no_run else arguments.bench or BENCHES
    stamp = folder / "commit.txt"
    if benches:
        stamp.write_text(blocks_commit() + "\n")
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_one(config, job[0], job[1], FOLDER), jobs))
    results = {(bench, crossing.name): outcome for (bench, crossing), outcome in zip(jobs, outcomes)}

    # benches left out keep their results from the last whole run
    missing = [bench for bench in BENCHES if bench not in benches]
    for bench in missing:
        for crossing in CROSSINGS:
            log = bench_log(folder / "runs" / f"{bench}_{crossing.name}", bench, crossing)
            if log.exists():
                results[(bench, crossing.name)] = check_log(bench, log.read_text(errors="replace"))
            else:
                results[(bench, crossing.name)] = ({}, [(label, False, "never run") for label, _, _ in TESTS[bench]])

    text, failures = render(results, stamp.read_text().strip() if stamp.exists() else "an unrecorded commit")
    (ROOT / DOC).write_text(text)
    for bench, name, label, detail in failures:
        print(f"{bench} at {name}: {label} fails{': ' + detail if detail else ''}")
    print(f"{len(failures)} failed tests, written to {DOC}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
