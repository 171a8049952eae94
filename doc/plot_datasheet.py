#!/usr/bin/env python3
"""Datasheet curves from runs/model_sweep.txt (model) and runs/model_record.txt (extracted core)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "runs" / "model_sweep.txt"
RECORD = ROOT / "runs" / "model_record.txt"
OUTPUT = ROOT / "doc"

NOMINAL_AMPLITUDE_MV = 200.0
CODE_LOAD = 1.5e6
FIGURE = {"figsize": (5.0, 3.4), "dpi": 110}


def read_sweep(path):
    points = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#") or "$finish" in line:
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
    """One entry per model_fit run: its load and amplitude, and every figure it printed."""
    runs = []
    for line in path.read_text().splitlines():
        match = re.match(r"model_fit tt (.*?): (.*)$", line)
        if not match:
            continue
        settings = dict(item.split("=") for item in match.group(1).split())
        figures = dict(item.split("=") for item in match.group(2).split(", "))
        runs.append({
            "load": float(settings.get("load", CODE_LOAD)),
            "amplitude_mv": 1e3 * float(settings.get("amplitude", NOMINAL_AMPLITUDE_MV / 1e3)),
            "model_mv": float(figures["model_vout_mv"]),
            "vout_mv": float(figures["transistor_vout_mv"]),
            "pce_pct": float(figures["transistor_pce_pct"]),
        })
    if not runs:
        sys.exit(f"{path}: no model_fit runs")
    return runs


def finish(figure, axes, name):
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT / name)
    plt.close(figure)


def output_against_load(sweep, record):
    figure, axes = plt.subplots(**FIGURE)
    model = sorted((load, vout) for amplitude, load, vout, _ in sweep if amplitude == NOMINAL_AMPLITUDE_MV)
    axes.semilogx([p[0] for p in model], [p[1] for p in model], label="model")
    measured = sorted((run["load"], run["vout_mv"]) for run in record
                      if run["amplitude_mv"] == NOMINAL_AMPLITUDE_MV)
    axes.semilogx([p[0] for p in measured], [p[1] for p in measured], "o", label="extracted core")
    axes.set_xlabel("Load (Ohm), with 40 pF")
    axes.set_ylabel("vout (mV)")
    axes.set_title("DC output against load, 200 mV link, tt", fontsize=9)
    finish(figure, axes, "datasheet_output_load.png")


def output_against_amplitude(sweep, record):
    figure, axes = plt.subplots(**FIGURE)
    model = sorted((amplitude, vout) for amplitude, load, vout, _ in sweep if load == CODE_LOAD)
    axes.plot([p[0] for p in model], [p[1] for p in model], label="model")
    measured = sorted((run["amplitude_mv"], run["vout_mv"]) for run in record if run["load"] == CODE_LOAD)
    axes.plot([p[0] for p in measured], [p[1] for p in measured], "o", label="extracted core")
    axes.set_xlabel("Link amplitude per terminal (mV peak)")
    axes.set_ylabel("vout (mV)")
    axes.set_title("DC output against amplitude, 1.5 MOhm and 40 pF, tt", fontsize=9)
    finish(figure, axes, "datasheet_output_amplitude.png")


def efficiency_against_load(record):
    figure, axes = plt.subplots(**FIGURE)
    measured = sorted((run["load"], run["pce_pct"]) for run in record
                      if run["amplitude_mv"] == NOMINAL_AMPLITUDE_MV)
    axes.semilogx([p[0] for p in measured], [p[1] for p in measured], "o-", label="extracted core")
    axes.set_xlabel("Load (Ohm), with 40 pF")
    axes.set_ylabel("Power-conversion efficiency (%)")
    axes.set_title("Efficiency against load, 200 mV link, tt", fontsize=9)
    finish(figure, axes, "datasheet_efficiency_load.png")


def main():
    sweep = read_sweep(SWEEP)
    record = read_record(RECORD)
    output_against_load(sweep, record)
    output_against_amplitude(sweep, record)
    efficiency_against_load(record)


if __name__ == "__main__":
    main()
