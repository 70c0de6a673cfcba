import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SESSION = """[INFO ORD-0030] Using 2 thread(s).
worst slack max 78.1493
worst slack min 0.5906
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


# SLACK
def test_known_slack():
    assert flow.worst_slacks(SESSION) == (78.1493, 0.5906)
    assert flow.worst_slacks("worst slack min -0.0123\nworst slack max -1.5\n") == (-1.5, -0.0123)


def test_missing_slack():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 78.1493\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


@pytest.mark.parametrize("value", ["abc", "INF", "-INF", "nan", "1.2.3"])
def test_garbled_slack(value):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(f"worst slack max {value}\nworst slack min 0.5\n")


def test_repeated_slack():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SESSION + "worst slack min 3.0\n")


# ANTENNAS
def test_known_antennas():
    assert flow.antenna_nets(SESSION) == 0
    assert flow.antenna_nets("[INFO ANT-0002] Found 3 net violations.\n") == 3


def test_missing_antennas():
    with pytest.raises(flow.FlowError):
        flow.antenna_nets("worst slack max 1.0\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_nets("[INFO ANT-0002] Found some net violations.\n")


# ROUTING
def test_routing_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"
                      "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n")
    assert flow.routing_violations(report) == 2
    report.write_text("")
    assert flow.routing_violations(report) == 0


def test_missing_routing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(tmp_path / "5_route_drc.rpt")


# CONSTRAINTS
def test_constraint_warnings():
    text = "Warning: There are 4 unconstrained endpoints.\n  load_sync[0]/D\nworst slack max 1.0\n"
    assert flow.constraint_warnings(text) == ["Warning: There are 4 unconstrained endpoints."]
    assert flow.constraint_warnings(SESSION) == []


# CELLS
def test_cell_count(tmp_path):
    report = tmp_path / "synth_stat.txt"
    report.write_text("      207 3.47E+03 cells\n       11  139.709   sg13g2_a21o_1\n")
    assert flow.cell_count(report) == 207
    report.write_text("no statistics\n")
    with pytest.raises(flow.FlowError):
        flow.cell_count(report)
