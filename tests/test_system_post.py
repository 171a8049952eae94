import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import system_post  # noqa: E402

PERIOD = 10e-6
RAIL = 1.8
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "system_post"


BIAS_START = 20e-6
LEAD = 200e-6


def synthetic(readings, ripple=0.01, phase=0.3, rail_idle=-0.5e-6, overlap=None, step=0.05e-6, slopes=None,
              bias_offsets=None, bias_mux="out"):
    """A bias wait, then one strobe of four periods for each reading, each with its own levels.

    readings: list of (mux, load, pin, node, tap, rail current) in strobe order, load None
    for every load switch open, whose tap is then left at 0 V.
    The nodes carry a 200 kHz ripple, so only a mean over whole periods is exact.
    bias_offsets: test_out minus vout in each of the bias wait's 16 link periods.
    """
    slot = 10 * PERIOD
    time = np.arange(0.0, LEAD + slot * (len(readings) + 1), step)
    columns = {name: np.zeros_like(time) for name in system_post.COLUMNS}
    columns["time"] = time
    columns["rail"][:] = RAIL
    columns["i_rail"][:] = rail_idle

    # bias wait on the first reading's code, the buffer on until done
    bias = (time >= BIAS_START) & (time < BIAS_START + system_post.BIAS_WAIT)
    columns["buf_en"][time >= BIAS_START] = RAIL
    columns["sel_075"][bias] = RAIL
    columns["sel_" + bias_mux][bias] = RAIL
    columns["vout"][bias] = 0.26 + ripple * np.sin(2 * np.pi * 2 / PERIOD * time[bias] + phase)
    offsets = np.zeros(16) if bias_offsets is None else np.asarray(bias_offsets, dtype=float)
    period_index = np.clip(np.floor((time - BIAS_START) / PERIOD + 1e-6).astype(int), 0, 15)
    columns["pin"][bias] = 0.26 + 0.5 * ripple * np.sin(2 * np.pi * 2 / PERIOD * time[bias] + phase + 0.7) \
        + offsets[period_index[bias]]

    for index, (mux, load, pin, node, tap, rail) in enumerate(readings):
        start = LEAD + slot * index + 3.3e-6
        selected = (time >= start) & (time < start + 9.5 * PERIOD)
        strobe = (time >= start + 5 * PERIOD) & (time < start + 9 * PERIOD)
        ripple_wave = ripple * np.sin(2 * np.pi * 2 / PERIOD * time + phase)
        node_name = "vout" if mux == "out" else "vmid"
        columns[node_name][selected] = node + ripple_wave[selected]
        columns["pin"][selected] = pin + 0.5 * ripple_wave[selected]
        if slopes is not None:
            columns["pin"][selected] += slopes[index] * (time[selected] - (start + 7 * PERIOD))
        columns["i_rail"][strobe] = rail
        columns["sel_" + mux][selected] = RAIL
        if load is not None:
            columns["tap_" + load][selected] = tap
            columns["sel_" + load][selected] = RAIL
        columns["strobe"][strobe] = RAIL
    columns["done"][time > LEAD + slot * len(readings)] = RAIL
    columns["buf_en"][time > LEAD + slot * len(readings)] = 0.0
    if overlap is not None:
        first, last = overlap
        both = (time >= first) & (time < last)
        columns["sel_out"][both] = RAIL
        columns["sel_mid"][both] = RAIL
    return columns


NOMINAL = [
    ("out", "075", 0.2010, 0.2000, 0.0012, -8e-6),
    ("out", "150", 0.2480, 0.2500, 0.0008, -9e-6),
    ("out", "300", 0.3020, 0.3000, 0.0005, -7e-6),
    ("mid", "150", 0.1200, 0.1230, 0.0008, -6e-6),
    ("out", None, 0.6380, 0.6390, 0.0, -5e-6),
]


def test_known_means():
    figures = system_post.measure(synthetic(NOMINAL))
    assert figures["vpin_075_mv"] == pytest.approx(201.0, abs=0.02)
    assert figures["vpin_150_mv"] == pytest.approx(248.0, abs=0.02)
    assert figures["vpin_300_mv"] == pytest.approx(302.0, abs=0.02)
    assert figures["vpin_mid_mv"] == pytest.approx(120.0, abs=0.02)
    assert figures["vnode_150_mv"] == pytest.approx(250.0, abs=0.02)
    assert figures["vnode_mid_mv"] == pytest.approx(123.0, abs=0.02)
    assert figures["vpin_open_mv"] == pytest.approx(638.0, abs=0.02)
    assert figures["vnode_open_mv"] == pytest.approx(639.0, abs=0.02)
    assert figures["open_step_mv"] == pytest.approx(336.0, abs=0.02)
    assert figures["strobes"] == 5
    assert figures["done_ok"] == 1
    assert figures["sel_overlap_us"] == pytest.approx(0.0)


def test_ripple_cancels_only_over_whole_periods():
    trace = synthetic(NOMINAL, ripple=0.02, phase=1.1)
    time = trace["time"]
    rise, fall = system_post.high_intervals(time, trace["strobe"], 0.9)[0]
    exact = system_post.window_mean(time, trace["vout"], rise, rise + 4 * PERIOD)
    partial = system_post.window_mean(time, trace["vout"], rise, rise + 3.25 * PERIOD)
    assert exact == pytest.approx(0.2000, abs=2e-5)
    assert abs(partial - 0.2000) > 5e-4


def test_worst_pin_error_in_both_orders():
    figures = system_post.measure(synthetic(NOMINAL))
    assert figures["pin_error_mv"] == pytest.approx(3.0, abs=0.02)
    swapped = [NOMINAL[3], NOMINAL[4], NOMINAL[1], NOMINAL[2], NOMINAL[0]]
    swapped[4] = ("out", "075", 0.2000, 0.2040, 0.0012, -8e-6)
    figures = system_post.measure(synthetic(swapped))
    assert figures["pin_error_mv"] == pytest.approx(4.0, abs=0.02)


def test_open_reading_counts_in_the_pin_error():
    readings = NOMINAL[:4] + [("out", None, 0.6300, 0.6390, 0.0, -5e-6)]
    figures = system_post.measure(synthetic(readings))
    assert figures["pin_error_mv"] == pytest.approx(9.0, abs=0.02)


def test_rail_current_is_positive_when_delivered():
    one = [(mux, load, pin, node, tap, -1e-6) for mux, load, pin, node, tap, _ in NOMINAL]
    figures = system_post.measure(synthetic(one, rail_idle=0.0))
    assert figures["rail_ua"] == pytest.approx(1.0, abs=0.01)


def test_rail_current_takes_the_largest_strobe_in_both_orders():
    figures = system_post.measure(synthetic(NOMINAL, rail_idle=-1e-6))
    assert figures["rail_ua"] == pytest.approx(9.0, abs=0.01)
    reordered = [NOMINAL[1], NOMINAL[0], NOMINAL[4], NOMINAL[3], NOMINAL[2]]
    reordered[4] = ("out", "300", 0.3020, 0.3000, 0.0005, -12e-6)
    figures = system_post.measure(synthetic(reordered, rail_idle=-1e-6))
    assert figures["rail_ua"] == pytest.approx(12.0, abs=0.01)


def test_largest_tap_and_ratios():
    figures = system_post.measure(synthetic(NOMINAL))
    assert figures["tap_mv"] == pytest.approx(1.2, abs=1e-3)
    assert figures["load_step_mv"] == pytest.approx(47.0, abs=0.02)
    assert figures["mid_ratio"] == pytest.approx(120.0 / 248.0, abs=1e-4)


def test_open_reading_reads_no_tap():
    # every tap at 5 mV through the open-load strobe, none of them selected
    trace = synthetic(NOMINAL)
    rise, fall = system_post.high_intervals(trace["time"], trace["strobe"], RAIL / 2)[4]
    inside = (trace["time"] > rise - 5 * PERIOD) & (trace["time"] < fall)
    for load in system_post.LOADS:
        trace["tap_" + load][inside] = 0.005
    assert system_post.measure(trace)["tap_mv"] == pytest.approx(1.2, abs=1e-3)


def test_open_reading_below_the_300_reading_gives_a_falling_step():
    readings = NOMINAL[:4] + [("out", None, 0.2900, 0.2910, 0.0, -5e-6)]
    assert system_post.measure(synthetic(readings))["open_step_mv"] == pytest.approx(-12.0, abs=0.02)


def test_swapped_loads_give_a_falling_step():
    swapped = [NOMINAL[0],
               ("out", "150", 0.3020, 0.3000, 0.0005, -7e-6),
               ("out", "300", 0.2480, 0.2500, 0.0008, -9e-6),
               NOMINAL[3], NOMINAL[4]]
    figures = system_post.measure(synthetic(swapped))
    assert figures["load_step_mv"] < -40


def test_overlap_of_the_mux_selects_is_timed():
    figures = system_post.measure(synthetic(NOMINAL, overlap=(1e-6, 3e-6)))
    assert figures["sel_overlap_us"] == pytest.approx(2.0, abs=0.1)


def test_missing_reading_fails():
    with pytest.raises(system_post.TraceError, match="no strobe for the readings mid"):
        system_post.measure(synthetic(NOMINAL[:3] + NOMINAL[4:]))


def test_missing_open_reading_fails():
    with pytest.raises(system_post.TraceError, match="no strobe for the readings open"):
        system_post.measure(synthetic(NOMINAL[:4]))


def test_strobe_with_two_loads_fails():
    trace = synthetic(NOMINAL)
    trace["sel_300"][:] = RAIL
    with pytest.raises(system_post.TraceError, match="not one node and at most one load"):
        system_post.measure(trace)


def test_fifth_reading_on_a_load_fails():
    readings = NOMINAL[:4] + [("out", "150", 0.2480, 0.2500, 0.0008, -9e-6)]
    with pytest.raises(system_post.TraceError, match="reading 150 is strobed twice"):
        system_post.measure(synthetic(readings))


def test_fifth_reading_on_vmid_without_a_load_fails():
    readings = NOMINAL[:4] + [("mid", None, 0.3100, 0.3110, 0.0, -5e-6)]
    with pytest.raises(system_post.TraceError, match="reads mid at no load, which is no reading"):
        system_post.measure(synthetic(readings))


def test_load_opened_just_before_the_open_strobe_fails():
    # the fourth reading's 1.5 MOhm left closed until two link periods before the fifth strobe
    trace = synthetic(NOMINAL)
    rise, _ = system_post.high_intervals(trace["time"], trace["strobe"], RAIL / 2)[4]
    trace["sel_150"][(trace["time"] > rise - 6 * PERIOD) & (trace["time"] < rise - 2 * PERIOD)] = RAIL
    with pytest.raises(system_post.TraceError, match="follows a code change too closely"):
        system_post.measure(trace)


def test_trace_ending_in_the_open_strobe_fails():
    trace = synthetic(NOMINAL)
    rise, _ = system_post.high_intervals(trace["time"], trace["strobe"], RAIL / 2)[4]
    keep = trace["time"] < rise + 2.5 * PERIOD
    with pytest.raises(system_post.TraceError, match="runs past the end of the trace"):
        system_post.measure({name: values[keep] for name, values in trace.items()})


def write_trace(path, trace):
    names = system_post.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(trace[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_trace_file_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, synthetic(NOMINAL, step=0.2e-6))
    figures = system_post.measure(system_post.read_trace(str(path)))
    assert figures["vpin_150_mv"] == pytest.approx(248.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(system_post.TraceError, match="no trace"):
        system_post.read_trace(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, synthetic(NOMINAL, step=0.5e-6))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(system_post.TraceError, match="line 6 is not numeric"):
        system_post.read_trace(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time pin vout\n0 0 0\n1e-6 0 0\n")
    with pytest.raises(system_post.TraceError, match="lacks the columns"):
        system_post.read_trace(str(path))


def test_main_reports_a_clear_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["system_post.py"])
    assert system_post.main() == 1
    assert "no trace" in capsys.readouterr().err


def test_settling_drift_in_both_orders():
    figures = system_post.measure(synthetic(NOMINAL, slopes=[0.0, 10.0, -25.0, 0.0, 0.0]))
    # a slope of 25 V/s moves the mean by 1 mV between two windows 40 us apart
    assert figures["settle_drift_mv"] == pytest.approx(1.0, abs=0.01)
    figures = system_post.measure(synthetic(NOMINAL, slopes=[-25.0, 10.0, 0.0, 50.0, 0.0]))
    assert figures["settle_drift_mv"] == pytest.approx(2.0, abs=0.01)
    figures = system_post.measure(synthetic(NOMINAL, slopes=[0.0, 10.0, 0.0, -25.0, 75.0]))
    assert figures["settle_drift_mv"] == pytest.approx(3.0, abs=0.01)


def test_settled_readings_show_no_drift():
    figures = system_post.measure(synthetic(NOMINAL))
    assert figures["settle_drift_mv"] == pytest.approx(0.0, abs=0.01)


# test_out during the bias wait

def test_bias_wait_judges_only_its_last_clock():
    # the buffer wakes at the rail, lags vout by 10 mV, then sits 2 mV above it
    offsets = [1.1] * 6 + [0.010] * 6 + [0.002] * 4
    figures = system_post.measure(synthetic(NOMINAL, bias_offsets=offsets))
    assert figures["bias_error_mv"] == pytest.approx(2.0, abs=0.05)


def test_bias_wait_error_is_a_magnitude_in_both_orders():
    offsets = [0.0] * 12 + [0.001, -0.004, 0.003, 0.0]
    assert system_post.measure(synthetic(NOMINAL, bias_offsets=offsets))["bias_error_mv"] == \
        pytest.approx(4.0, abs=0.05)
    offsets = [0.0] * 12 + [0.0, -0.003, 0.004, 0.001]
    assert system_post.measure(synthetic(NOMINAL, bias_offsets=offsets))["bias_error_mv"] == \
        pytest.approx(4.0, abs=0.05)


def test_bias_wait_ripple_cancels_over_whole_periods():
    figures = system_post.measure(synthetic(NOMINAL, ripple=0.02))
    assert figures["bias_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_open_mux_in_the_bias_wait_reads_the_rail():
    # test_out at 1.35 V with vout at 0.26 V, as with the mux left open
    offsets = [1.09] * 16
    figures = system_post.measure(synthetic(NOMINAL, bias_offsets=offsets, bias_mux="mid"))
    assert figures["bias_error_mv"] == pytest.approx(1090.0, abs=0.1)


def test_bias_wait_without_buf_en_fails():
    trace = synthetic(NOMINAL)
    trace["buf_en"][:] = 0.0
    with pytest.raises(system_post.TraceError, match="buf_en never rises"):
        system_post.measure(trace)


def test_bias_wait_cut_short_fails():
    trace = synthetic(NOMINAL)
    time = trace["time"]
    trace["buf_en"][(time > BIAS_START + 100e-6) & (time < BIAS_START + 110e-6)] = 0.0
    with pytest.raises(system_post.TraceError):
        system_post.measure(trace)


# Sequencer events against the RTL

CLOCK = 40e-6
EDGE = 5e-9


def sequence_trace(table, shift=None, early=None, late=None, stop_edges=122, stop=None):
    """Clock, reset and start as the system testbench drives them, with each output moving 2 ns
    after the clock crosses half the rail on the edge where the RTL moves it.

    table: output levels per edge from the edges testbench.
    shift: (name, edge, edges) moves that output's change at that edge by a number of edges.
    early: (name, edge) moves that change to 0.1 ns into the clock ramp.
    late: (name, edge, seconds) moves that change to that long after its edge.
    stop: end of the trace, half a clock after the last edge unless given.
    """
    points = [0.0]
    for edge in range(1, stop_edges + 2):
        base = edge * CLOCK
        points += [base - 1e-6, base, base + EDGE / 2, base + EDGE, base + 10e-6,
                   base + CLOCK / 2, base + CLOCK / 2 + EDGE]
    if late:
        moved = late[1] * CLOCK + EDGE / 2 + late[2]
        points += [moved - 1e-9, moved + 1e-9]
    time = np.unique(np.concatenate((np.array(points), np.arange(0.0, (stop_edges + 1.5) * CLOCK, 4e-6))))
    if stop is not None:
        time = np.append(time[time < stop], stop)
    trace = {name: np.zeros_like(time) for name in ["time", "rail", "clk", "rst_n", "start"]
             + system_post.SEQUENCER_OUTPUTS}
    trace["time"] = time
    trace["rail"][:] = RAIL
    phase = np.mod(time, CLOCK)
    high = np.clip(phase / EDGE, 0, 1) * (phase < CLOCK / 2) \
        + np.clip(1 - (phase - CLOCK / 2) / EDGE, 0, 1) * (phase >= CLOCK / 2)
    trace["clk"] = RAIL * high * (time >= CLOCK - 1e-12)
    trace["rst_n"] = RAIL * ((time < 50e-6) | (time >= 130e-6))
    trace["start"] = RAIL * (time >= 210e-6)
    for name in system_post.SEQUENCER_OUTPUTS:
        level = np.zeros_like(time)
        for edge in sorted(table):
            if table[edge][name] == "x":
                continue
            moved = edge
            if shift and shift[0] == name and shift[1] == edge:
                moved = edge + shift[2]
            at = moved * CLOCK + EDGE / 2 + 2e-9
            if early and early == (name, edge):
                at = edge * CLOCK + 0.1e-9
            if late and late[:2] == (name, edge):
                at = edge * CLOCK + EDGE / 2 + late[2]
            level[time >= at] = RAIL * int(table[edge][name])
        trace[name] = level
    return trace


@pytest.fixture(scope="module")
def rtl_table(tmp_path_factory):
    run = {"clock": [k * CLOCK + EDGE / 2 for k in range(1, 123)], "period": CLOCK,
           "reset_fall": 50e-6, "reset_rise": 130e-6, "start_rise": 210e-6}
    return system_post.rtl_edges(run, tmp_path_factory.mktemp("edges"))


def test_rtl_strobes_where_the_sequence_puts_them(rtl_table):
    strobes = [edge for name, edge, level in system_post.rtl_events(rtl_table, 3)
               if name == "strobe" and level == 1]
    assert strobes == [33, 55, 77, 99, 121]


def test_rtl_events_match_the_recorded_sequence(rtl_table):
    recorded = []
    for line in (CASES / "sequence_events.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            edge, name, change = line.split()
            recorded.append((name, int(edge), 1 if change == "rise" else 0))
    events = system_post.rtl_events(rtl_table, 3)
    assert sorted(events, key=lambda event: (event[1], event[0])) == recorded


def test_sequencer_on_its_edges_passes(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table), tmp_path, tmp_path / "events.txt")
    assert figures["events_off_edge"] == 0
    assert figures["buf_en_edge"] == 8
    assert figures["sequencer_events"] == 27
    assert "off_edge 0" in (tmp_path / "events.txt").read_text()


def deck_stop(path, pattern):
    found = re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path} gives {len(found)} stop times"
    return float(found[0]) * 1e-3


def test_both_decks_stop_together():
    assert deck_stop("benches/system.sp", r"^\.tran \S+ (\S+)m ") == \
        deck_stop("benches/sequencer_alone.sp", r"^\.param tstop=(\S+)m$")


def test_deck_stop_time_holds_every_event(rtl_table, tmp_path):
    stop = deck_stop("benches/system.sp", r"^\.tran \S+ (\S+)m ")
    trace = sequence_trace(rtl_table, stop=stop)
    figures = system_post.sequencer_edges(trace, tmp_path)
    assert figures["events_off_edge"] == 0
    assert figures["sequencer_events"] == 27
    assert trace["done"][-1] > RAIL / 2


def test_change_late_in_its_window_needs_the_stop_time(rtl_table, tmp_path):
    # done rising 0.9 us after the last edge is on its edge, and the trace must still hold it
    stop = deck_stop("benches/system.sp", r"^\.tran \S+ (\S+)m ")
    trace = sequence_trace(rtl_table, late=("done", 122, 0.9e-6), stop=stop)
    assert system_post.sequencer_edges(trace, tmp_path)["events_off_edge"] == 0


def test_trace_ending_before_done_misses_the_last_events(rtl_table, tmp_path):
    # the clock has crossed on the last edge and the outputs have not yet moved
    trace = sequence_trace(rtl_table, stop=122 * CLOCK + EDGE / 2 + 1e-9)
    assert system_post.sequencer_edges(trace, tmp_path)["events_off_edge"] == 4


def test_open_reading_mux_closing_with_its_load_opening_is_caught(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, shift=("sel_out", 103, -2)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_fifth_strobe_a_clock_late_is_caught(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, shift=("strobe", 121, 1)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_strobe_a_clock_early_counts_both_ways(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, shift=("strobe", 33, -1)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_change_before_the_clock_crosses_is_off_its_edge(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, early=("sel_150", 37)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_change_between_edges_is_off_its_edge(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, late=("done", 122, 5e-6)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_late_buf_en_is_caught(rtl_table, tmp_path):
    figures = system_post.sequencer_edges(sequence_trace(rtl_table, shift=("buf_en", 8, 1)), tmp_path)
    assert figures["events_off_edge"] == 2


def test_unreadable_testbench_line_fails():
    with pytest.raises(system_post.TraceError):
        system_post.edge_lines("edge 3 buf_en=1 sel_075=0\n")
    with pytest.raises(system_post.TraceError):
        system_post.edge_lines("nothing here\n")


def test_trace_without_a_reset_pulse_fails(rtl_table):
    trace = sequence_trace(rtl_table)
    trace["rst_n"][:] = RAIL
    with pytest.raises(system_post.TraceError):
        system_post.stimulus(trace, RAIL / 2)
