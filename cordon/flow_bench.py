"""OpenROAD flow of the loop logic, judged on the routed design."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cordon import spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
STA = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# every process of the flow gets its own bound, against a hang
FLOW_CPU_SECONDS = 3600
STA_CPU_SECONDS = 600


class FlowBenchError(RuntimeError):
    pass


def folders(work=WORK):
    tail = Path("sky130hd") / "pll_logic" / "base"
    return {name: work / name / tail for name in ("results", "logs", "reports")}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowBenchError(f"cannot read {path}: {error.strerror}") from error


def parse_slacks(text):
    """Worst setup and hold slack over the corners, from the output of flow/sta.tcl."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        found = re.fullmatch(r"corner (\w+)", line)
        if found:
            corner = found.group(1)
            continue
        found = re.fullmatch(rf"worst slack (max|min) (\S+)", line)
        if not found:
            continue
        if corner not in CORNERS:
            raise FlowBenchError(f"a slack outside a known corner: {line}")
        if not re.fullmatch(NUMBER, found.group(2)):
            raise FlowBenchError(f"no number in '{line}'")
        key = (corner, found.group(1))
        if key in slacks:
            raise FlowBenchError(f"two {found.group(1)} slacks at the {corner} corner")
        slacks[key] = float(found.group(2))
    for corner in CORNERS:
        for check in ("max", "min"):
            if (corner, check) not in slacks:
                raise FlowBenchError(f"no {check} slack at the {corner} corner")
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold, slacks


def parse_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s+(srcs:|bbox = |congestion information:|comment:)", line):
            raise FlowBenchError(f"unparsed line in the DRC report: {line.strip()}")
    return count


def parse_route_log(text):
    """The router's last count of violations, from its log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not found:
        raise FlowBenchError("the route log gives no count of violations")
    return int(found[-1])


def parse_antennas(log, report):
    """Nets that break the antenna rule, from the last check in the route log, held against its report file."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowBenchError("the route log gives no antenna check")
    nets, pins = int(nets[-1]), int(pins[-1])
    if (nets == 0) != (pins == 0):
        raise FlowBenchError(f"the antenna check gives {nets} nets and {pins} pins in violation")
    if (nets == 0) != (not report.strip()):
        raise FlowBenchError(f"the antenna report does not match the {nets} nets in violation of the route log")
    return nets


def parse_area(text):
    """Design area in um2, from the final report's log."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowBenchError("no single design area in the final report")
    return float(found[0][0])


def parse_power(text):
    """Total power in W at each corner, from the final report."""
    power = {}
    corner = None
    for line in text.splitlines():
        found = re.fullmatch(r"Corner: (\w+)", line.strip())
        if found:
            corner = found.group(1)
            continue
        if corner and line.startswith("Total"):
            fields = line.split()
            if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise FlowBenchError(f"unparsed power line: {line.strip()}")
            if corner in power:
                raise FlowBenchError(f"two power totals at the {corner} corner")
            power[corner] = float(fields[4])
            corner = None
    for corner in CORNERS:
        if corner not in power:
            raise FlowBenchError(f"no power total at the {corner} corner")
    return power


def run_flow(work=WORK):
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowBenchError("openroad or yosys is not installed")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, WORK_HOME=str(work))
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(SCRIPT)], cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              preexec_fn=spice.cpu_limit(FLOW_CPU_SECONDS))
    if spice.past_cpu_limit(done.returncode):
        raise FlowBenchError(f"the flow ran past its limit of {FLOW_CPU_SECONDS} CPU seconds")
    if done.returncode != 0:
        tail = "\n".join(read(work / "flow.log").splitlines()[-20:])
        raise FlowBenchError(f"the flow stopped with exit code {done.returncode}:\n{tail}")


def run_sta(paths):
    config = ROOT / "flow" / "config.mk"
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libraries = {}
    for corner in CORNERS:
        found = re.search(rf"^export {corner.upper()}_LIB_FILES = \$\(LIBERTY\)/(\S+)$", read(config), re.MULTILINE)
        if not found:
            raise FlowBenchError(f"flow/config.mk names no {corner} Liberty")
        libraries[f"{corner.upper()}_LIB_FILES"] = str(liberty / found.group(1))
    environment = dict(os.environ, RESULTS_DIR=str(paths["results"]), SDC_FILE=str(ROOT / "flow" / "pll_logic.sdc"),
                       **libraries)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, preexec_fn=spice.cpu_limit(STA_CPU_SECONDS))
    (paths["reports"] / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[ERROR", done.stdout, re.MULTILINE):
        raise FlowBenchError("the timing run failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    return done.stdout


def measure(paths):
    setup, hold, slacks = parse_slacks(run_sta(paths))
    drc = parse_drc(read(paths["reports"] / "5_route_drc.rpt"))
    logged = parse_route_log(read(paths["logs"] / "5_2_route.log"))
    if drc != logged:
        raise FlowBenchError(f"the DRC report lists {drc} violations and the route log {logged}")
    antennas = parse_antennas(read(paths["logs"] / "5_2_route.log"), read(paths["reports"] / "drt_antennas.log"))
    area = parse_area(read(paths["logs"] / "6_report.log"))
    power = parse_power(read(paths["reports"] / "6_finish.rpt"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antennas,
            "drc_violations": drc, "antenna_violations": antennas, "area_um2": area,
            "power_mw": max(power.values()) * 1e3,
            **{f"setup_slack_{corner}_ns": slacks[(corner, "max")] for corner in CORNERS},
            **{f"hold_slack_{corner}_ns": slacks[(corner, "min")] for corner in CORNERS},
            **{f"power_{corner}_mw": power[corner] * 1e3 for corner in CORNERS}}


def main():
    run_flow()
    figures = measure(folders())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowBenchError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
