#!/usr/bin/env python3
"""Least link amplitude for a given DC output, from one corner's rectifier_dc runs."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z0-9_]+) += +(\S+)")
FOLDER = re.compile(r"^(\w+?)_amplitude_([0-9.eE+-]+)$")


def read_runs(folder, corner):
    """Every figure that each run's run.log holds, by amplitude in mV."""
    runs = {}
    for log in sorted(folder.glob(f"{corner}_amplitude_*/run.log")):
        match = FOLDER.match(log.parent.name)
        if not match or match.group(1) != corner:
            continue
        figures = {}
        for line in log.read_text().splitlines():
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = found.group(2)
        if "vout_mv" not in figures:
            sys.exit(f"{log}: no vout_mv")
        runs[round(1e3 * float(match.group(2)), 3)] = figures
    if len(runs) < 2:
        sys.exit(f"{folder}: fewer than two {corner} runs")
    return dict(sorted(runs.items()))


def least_amplitude(runs, target):
    """First rise through the target, interpolated linearly between the bracketing runs."""
    points = [(amplitude, float(figures["vout_mv"])) for amplitude, figures in runs.items()]
    for (low, below), (high, above) in zip(points, points[1:]):
        if below < target <= above:
            return low + (target - below) * (high - low) / (above - below), (low, below), (high, above)
    return None, None, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the bench's folder under signoff sim --out, spec/rectifier_dc")
    parser.add_argument("corner")
    parser.add_argument("--target-mv", type=float, default=100.0)
    arguments = parser.parse_args()

    runs = read_runs(arguments.folder, arguments.corner)

    # Table of every figure
    names = list(next(iter(runs.values())))
    print("corner amplitude_mv " + " ".join(names))
    for amplitude, figures in runs.items():
        print(f"{arguments.corner} {amplitude:g} " + " ".join(figures.get(name, "-") for name in names))

    # Crossing
    least, below, above = least_amplitude(runs, arguments.target_mv)
    if least is None:
        print(f"# {arguments.corner}: vout never rises through {arguments.target_mv:g} mV between "
              f"{min(runs):g} and {max(runs):g} mV")
        return 1
    print(f"# {arguments.corner}: vout rises through {arguments.target_mv:g} mV between {below[0]:g} mV "
          f"({below[1]:g} mV out) and {above[0]:g} mV ({above[1]:g} mV out), interpolated linearly")
    falls = [amplitude for amplitude, figures in runs.items()
             if amplitude > above[0] and float(figures["vout_mv"]) < arguments.target_mv]
    if falls:
        print(f"# {arguments.corner}: vout falls below {arguments.target_mv:g} mV again at "
              + ", ".join(f"{amplitude:g}" for amplitude in falls) + " mV")
    print(f"least_amplitude_mv {arguments.corner} = {least:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
