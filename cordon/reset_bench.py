"""X-free reset test of the loop logic in Icarus.

Prints x_outputs, the number of output bits of pll_logic (the read port taken
at every address) still unknown after each reset path, summed over the paths."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cordon import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "pll_reset_tb.sv"
WRAPPER = "pll_logic_cosim.sv"
PATHS = ("power_on", "restart", "enable_low", "enable_high", "loss_of_lock")


class ResetBenchError(RuntimeError):
    pass


def sources():
    """Every module in rtl/ except the co-simulation wrapper, which is the bench's."""
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != WRAPPER)
    if not files:
        raise ResetBenchError("no SystemVerilog source in rtl/")
    return files


def parse(text):
    """Counts of each reset path and the total, from the bench's output."""
    counts = {}
    for path in PATHS:
        found = re.findall(rf"^x_outputs_{path} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetBenchError(f"no single count for the reset path {path}")
        counts[path] = int(found[0])
    total = re.findall(r"^x_outputs = (\d+)$", text, re.MULTILINE)
    if len(total) != 1:
        raise ResetBenchError("the bench printed no total count")
    if int(total[0]) != sum(counts.values()):
        raise ResetBenchError("the total count is not the sum of the paths")
    return counts, int(total[0])


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetBenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "pll_reset_tb", "-o", str(image),
                            *map(str, sources()), str(BENCH)],
                           capture_output=True, text=True, preexec_fn=spice.cpu_limit(120))
    if build.returncode != 0:
        raise ResetBenchError("Icarus build failed:\n" + build.stdout + build.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, preexec_fn=spice.cpu_limit(300))
    if spice.past_cpu_limit(done.returncode):
        raise ResetBenchError("the reset bench ran past its limit of 300 CPU seconds")
    (folder / "pll_reset_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetBenchError("the reset bench stopped with an error:\n" + done.stdout + done.stderr)
    return parse(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    counts, total = run(folder)
    for path, count in counts.items():
        print(f"x_outputs_{path} = {count}")
    print(f"x_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except (ResetBenchError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
