import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def timing_lines(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"report setup_slack_ns slow {slow_setup}\nreport hold_slack_ns slow {slow_hold}\n"
            f"report setup_slack_ns fast {fast_setup}\nreport hold_slack_ns fast {fast_hold}\n")


def test_report_of_a_routed_run():
    text = (CASES / "logic_flow_report.log").read_text()
    slack = flow_bench.parse_timing(text)
    assert slack[("setup_slack_ns", "slow")] == pytest.approx(31.9015)
    assert slack[("hold_slack_ns", "fast")] == pytest.approx(0.1123)
    assert flow_bench.worst_slack(slack, "setup_slack_ns") == pytest.approx(31.9015)
    assert flow_bench.worst_slack(slack, "hold_slack_ns") == pytest.approx(0.1123)
    assert flow_bench.parse_count(text, "max_slew_violations") == 0
    assert flow_bench.parse_antennas(text) == (0, 0)


@pytest.mark.parametrize("slow, fast, worst", [(-0.042, 0.3, -0.042), (0.3, -0.042, -0.042), (1.5, 0.75, 0.75)])
def test_worst_slack_in_either_corner(slow, fast, worst):
    slack = flow_bench.parse_timing(timing_lines(slow, slow, fast, fast))
    assert flow_bench.worst_slack(slack, "setup_slack_ns") == pytest.approx(worst)
    assert flow_bench.worst_slack(slack, "hold_slack_ns") == pytest.approx(worst)


def test_setup_and_hold_are_not_mixed():
    slack = flow_bench.parse_timing(timing_lines(20.0, 0.5, 30.0, 0.25))
    assert flow_bench.worst_slack(slack, "setup_slack_ns") == pytest.approx(20.0)
    assert flow_bench.worst_slack(slack, "hold_slack_ns") == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    "report setup_slack_ns slow 1.0\nreport hold_slack_ns slow 1.0\nreport setup_slack_ns fast 1.0\n",
    timing_lines(1.0, 1.0, "nan", 1.0),
    timing_lines(1.0, "INF", 1.0, 1.0),
    timing_lines(1.0, "0.2ns", 1.0, 1.0),
    timing_lines(1.0, 1.0, 1.0, 1.0) + "report hold_slack_ns fast 2.0\n",
    "",
])
def test_timing_report_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_timing(text)


def test_counts_and_antennas():
    text = "report max_fanout_violations 3\n[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow_bench.parse_count(text, "max_fanout_violations") == 3
    assert flow_bench.parse_antennas(text) == (2, 5)


@pytest.mark.parametrize("text", ["", "report max_fanout_violations -1\n", "report max_fanout_violations many\n",
                                  "report max_fanout_violations 1\nreport max_fanout_violations 1\n"])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_count(text, "max_fanout_violations")


def test_antenna_summary_missing_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n")


ROUTER_REPORT = """violation type: Short
\tsrcs: net:_016_ net:_019_
\tbbox = (59.4150, 36.0200) - (59.6150, 36.1000) on Layer Metal2
violation type: Short
\tsrcs: net:_016_ net:_019_
\tbbox = (59.4200, 35.9750) - (59.6150, 36.1000) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net:_003_ net:_004_
\tbbox = (19.4200, 5.9750) - (19.6200, 6.1000) on Layer Metal2
"""


def test_router_markers_are_counted():
    assert flow_bench.parse_route_drc(ROUTER_REPORT) == 3
    assert flow_bench.parse_route_drc("") == 0


def test_router_report_garbled_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_route_drc(ROUTER_REPORT + "Segmentation fault\n")


def test_router_metric():
    assert flow_bench.route_metric({"detailedroute__route__drc_errors": 4}) == 4
    for metrics in ({}, {"detailedroute__route__drc_errors": -1}, {"detailedroute__route__drc_errors": "4"}):
        with pytest.raises(FlowError):
            flow_bench.route_metric(metrics)


def test_klayout_markers_apart_from_density():
    rules, density, hit = flow_bench.parse_lyrdb((CASES / "logic_flow_drc.lyrdb").read_text())
    assert (rules, density) == (3, 2)
    assert hit == {"M2.b": 1, "V1.a": 2}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("</report-database>", ""),
    lambda text: text.replace("'V1.a'", "'V9.z'"),
    lambda text: text.replace("<name>", "<label>").replace("</name>", "</label>"),
])
def test_klayout_report_garbled_fails(change):
    with pytest.raises(FlowError):
        flow_bench.parse_lyrdb(change((CASES / "logic_flow_drc.lyrdb").read_text()))
