import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC = """violation type: Metal Spacing
	srcs: net:clknet_0_clk_ptat
	bbox = (80.5400, 66.8800) - (80.7400, 67.1000) on Layer Metal2
violation type: Metal Spacing
	srcs: net:_051_ net:count\\[5\\]
	bbox = (62.8150, 40.0450) - (62.9800, 40.2200) on Layer Metal2
violation type: Short
	srcs: net:_071_ net:VDD
	bbox = (69.0200, 45.2150) - (69.2200, 45.5050) on Layer Metal2
"""


def timing_log(setup="898.6331", hold="0.3684", antennas=0, unrouted=0, unannotated=0):
    return f"""OpenROAD 26Q2
[INFO ORD-0030] Using 2 thread(s).
Found {unannotated} unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max {setup}
worst slack min {hold}
[INFO ANT-0002] Found {antennas} net violations.
[INFO ANT-0001] Found {2 * antennas} pin violations.
unrouted nets {unrouted}
core area 7025.357 um2
"""


# DRC REPORT
def test_drc_entries_are_counted():
    assert flow.drc_violations(DRC) == 3


def test_clean_route_leaves_an_empty_report():
    assert flow.drc_violations("") == 0


@pytest.mark.parametrize("text", ["Error: no route\n", DRC.rsplit("\tbbox", 1)[0]])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(text)


# ROUTING AND AREA
def test_routing_counts_and_area():
    log = timing_log(antennas=3, unrouted=2)

    # net violations, not the pin count beside them
    assert flow.antenna_violations(log) == 3
    assert flow.unrouted_nets(log) == 2
    assert flow.core_area(log) == pytest.approx(7025.357)


@pytest.mark.parametrize("parse", [flow.antenna_violations, flow.unrouted_nets, flow.core_area])
def test_missing_line_fails(parse):
    with pytest.raises(flow.ReportError):
        parse("OpenROAD 26Q2\nError: read_db failed\n")


def test_zero_core_area_fails():
    with pytest.raises(flow.ReportError):
        flow.core_area(timing_log().replace("7025.357", "0.000"))


# SLACK
def test_corner_slacks_keep_sign_and_check():
    assert flow.corner_slacks(timing_log("-1.25", "0.0963")) == (-1.25, 0.0963)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_slack_from_either_corner(order):
    slow = timing_log(setup="898.6331", hold="0.3684")
    fast = timing_log(setup="899.3621", hold="-0.0500")
    logs = [(slow, fast)[index] for index in order]

    # setup is worst at slow, hold at fast
    assert flow.worst_slacks(logs) == (898.6331, -0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_setup_at_fast(order):
    slow = timing_log(setup="2.5", hold="0.20")
    fast = timing_log(setup="1.5", hold="0.10")
    logs = [(slow, fast)[index] for index in order]

    assert flow.worst_slacks(logs) == (1.5, 0.1)


@pytest.mark.parametrize("log", [
    timing_log(setup="INF"),
    timing_log(hold="nan"),
    timing_log(setup="898.6331\nworst slack max 1.0"),
    timing_log(unannotated=4),
    timing_log().replace("worst slack min 0.3684\n", ""),
])
def test_unreadable_slack_fails(log):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([timing_log(), log])


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([])


# WHOLE SCRIPT
def bench(tmp_path, flow_home):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, str(BENCH)], env=environment,
                          capture_output=True, text=True, check=False)


def test_without_flow_home_prints_no_figure(tmp_path):
    result = bench(tmp_path, None)

    assert result.returncode == 1
    assert result.stdout == "no figure: FLOW_HOME is not set\n"


def test_failed_flow_prints_no_figure(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@exit 2\n")

    result = bench(tmp_path, home)

    assert result.returncode == 1
    assert result.stdout.startswith("no figure: make stopped with status 2")
    assert " = " not in result.stdout


def test_flow_without_results_prints_no_figure(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@true\n")

    result = bench(tmp_path, home)

    assert result.returncode == 1
    assert result.stdout == "no figure: 6_final.odb is missing\n"
