#!/usr/bin/env python3
"""Readings of the system testbench, taken from the trace that benches/system.sp writes."""

import math
import os
import sys

import numpy as np

LINK_PERIOD = 10e-6
# four clocks of the 25 kHz tester clock; test_out is judged over the last one
BIAS_WAIT = 160e-6
BIAS_JUDGED = 40e-6
READINGS = {
    ("out", "075"): "075",
    ("out", "150"): "150",
    ("out", "300"): "300",
    ("mid", "150"): "mid",
}
COLUMNS = ["time", "rail", "pin", "vout", "vmid", "strobe", "done", "buf_en",
           "sel_out", "sel_mid", "sel_075", "sel_150", "sel_300",
           "tap_075", "tap_150", "tap_300", "i_rail"]


class TraceError(Exception):
    pass


def read_trace(path):
    if not os.path.isfile(path):
        raise TraceError(f"no trace at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TraceError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in COLUMNS if name not in names]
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
        if stop > time[-1]:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us runs past the end of the trace")
        middle = 0.5 * (start + stop)
        mux = [name for name in ("out", "mid") if logic_level(trace, "sel_" + name, middle, threshold)]
        loads = [name for name in ("075", "150", "300") if logic_level(trace, "sel_" + name, middle, threshold)]
        if len(mux) != 1 or len(loads) != 1:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us has mux {mux} and loads {loads}, not one of each")
        key = READINGS.get((mux[0], loads[0]))
        if key is None:
            raise TraceError(f"strobe at {rise * 1e6:.2f} us reads {mux[0]} at {loads[0]}, which is no reading")
        if key in readings:
            raise TraceError(f"reading {key} is strobed twice")
        node = "vout" if mux[0] == "out" else "vmid"
        before = start - (stop - start)
        if before < time[0] or not logic_level(trace, "sel_" + loads[0], before, threshold):
            raise TraceError(f"strobe at {rise * 1e6:.2f} us follows a code change too closely to judge its settling")
        readings[key] = {
            "pin": window_mean(time, trace["pin"], start, stop),
            "drift": window_mean(time, trace["pin"], start, stop) - window_mean(time, trace["pin"], before, start),
            "node": window_mean(time, trace[node], start, stop),
            "tap": window_mean(time, trace["tap_" + loads[0]], start, stop),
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
    figures["tap_mv"] = max(reading["tap"] for reading in readings.values()) * 1e3
    figures["load_step_mv"] = min(readings["150"]["pin"] - readings["075"]["pin"],
                                  readings["300"]["pin"] - readings["150"]["pin"]) * 1e3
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "system_trace.txt")
    try:
        figures = measure(read_trace(path))
    except TraceError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
