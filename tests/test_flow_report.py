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


# design-rule violators

def violators(name, corner="slow"):
    log = case(name)
    return run_flow.unlisted(run_flow.check_violators(log, corner), run_flow.port_loads(log, corner))


def test_tester_inputs_are_listed_with_reasons():
    others, listed = violators("check_types.log")
    assert others == []
    assert len(listed) == 4
    assert sum("(rst_n)" in line for line in listed) == 2
    assert any(line.startswith("max slew _154_/A 5 (clk)") for line in listed)


def test_clean_report_has_no_violators():
    assert violators("check_types_clean.log") == ([], [])


@pytest.mark.parametrize("line", [
    "_139_/B2                                1.50    2.40   -0.90 (VIOLATED)",
    "_175_/D                                 1.50    6.20   -4.70 (VIOLATED)",
])
def test_other_slew_violators_fail(line):
    text = case("check_types.log").replace("\ncheck types end", line + "\n\ncheck types end")
    others, listed = run_flow.unlisted(run_flow.check_violators(text, "slow"), run_flow.port_loads(text, "slow"))
    assert others == ["max slew " + " ".join(line.split()[:1] + [f"{float(line.split()[2]):g}"])]
    assert len(listed) == 4


def test_capacitance_on_a_tester_input_is_not_listed():
    section = ("max capacitance\n\nPin                                    Limit     Cap   Slack\n"
               "------------------------------------------------------------\n"
               "_175_/D                                 0.11    0.20   -0.09 (VIOLATED)\n\n")
    text = case("check_types.log").replace("check types end", section + "check types end")
    others, _ = run_flow.unlisted(run_flow.check_violators(text, "slow"), run_flow.port_loads(text, "slow"))
    assert others == ["max capacitance _175_/D 0.2"]


@pytest.mark.parametrize("old, new", [
    ("check types begin\n", ""),
    ("check types end\n", ""),
    ("check types end\n", "check types end\ncheck types begin\ncheck types end\n"),
    ("_174_/RESET_B                           1.50    5.00   -3.50 (VIOLATED)",
     "_174_/RESET_B                           1.50    five   -3.50 (VIOLATED)"),
    ("max slew\n", ""),
])
def test_garbled_check_types_fail(old, new):
    text = case("check_types.log")
    assert old in text
    with pytest.raises(FlowError):
        run_flow.check_violators(text.replace(old, new, 1), "slow")


def test_log_without_port_loads_fails():
    text = "\n".join(line for line in case("check_types.log").splitlines() if not line.startswith("port "))
    with pytest.raises(FlowError):
        run_flow.port_loads(text, "slow")


# routed netlist against the simulated one

def test_routed_netlist_the_same_in_another_layout():
    assert run_flow.netlist_changes(case("synthesized.v"), case("routed.v")) == []


def test_added_buffer_is_a_change():
    routed = case("routed.v").replace(
        " sky130_fd_sc_hd__buf_8 _013_ (.A(stage[1]),",
        " sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(stage[1]),\n    .X(net1));\n"
        " sky130_fd_sc_hd__buf_8 _013_ (.A(net1),")
    changes = run_flow.netlist_changes(case("synthesized.v"), routed)
    assert "clkbuf_0_clk added" in changes
    assert any(change.startswith("net of") for change in changes)


def test_resized_cell_is_a_change():
    routed = case("routed.v").replace("sky130_fd_sc_hd__inv_1 _010_", "sky130_fd_sc_hd__inv_2 _010_")
    assert run_flow.netlist_changes(case("synthesized.v"), routed) == \
        ["_010_ is sky130_fd_sc_hd__inv_2, was sky130_fd_sc_hd__inv_1"]


def test_swapped_connections_are_a_change():
    routed = case("routed.v").replace(".D(stage[0]),\n    .RESET_B(rst_n)", ".D(rst_n),\n    .RESET_B(stage[0])")
    assert routed != case("routed.v")
    assert len(run_flow.netlist_changes(case("synthesized.v"), routed)) == 4


def test_removed_cell_is_a_change_in_both_orders():
    synthesized, routed = case("synthesized.v"), case("routed.v")
    fewer = routed.replace(" sky130_fd_sc_hd__inv_1 _010_ (.A(stage[1]),\n    .Y(_000_));\n", "")
    assert "_010_ removed" in run_flow.netlist_changes(synthesized, fewer)
    assert "_010_ added" in run_flow.netlist_changes(fewer, synthesized)


def test_empty_netlist_fails():
    with pytest.raises(FlowError):
        run_flow.netlist_changes(case("synthesized.v"), "module toggle;\nendmodule\n")
