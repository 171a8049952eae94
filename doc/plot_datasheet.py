#!/usr/bin/env python3
"""Datasheet curves from runs/model_sweep.txt (model), runs/model_record.txt and runs/amplitude_corners.txt."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "runs" / "model_sweep.txt"
RECORD = ROOT / "runs" / "model_record.txt"
AMPLITUDE_CORNERS = ROOT / "runs" / "amplitude_corners.txt"
OUTPUT = ROOT / "doc"

NOMINAL_AMPLITUDE_MV = 200.0
CODE_LOAD = 1.5e6
CODES = {"075": 0.75e6, "150": 1.5e6, "300": 3.0e6}
FIGURE = {"figsize": (5.0, 3.4), "dpi": 100}
CORNER_MARKERS = {"ss_cold": "v", "ff_hot": "^"}
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_MV = 100.0


def read_sweep(path):
    points = []
    for line in path.read_text().splitlines():
        # the model's own warnings are kept in the record, two lines each
        if not line.strip() or line.startswith(("#", "WARNING")) or "$finish" in line or "Scope:" in line:
            continue
        fields = line.split()
        if len(fields) != 4:
            sys.exit(f"{path}: unreadable line: {line!r}")
        amplitude, load, vout, vmid = map(float, fields)
        points.append((amplitude, load, vout, vmid))
    if not points:
        sys.exit(f"{path}: no points")
    return points


def read_record(path):
    """One entry per point of each model_fit run: corner, load, amplitude and both outputs."""
    runs = []
    for line in path.read_text().splitlines():
        match = re.match(r"model_fit (\w+)(.*?): (.*)$", line)
        if not match:
            continue
        corner = match.group(1)
        settings = dict(item.split("=") for item in match.group(2).split())
        figures = {name: float(value) for name, value in (item.split("=") for item in match.group(3).split(", "))}
        amplitude_mv = round(1e3 * float(settings.get("amplitude", NOMINAL_AMPLITUDE_MV / 1e3)), 1)
        if "load" in settings:
            suffixes = {"": float(settings["load"])}
        else:
            suffixes = {f"_{code}": load for code, load in CODES.items()}
        for suffix, load in suffixes.items():
            try:
                runs.append({
                    "corner": corner,
                    "load": load,
                    "amplitude_mv": amplitude_mv,
                    "model_mv": figures[f"model_vout{suffix}_mv"],
                    "vout_mv": figures[f"transistor_vout{suffix}_mv"],
                    "pce_pct": figures[f"transistor_pce{suffix}_pct"],
                })
            except KeyError as missing:
                sys.exit(f"{path}: {missing} missing from {corner} {match.group(2).strip()}")
    if not runs:
        sys.exit(f"{path}: no model_fit runs")

    # the 1.5 MOhm point at 200 mV is in both the grid and the load-code run
    unique = {}
    for run in runs:
        unique.setdefault((run["corner"], run["load"], run["amplitude_mv"]), run)
    return list(unique.values())


def read_amplitude_corners(path):
    """vout against amplitude at each corner, and the least amplitude for 100 mV, as make amplitude-corners wrote them."""
    curves = {corner: [] for corner in CORNERS}
    least = {}
    names = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["corner", "amplitude_mv"]:
            names = fields
        elif names and fields and fields[0] in curves and len(fields) == len(names):
            row = dict(zip(names, fields))
            curves[row["corner"]].append((float(row["amplitude_mv"]), float(row["vout_mv"])))
        elif fields[:1] == ["least_amplitude_mv"] and len(fields) == 4:
            least[fields[1]] = float(fields[3])
    for corner in CORNERS:
        if not curves[corner] or corner not in least:
            sys.exit(f"{path}: no {corner} runs or least amplitude")
    return {corner: sorted(points) for corner, points in curves.items()}, least


def compared(record, key, corner="tt", **fixed):
    """The span of one setting over the record's points at a corner with the other settings fixed."""
    values = [run[key] for run in record if run["corner"] == corner
              and all(run[name] == value for name, value in fixed.items())]
    if not values:
        sys.exit(f"{RECORD}: no {corner} points with {fixed}")
    return min(values), max(values)


def finish(figure, axes, name, legend="best"):
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc=legend)
    figure.tight_layout()
    figure.savefig(OUTPUT / name)
    plt.close(figure)


def output_against_load(sweep, record):
    figure, axes = plt.subplots(**FIGURE)
    lightest, heaviest = compared(record, "load", amplitude_mv=NOMINAL_AMPLITUDE_MV)
    model = sorted((load, vout) for amplitude, load, vout, _ in sweep
                   if amplitude == NOMINAL_AMPLITUDE_MV and lightest <= load <= heaviest)
    axes.semilogx([p[0] for p in model], [p[1] for p in model], label="model, tt")
    measured = sorted((run["load"], run["vout_mv"]) for run in record
                      if run["corner"] == "tt" and run["amplitude_mv"] == NOMINAL_AMPLITUDE_MV)
    axes.semilogx([p[0] for p in measured], [p[1] for p in measured], "o", label="extracted core, tt")
    for corner, marker in CORNER_MARKERS.items():
        points = sorted((run["load"], run["vout_mv"], run["model_mv"]) for run in record
                        if run["corner"] == corner and run["amplitude_mv"] == NOMINAL_AMPLITUDE_MV)
        if points:
            axes.semilogx([p[0] for p in points], [p[1] for p in points], marker, label=f"extracted core, {corner}")
            axes.semilogx([p[0] for p in points], [p[2] for p in points], marker, fillstyle="none",
                          label=f"model, {corner}")
    axes.set_xlabel("Load (Ohm), with 40 pF")
    axes.set_ylabel("vout (mV)")
    axes.set_title("DC output against load, 200 mV link", fontsize=9)
    finish(figure, axes, "datasheet_output_load.png")


def output_against_amplitude(sweep, record, curves, least):
    figure, axes = plt.subplots(**FIGURE)
    low, high = compared(record, "amplitude_mv", load=CODE_LOAD)
    model = sorted((amplitude, vout) for amplitude, load, vout, _ in sweep
                   if load == CODE_LOAD and low <= amplitude <= high)
    axes.plot([p[0] for p in model], [p[1] for p in model], color="0.6", linewidth=1.0, label="model, tt")
    for corner in CORNER_MARKERS:
        points = sorted((run["amplitude_mv"], run["model_mv"]) for run in record
                        if run["corner"] == corner and run["load"] == CODE_LOAD)
        axes.plot([p[0] for p in points], [p[1] for p in points], CORNER_MARKERS[corner], color="0.6",
                  fillstyle="none", markersize=4, label=f"model, {corner}")
    for corner in CORNERS:
        points = curves[corner]
        line, = axes.plot([p[0] for p in points], [p[1] for p in points], linewidth=1.2,
                          label=f"extracted core, {corner}")
        axes.plot([least[corner]], [TARGET_MV], "o", color=line.get_color(), markersize=3)
    axes.axhline(TARGET_MV, color="0.3", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Link amplitude per terminal (mV peak)")
    axes.set_ylabel("vout (mV)")
    axes.set_title("DC output against amplitude, 1.5 MOhm and 40 pF", fontsize=9)
    finish(figure, axes, "datasheet_output_amplitude.png", legend="upper left")


def efficiency_against_load(record):
    figure, axes = plt.subplots(**FIGURE)
    measured = sorted((run["load"], run["pce_pct"]) for run in record
                      if run["corner"] == "tt" and run["amplitude_mv"] == NOMINAL_AMPLITUDE_MV)
    axes.semilogx([p[0] for p in measured], [p[1] for p in measured], "o-", label="extracted core")
    axes.set_xlabel("Load (Ohm), with 40 pF")
    axes.set_ylabel("Power-conversion efficiency (%)")
    axes.set_title("Efficiency against load, 200 mV link, tt", fontsize=9)
    finish(figure, axes, "datasheet_efficiency_load.png")


def main():
    sweep = read_sweep(SWEEP)
    record = read_record(RECORD)
    curves, least = read_amplitude_corners(AMPLITUDE_CORNERS)
    output_against_load(sweep, record)
    output_against_amplitude(sweep, record, curves, least)
    efficiency_against_load(record)


if __name__ == "__main__":
    main()
