import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# routing

def test_routing_clean():
    assert run_flow.routing_violations(case("route_drc_0.rpt"), case("route_0.json")) == 0


def test_routing_counts_every_entry():
    # from a detailed route stopped after its second iteration
    assert run_flow.routing_violations(case("route_drc_12.rpt"), case("route_12.json")) == 12


def test_routing_report_against_other_metrics():
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_12.rpt"), case("route_0.json"))
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_0.rpt"), case("route_12.json"))


def test_routing_garbled():
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_garbled.rpt"), case("route_0.json"))
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_0.rpt"), "{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(FlowError):
        run_flow.routing_violations(case("route_drc_0.rpt"), "{}")


# antennas

def test_antenna_counts():
    assert run_flow.antenna_violations(case("antenna_clean.log")) == 0
    assert run_flow.antenna_violations(case("antenna_3.log")) == 3


def test_antenna_missing_or_garbled():
    text = case("antenna_3.log")
    with pytest.raises(FlowError):
        run_flow.antenna_violations(text.replace("Found 3 net violations.", ""))
    with pytest.raises(FlowError):
        run_flow.antenna_violations(text + text)
    with pytest.raises(FlowError):
        run_flow.antenna_violations(text.replace("Found 4 pin", "Found 0 pin"))
    with pytest.raises(FlowError):
        run_flow.antenna_violations("")


# slack

def test_slack_slow_and_fast():
    setup, hold = run_flow.corner_slack(case("timing_slow.log"), "slow")
    assert setup == pytest.approx(37.6928, abs=1e-4)
    assert hold == pytest.approx(0.9063, abs=1e-4)
    setup, hold = run_flow.corner_slack(case("timing_fast.log"), "fast")
    assert setup == pytest.approx(38.3922, abs=1e-4)
    assert hold == pytest.approx(0.2515, abs=1e-4)


def test_slack_corners_swapped():
    with pytest.raises(FlowError):
        run_flow.corner_slack(case("timing_slow.log"), "fast")
    with pytest.raises(FlowError):
        run_flow.corner_slack(case("timing_fast.log"), "slow")


def test_slack_sign_kept():
    text = case("timing_slow.log").replace("worst slack min 0.9063", "worst slack min -0.9063")
    assert run_flow.corner_slack(text, "slow")[1] == pytest.approx(-0.9063, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 37.6928", ""),
    ("worst slack min 0.9063", "worst slack min INF"),
    ("worst slack max 37.6928", "worst slack max 37.6928\nworst slack max 1.0"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 1"),
    ("derate early 0.95 late 1.05", "derate early 1 late 1"),
    ("parasitics ", "no parasitics "),
])
def test_slack_garbled(old, new):
    text = case("timing_slow.log")
    assert old in text
    with pytest.raises(FlowError):
        run_flow.corner_slack(text.replace(old, new), "slow")


def test_slack_empty():
    with pytest.raises(FlowError):
        run_flow.corner_slack("", "slow")


# a flow that left nothing

def test_missing_results(tmp_path):
    environment = {"NUM_CORES": "1", "PDK_ROOT": str(tmp_path)}
    with pytest.raises(FlowError):
        run_flow.figures(tmp_path, environment)
