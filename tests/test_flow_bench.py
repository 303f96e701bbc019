from pathlib import Path

import pytest

from cordon import flow_bench
from cordon.flow_bench import FlowBenchError

CASES = Path(__file__).parent / "cases" / "flow"
ROUTE_CLEAN = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n" \
              "[INFO ANT-0001] Found 0 pin violations.\n"


def case(name):
    return (CASES / name).read_text()


def test_slacks_take_the_worst_corner():
    setup, hold, slacks = flow_bench.parse_slacks(case("sta.log"))
    assert setup == pytest.approx(4.213)
    assert hold == pytest.approx(0.084)
    assert slacks[("fast", "max")] == pytest.approx(11.041)


def sta_output(corners):
    return "".join(f"corner {name}\nworst slack max {setup}\nworst slack min {hold}\n"
                   for name, setup, hold in corners)


@pytest.mark.parametrize("corners", [
    [("slow", 3.5, 0.21), ("fast", 12.0, -0.02)],
    [("fast", 12.0, -0.02), ("slow", 3.5, 0.21)],
    [("slow", 12.0, -0.02), ("fast", 3.5, 0.21)],
    [("fast", 3.5, 0.21), ("slow", 12.0, -0.02)],
])
def test_slacks_worst_in_either_order(corners):
    setup, hold, _ = flow_bench.parse_slacks(sta_output(corners))
    assert setup == pytest.approx(3.5)
    assert hold == pytest.approx(-0.02)


@pytest.mark.parametrize("text", [
    "",
    case("sta.log").replace("worst slack min 0.0840\n", ""),
    case("sta.log").replace("0.0840", "INF"),
    case("sta.log").replace("corner fast", "corner typical"),
    case("sta.log") + "worst slack max 1.0\n",
])
def test_slacks_reject_missing_or_garbled_output(text):
    with pytest.raises(FlowBenchError):
        flow_bench.parse_slacks(text)


def test_drc_report_counts_violations():
    assert flow_bench.parse_drc(case("5_route_drc.rpt")) == 2
    assert flow_bench.parse_drc("") == 0


def test_drc_report_rejects_an_unknown_line():
    with pytest.raises(FlowBenchError):
        flow_bench.parse_drc(case("5_route_drc.rpt") + "total 0\n")


def test_route_log_gives_the_last_count():
    assert flow_bench.parse_route_log(case("5_2_route.log")) == 2
    with pytest.raises(FlowBenchError):
        flow_bench.parse_route_log("[INFO DRT-0199]   Number of violations = x.\n")


def test_antennas_from_the_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n" + ROUTE_CLEAN
    assert flow_bench.parse_antennas(log, "") == 0
    assert flow_bench.parse_antennas(ROUTE_CLEAN.replace("Found 0", "Found 1"), "Net: net5\n") == 1


@pytest.mark.parametrize("log, report", [
    ("", ""),
    (ROUTE_CLEAN.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""), ""),
    (ROUTE_CLEAN, "Net: net5\n"),
    (ROUTE_CLEAN.replace("Found 0", "Found 1"), ""),
])
def test_antennas_reject_a_missing_or_inconsistent_check(log, report):
    with pytest.raises(FlowBenchError):
        flow_bench.parse_antennas(log, report)


def test_area_and_power_from_the_final_report():
    assert flow_bench.parse_area(case("6_report.log")) == pytest.approx(45210)
    power = flow_bench.parse_power(case("6_finish.rpt"))
    assert power == {"slow": pytest.approx(2.97e-4), "fast": pytest.approx(4.49e-4)}


@pytest.mark.parametrize("text", [
    "",
    case("6_finish.rpt").replace("Corner: fast", "Corner: tt"),
    case("6_finish.rpt").replace("4.49e-04 100.0%", "nan 100.0%"),
])
def test_power_rejects_a_missing_or_garbled_report(text):
    with pytest.raises(FlowBenchError):
        flow_bench.parse_power(text)


def test_area_rejects_a_missing_line():
    with pytest.raises(FlowBenchError):
        flow_bench.parse_area("Design area um^2\n")


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowBenchError):
        flow_bench.read(tmp_path / "5_route_drc.rpt")
