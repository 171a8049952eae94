#!/usr/bin/env python3
"""Readings of the system testbench, taken from the trace that benches/system.sp writes."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LINK_PERIOD = 10e-6
# four clocks of the 25 kHz tester clock; test_out is judged over the last one
BIAS_WAIT = 160e-6
BIAS_JUDGED = 40e-6
# readings by node and load, None being every load switch open
READINGS = {
    ("out", "075"): "075",
    ("out", "150"): "150",
    ("out", "300"): "300",
    ("mid", "150"): "mid",
    ("out", None): "open",
}
LOADS = ("075", "150", "300")
COLUMNS = ["time", "rail", "pin", "vout", "vmid", "strobe", "done", "buf_en",
           "sel_out", "sel_mid", "sel_075", "sel_150", "sel_300",
           "tap_075", "tap_150", "tap_300", "i_rail", "clk", "rst_n", "start"]

# sequencer outputs held to the RTL's clock edges
ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/kash_sequencer.sv"
EDGES_TESTBENCH = ROOT / "tb/kash_edges_tb.sv"
SEQUENCER_OUTPUTS = ["buf_en", "sel_075", "sel_150", "sel_300", "sel_out", "sel_mid", "strobe", "done"]
# An output moves a few ns after the clock crosses half the rail. One that moves
# before that crossing, or more than this long after it, is off its edge.
EDGE_WINDOW = 1e-6


class TraceError(Exception):
    pass


def read_trace(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise TraceError(f"no trace at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TraceError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise TraceError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TraceError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise TraceError(f"{path} holds fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path} holds a value that is not finite")
    trace = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(trace["time"]) < 0):
        raise TraceError(f"{path} has time points out of order")
    return trace


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear trace between two times."""
    if not time[0] <= start < stop <= time[-1]:
        raise TraceError(f"window {start:.6g} to {stop:.6g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def high_intervals(time, signal, threshold):
    """Intervals where a logic trace is above threshold, edges found by interpolation."""
    above = signal > threshold
    intervals = []
    start = time[0] if above[0] else None
    for index in range(1, len(time)):
        if above[index] == above[index - 1]:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = signal[index - 1], signal[index]
        edge = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if above[index]:
            start = edge
        else:
            intervals.append((start, edge))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def whole_periods(start, stop, period):
    count = math.floor((stop - start) / period + 0.01)
    if count < 1:
        raise TraceError(f"strobe at {start * 1e6:.2f} us is shorter than one link period")
    return start, start + count * period


def logic_level(trace, name, at, threshold):
    return float(np.interp(at, trace["time"], trace[name])) > threshold


def selected(trace, at, threshold):
    """The mux nodes and the load switches closed at a time."""
    mux = [name for name in ("out", "mid") if logic_level(trace, "sel_" + name, at, threshold)]
    loads = [name for name in LOADS if logic_level(trace, "sel_" + name, at, threshold)]
    return mux, loads


def bias_wait_error(trace, first_strobe, threshold, period=LINK_PERIOD):
    """Largest |test_out - vout| over the last clock of the bias wait, each a mean over one link period."""
    time = trace["time"]
    rises = [start for start, _ in high_intervals(time, trace["buf_en"], threshold)
             if start > time[0] and start < first_strobe]
    if not rises:
        raise TraceError("buf_en never rises before the first strobe")
    begin, end = rises[-1] + BIAS_WAIT - BIAS_JUDGED, rises[-1] + BIAS_WAIT
    if end > first_strobe:
        raise TraceError(f"the bias wait from {rises[-1] * 1e6:.2f} us runs into the first strobe")
    inside = (time >= begin) & (time <= end)
    if not np.all(trace["buf_en"][inside] > threshold):
        raise TraceError("buf_en falls within the bias wait")
    periods = math.floor((end - begin) / period + 0.01)
    errors = []
    for index in range(periods):
        start = begin + index * period
        errors.append(window_mean(time, trace["pin"], start, start + period)
                      - window_mean(time, trace["vout"], start, start + period))
    return max(abs(error) for error in errors)


def measure(trace, period=LINK_PERIOD):
    time = trace["time"]
    threshold = 0.5 * float(np.max(trace["rail"]))
    if threshold < 0.5:
        raise TraceError("the test rail never rose")

    strobes = high_intervals(time, trace["strobe"], threshold)
    readings = {}
    for rise, fall in strobes:
        start, stop = whole_periods(rise, fall, period)
        if fall >= time[-1] or stop > time[-1]:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us runs past the end of the trace")
        middle = 0.5 * (start + stop)
        mux, loads = selected(trace, middle, threshold)
        if len(mux) != 1 or len(loads) > 1:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us has mux {mux} and loads {loads}, "
                             "not one node and at most one load")
        load = loads[0] if loads else None
        key = READINGS.get((mux[0], load))
        if key is None:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us reads {mux[0]} at {load or 'no load'}, which is no reading")
        if key in readings:
            raise TraceError(f"reading {key} is strobed twice")
        node = "vout" if mux[0] == "out" else "vmid"
        before = start - (stop - start)
        if before < time[0] or selected(trace, before, threshold) != (mux, loads):
            raise TraceError(f"strobe at {rise * 1e6:.2f} us follows a code change too closely to judge its settling")
        readings[key] = {
            "pin": window_mean(time, trace["pin"], start, stop),
            "drift": window_mean(time, trace["pin"], start, stop) - window_mean(time, trace["pin"], before, start),
            "node": window_mean(time, trace[node], start, stop),
            # the open-load reading selects no tap
            "tap": window_mean(time, trace["tap_" + load], start, stop) if load else None,
            # ngspice gives a delivering source a negative current
            "rail": -window_mean(time, trace["i_rail"], start, stop),
        }
    missing = [key for key in READINGS.values() if key not in readings]
    if missing:
        raise TraceError(f"no strobe for the readings {', '.join(missing)}")

    figures = {}
    for key, reading in readings.items():
        figures[f"vpin_{key}_mv"] = reading["pin"] * 1e3
        figures[f"vnode_{key}_mv"] = reading["node"] * 1e3
    errors = [reading["pin"] - reading["node"] for reading in readings.values()]
    figures["pin_error_mv"] = max(abs(error) for error in errors) * 1e3
    figures["settle_drift_mv"] = max(abs(reading["drift"]) for reading in readings.values()) * 1e3
    figures["tap_mv"] = max(reading["tap"] for reading in readings.values() if reading["tap"] is not None) * 1e3
    figures["load_step_mv"] = min(readings["150"]["pin"] - readings["075"]["pin"],
                                  readings["300"]["pin"] - readings["150"]["pin"]) * 1e3
    figures["open_step_mv"] = (readings["open"]["pin"] - readings["300"]["pin"]) * 1e3
    figures["mid_ratio"] = readings["mid"]["pin"] / readings["150"]["pin"]
    figures["rail_ua"] = max(reading["rail"] for reading in readings.values()) * 1e6
    figures["strobes"] = len(strobes)
    figures["bias_error_mv"] = bias_wait_error(trace, strobes[0][0], threshold, period) * 1e3

    both = np.minimum(trace["sel_out"], trace["sel_mid"])
    figures["sel_overlap_us"] = sum(stop - start for start, stop in high_intervals(time, both, threshold)) * 1e6
    end_selects = [name for name in ("sel_out", "sel_mid", "sel_075", "sel_150", "sel_300")
                   if trace[name][-1] > threshold]
    figures["done_ok"] = 1 if trace["done"][-1] > threshold and not end_selects else 0
    return figures


def crossings(time, signal, threshold):
    """Rising and falling crossings of a logic trace, as (time, new level) pairs."""
    events = []
    for start, stop in high_intervals(time, signal, threshold):
        if start > time[0]:
            events.append((start, 1))
        if stop < time[-1]:
            events.append((stop, 0))
    return events


def stimulus(trace, threshold):
    """Clock edges, reset release and start of the run, read off the trace."""
    time = trace["time"]
    clock = [edge for edge, level in crossings(time, trace["clk"], threshold) if level == 1]
    if len(clock) < 3:
        raise TraceError("the trace holds fewer than three clock edges")
    periods = np.diff(clock)
    period = float(np.median(periods))
    if np.max(np.abs(periods - period)) > 1e-3 * period:
        raise TraceError("the clock period is not constant")
    resets = crossings(time, trace["rst_n"], threshold)
    falls = [edge for edge, level in resets if level == 0]
    rises = [edge for edge, level in resets if level == 1 and falls and edge > falls[0]]
    if not falls or not rises:
        raise TraceError("rst_n is never pulsed low")
    starts = [edge for edge, level in crossings(time, trace["start"], threshold) if level == 1]
    if not starts:
        raise TraceError("start never rises")
    return {"clock": clock, "period": period, "reset_fall": falls[0], "reset_rise": rises[0],
            "start_rise": starts[0]}


def edge_lines(text):
    """Output levels after each edge from the edges testbench, as {edge: {name: level}}."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "edge":
            continue
        try:
            edge = int(fields[1])
            levels = dict(field.split("=") for field in fields[2:])
        except (IndexError, ValueError):
            raise TraceError(f"unreadable line from the edges testbench: {line!r}") from None
        if sorted(levels) != sorted(SEQUENCER_OUTPUTS) or any(v not in "01x" for v in levels.values()):
            raise TraceError(f"unreadable line from the edges testbench: {line!r}")
        table[edge] = levels
    if not table:
        raise TraceError("the edges testbench printed no edge")
    return table


def rtl_edges(run, work):
    """Run the RTL in Icarus with the trace's own stimulus and return its output levels per edge."""
    first = run["clock"][0]
    plusargs = [f"+period_ns={run['period'] * 1e9:.6f}", f"+first_edge_ns={first * 1e9:.6f}",
                f"+reset_fall_ns={run['reset_fall'] * 1e9:.6f}", f"+reset_rise_ns={run['reset_rise'] * 1e9:.6f}",
                f"+start_rise_ns={run['start_rise'] * 1e9:.6f}", f"+edges={len(run['clock'])}"]
    image = Path(work) / "kash_edges.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "kash_edges_tb", "-o", str(image),
                        str(EDGES_TESTBENCH), str(RTL)], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, check=True, capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or ""
        raise TraceError(f"the RTL edges run failed: {error} {detail.strip()}") from None
    return edge_lines(result.stdout)


def rtl_events(table, after_edge):
    """Output changes of the RTL as (name, edge, level), from the edge after after_edge on."""
    events = []
    for edge in sorted(table):
        if edge <= after_edge or edge - 1 not in table:
            continue
        for name in SEQUENCER_OUTPUTS:
            before, now = table[edge - 1][name], table[edge][name]
            if "x" in (before, now):
                raise TraceError(f"the RTL's {name} is unknown at edge {edge}")
            if before != now:
                events.append((name, edge, int(now)))
    return events


def transistor_events(trace, run, threshold):
    """Output changes of the transistor sequencer after reset release, each on its clock edge.

    Returns the events as (name, edge, level) and the number of changes that lie on no edge.
    Edges are numbered from 1, as the edges testbench numbers them.
    """
    time = trace["time"]
    clock = np.array(run["clock"])
    events, off = [], 0
    for name in SEQUENCER_OUTPUTS:
        for at, level in crossings(time, trace[name], threshold):
            if at <= run["reset_rise"]:
                continue
            index = int(np.searchsorted(clock, at, side="right")) - 1
            if index < 0 or at - clock[index] > EDGE_WINDOW:
                off += 1
                continue
            events.append((name, index + 1, level))
    return events, off


def compare_events(expected, found):
    """Events of one list missing from the other, both ways, as two sorted lists."""
    missing = sorted(set(expected) - set(found), key=lambda event: (event[1], event[0]))
    extra = sorted(set(found) - set(expected), key=lambda event: (event[1], event[0]))
    return missing, extra


def sequencer_edges(trace, work, report=None):
    """Transistor sequencer against the RTL, edge by edge, counted from the rise of buf_en.

    Both count edges from the first clock edge of the run, so buf_en itself is held to the
    edge that the RTL gives. A change that lies on no edge counts from reset release on, before
    buf_en too. report, when given, is a path that receives every event.
    """
    threshold = 0.5 * float(np.max(trace["rail"]))
    run = stimulus(trace, threshold)
    table = rtl_edges(run, work)
    release = int(np.searchsorted(np.array(run["clock"]), run["reset_rise"], side="right"))
    expected = rtl_events(table, release)
    rises = [edge for name, edge, level in expected if name == "buf_en" and level == 1]
    if not rises:
        raise TraceError("the RTL never raises buf_en")
    expected = [event for event in expected if event[1] >= rises[0]]
    found, off = transistor_events(trace, run, threshold)
    found = [event for event in found if event[1] >= rises[0]]
    if len(set(found)) != len(found):
        off += len(found) - len(set(found))
    missing, extra = compare_events(expected, found)
    if report is not None:
        with open(report, "w") as handle:
            handle.write(f"# RTL events from edge {rises[0]} (buf_en rises), edges numbered from the first clock edge\n")
            for name, edge, level in sorted(expected, key=lambda event: (event[1], event[0])):
                mark = "missing" if (name, edge, level) in missing else "ok"
                handle.write(f"rtl {edge} {name} {'rise' if level else 'fall'} {mark}\n")
            for name, edge, level in extra:
                handle.write(f"transistor {edge} {name} {'rise' if level else 'fall'} not in the RTL\n")
            handle.write(f"off_edge {off}\n")
    return {
        "sequencer_events": len(expected),
        "events_off_edge": len(missing) + len(extra) + off,
        "buf_en_edge": rises[0],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments = sys.argv[1:]
    # --sequencer reads the trace of the sequencer alone, which has the tester pins only
    alone = "--sequencer" in arguments
    arguments = [argument for argument in arguments if argument != "--sequencer"]
    default = "sequencer_trace.txt" if alone else "system_trace.txt"
    path = arguments[0] if arguments else os.path.join(folder, default)
    try:
        if alone:
            trace = read_trace(path, ["time", "rail", "clk", "rst_n", "start"] + SEQUENCER_OUTPUTS)
            figures = {}
        else:
            trace = read_trace(path)
            figures = measure(trace)
        with tempfile.TemporaryDirectory(prefix="kash_edges-") as work:
            figures.update(sequencer_edges(trace, work, os.path.join(folder, "sequencer_events.txt")))
    except TraceError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
