import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sequencer_tb  # noqa: E402

CASES = Path(__file__).parent / "cases" / "sequencer_tb"
NAMES = ["failures", "checks"]


def read(name):
    return (CASES / name).read_text()


# flops of the netlist

def test_flops_in_netlist_order_with_their_held_pin():
    flops = sequencer_tb.netlist_flops(read("flops.v"))
    assert flops == [("RESET_FLOP", "_011_"), ("PLAIN_FLOP", "_012_"), ("SET_FLOP", "_013_")]


def test_flop_include_numbers_each_flop():
    text = sequencer_tb.flop_include([("RESET_FLOP", "_011_"), ("PLAIN_FLOP", "_012_")])
    assert text == "`RESET_FLOP(0, _011_)\n`PLAIN_FLOP(1, _012_)\n"


def test_netlist_without_flops_gives_empty_list():
    assert sequencer_tb.netlist_flops("module empty;\nendmodule\n") == []


def test_latch_is_refused():
    with pytest.raises(sequencer_tb.BenchError, match="dlxtp"):
        sequencer_tb.netlist_flops(read("latch.v"))


def test_escaped_instance_is_refused():
    with pytest.raises(sequencer_tb.BenchError, match="plain identifier"):
        sequencer_tb.netlist_flops(read("escaped.v"))


# counts in a simulator log

def test_counts_of_a_complete_run():
    assert sequencer_tb.parse_counts(read("complete.log"), NAMES) == {"failures": 1, "checks": 207}


def test_run_without_checks_fails():
    with pytest.raises(sequencer_tb.BenchError, match="no checks"):
        sequencer_tb.parse_counts(read("truncated.log"), NAMES)


def test_empty_log_fails():
    with pytest.raises(sequencer_tb.BenchError, match="failures, checks"):
        sequencer_tb.parse_counts("", NAMES)


def test_count_printed_twice_fails():
    with pytest.raises(sequencer_tb.BenchError, match="twice"):
        sequencer_tb.parse_counts(read("twice.log"), NAMES)


@pytest.mark.parametrize("case", ["garbled.log", "fraction.log"])
def test_count_that_is_not_an_integer_fails(case):
    with pytest.raises(sequencer_tb.BenchError, match="not a count"):
        sequencer_tb.parse_counts(read(case), NAMES)


def test_negative_count_fails():
    with pytest.raises(sequencer_tb.BenchError, match="not a count"):
        sequencer_tb.parse_counts("failures = -1\nchecks = 5\n", NAMES)


# whole runs in Icarus

def test_simulation_counts(tmp_path):
    counts = sequencer_tb.simulate(tmp_path, "counts", "counts", [CASES / "counts.sv"], [], [], NAMES)
    assert counts == {"failures": 3, "checks": 41}


def test_simulation_without_its_counts_fails(tmp_path):
    with pytest.raises(sequencer_tb.BenchError, match="no checks"):
        sequencer_tb.simulate(tmp_path, "silent", "counts", [CASES / "silent.sv"], [], [], NAMES)


def test_compile_error_fails(tmp_path):
    with pytest.raises(sequencer_tb.BenchError, match="iverilog for broken"):
        sequencer_tb.simulate(tmp_path, "broken", "counts", [CASES / "broken.sv"], [], [], NAMES)


def test_fatal_end_fails_even_with_counts(tmp_path):
    with pytest.raises(sequencer_tb.BenchError, match="vvp for fatal"):
        sequencer_tb.simulate(tmp_path, "fatal", "counts", [CASES / "fatal.sv"], [], [], NAMES)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer_tb, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert sequencer_tb.main() == 1


# start synchronizer and mux decode in the netlist

def test_start_reaches_one_flop():
    assert sequencer_tb.flop_inputs(read("synchronizer.v"), "start") == [("_010_", "D")]


def test_start_through_a_gate_to_two_flops():
    # start fans out through a buffer to the first flop and straight to the third
    text = read("synchronizer.v").replace(".D(start_sync[1]),", ".D(start),")
    text = text.replace(".D(start),\n    .Q(start_sync[0]),", ".D(_001_),\n    .Q(start_sync[0]),")
    text = text.replace("  wire _000_;", "  wire _000_;\n  wire _001_;\n  sky130_fd_sc_hd__buf_2 _017_ (\n"
                        "    .A(start),\n    .X(_001_)\n  );")
    assert sequencer_tb.flop_inputs(text, "start") == [("_010_", "D"), ("_012_", "D")]


def test_start_on_a_clock_pin_is_found():
    text = read("synchronizer.v").replace("    .CLK(clk),\n    .D(_000_),", "    .CLK(start),\n    .D(_000_),")
    assert ("_014_", "CLK") in sequencer_tb.flop_inputs(text, "start")


SECOND_FLOP = """  sky130_fd_sc_hd__dfrtp_1 _012_ (
    .CLK(_001_),
    .D(start_sync[0]),
    .Q(start_seen),
    .RESET_B(rst_n)
  );
"""


def behind_first_flop(cell, pins):
    """start_sync.v with a cell placed between the synchronizer flops."""
    text = read("start_sync.v").replace(".D(start_sync[0]),", ".D(_002_),")
    body = ",\n".join(f"    .{pin}({net})" for pin, net in pins)
    return text.replace("  wire _001_;", f"  wire _001_;\n  wire _002_;\n  sky130_fd_sc_hd__{cell} _016_ (\n{body}\n  );")


def test_start_passes_two_flops_in_line():
    assert sequencer_tb.synchronizer_flops(read("start_sync.v"), "start") == (["_011_", "_012_"], [])


def test_state_machine_on_the_first_flop_gives_one():
    text = read("start_sync.v").replace(SECOND_FLOP, "").replace(".A1(start_seen)", ".A1(start_sync[0])")
    assert sequencer_tb.flop_inputs(text, "start") == [("_011_", "D")]
    assert sequencer_tb.synchronizer_flops(text, "start") == (["_011_"], [])


def test_first_flop_also_read_by_the_state_machine_gives_one():
    text = read("start_sync.v").replace(".A2(rst_n)", ".A2(start_sync[0])")
    assert sequencer_tb.flop_inputs(text, "start") == [("_011_", "D")]
    assert sequencer_tb.synchronizer_flops(text, "start")[0] == ["_011_"]


def test_buffer_between_the_flops_is_wire():
    text = behind_first_flop("buf_2", [("A", "start_sync[0]"), ("X", "_002_")])
    assert sequencer_tb.synchronizer_flops(text, "start") == (["_011_", "_012_"], ["_016_"])


def test_buffer_that_also_feeds_logic_gives_one():
    text = behind_first_flop("buf_2", [("A", "start_sync[0]"), ("X", "_002_")]).replace(".A2(rst_n)", ".A2(_002_)")
    assert sequencer_tb.synchronizer_flops(text, "start")[0] == ["_011_"]


def test_inverter_between_the_flops_is_a_load():
    text = behind_first_flop("clkinv_1", [("A", "start_sync[0]"), ("Y", "_002_")])
    assert sequencer_tb.synchronizer_flops(text, "start")[0] == ["_011_"]


def test_first_flop_on_an_output_port_gives_one():
    text = read("start_sync.v").replace("  output busy;", "  output busy;\n  output tap;")
    text = text.replace("endmodule", "  assign tap = start_sync[0];\nendmodule")
    assert sequencer_tb.synchronizer_flops(text, "start")[0] == ["_011_"]


def test_first_flop_in_an_expression_fails():
    text = read("start_sync.v").replace("endmodule", "  assign _003_ = {start_sync[0], 1'b0};\nendmodule")
    with pytest.raises(sequencer_tb.BenchError, match="not a plain connection"):
        sequencer_tb.synchronizer_flops(text, "start")


def test_inverted_output_of_the_first_flop_is_a_load():
    text = read("start_sync.v").replace("dfrtp_1 _011_", "dfrbp_1 _011_")
    text = text.replace(".Q(start_sync[0]),", ".Q(start_sync[0]),\n    .Q_N(_002_),")
    text = text.replace(".A2(rst_n)", ".A2(_002_)")
    assert sequencer_tb.synchronizer_flops(text, "start")[0] == ["_011_"]


def test_start_into_two_flops_gives_none():
    text = read("start_sync.v").replace(".D(start_sync[0]),", ".D(start),")
    assert sequencer_tb.synchronizer_flops(text, "start") == ([], [])


def test_netlist_without_start_fails():
    with pytest.raises(sequencer_tb.BenchError, match="no input start"):
        sequencer_tb.flop_inputs(read("synchronizer.v").replace("input start;", "wire start;"), "start")


def test_one_reset_flop_behind_the_selects():
    assert sequencer_tb.reset_flops(read("synchronizer.v"), ["sel_out", "sel_mid"]) == ["_012_"]


def test_select_flop_with_a_reset_is_found():
    text = read("synchronizer.v").replace("  sky130_fd_sc_hd__dfxtp_1 _014_ (\n    .CLK(clk),\n    .D(_000_),\n    .Q(select)\n",
                                          "  sky130_fd_sc_hd__dfrtp_1 _014_ (\n    .CLK(clk),\n    .D(_000_),\n"
                                          "    .Q(select),\n    .RESET_B(rst_n)\n")
    assert sequencer_tb.reset_flops(text, ["sel_out", "sel_mid"]) == ["_012_", "_014_"]
    assert sequencer_tb.reset_flops(text, ["sel_mid", "sel_out"]) == ["_012_", "_014_"]


def test_select_flop_with_a_set_is_found():
    text = read("synchronizer.v").replace("  sky130_fd_sc_hd__dfxtp_1 _014_ (\n    .CLK(clk),\n    .D(_000_),\n    .Q(select)\n",
                                          "  sky130_fd_sc_hd__dfstp_1 _014_ (\n    .CLK(clk),\n    .D(_000_),\n"
                                          "    .Q(select),\n    .SET_B(rst_n)\n")
    assert sequencer_tb.reset_flops(text, ["sel_out", "sel_mid"]) == ["_012_", "_014_"]


def test_missing_select_output_fails():
    with pytest.raises(sequencer_tb.BenchError, match="no output sel_mid"):
        sequencer_tb.reset_flops(read("synchronizer.v").replace("output sel_mid;", "wire sel_mid;"),
                                 ["sel_out", "sel_mid"])


def test_unreadable_cell_fails():
    with pytest.raises(sequencer_tb.BenchError, match="no connections"):
        sequencer_tb.flop_inputs(read("synchronizer.v").replace(".A(select),\n    .Y(_000_)", ""), "start")
