#!/usr/bin/env python3
"""Buffer error over mismatch samples, extracted against schematic, from two buffer_dc runs."""

import glob
import os
import re
import statistics
import sys

PATTERN = "tt_vhi_0.6_vlo_0.3_sample_*"


def signed_errors(root):
    """The level error of largest magnitude in each sample's run, in mV, with its sign."""
    errors = {}
    for folder in glob.glob(os.path.join(root, "spec", "buffer_dc", PATTERN)):
        sample = int(folder.rsplit("_", 1)[1])
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        levels = [float(value) for value in re.findall(r"^level_error\s*=\s*(\S+)", text, re.M)]
        printed = re.search(r"^error_mv = (\S+)", text, re.M)
        if len(levels) != 11 or not printed:
            raise SystemExit(f"buffer_sigma: sample {sample} in {root} did not read eleven levels")
        worst = 1e3 * max(levels, key=abs)
        if abs(abs(worst) - float(printed.group(1))) > 1e-3:
            raise SystemExit(f"buffer_sigma: sample {sample} in {root} disagrees with its error_mv")
        errors[sample] = worst
    if not errors:
        raise SystemExit(f"buffer_sigma: no samples under {root}")
    return errors


def main(extracted_root, schematic_root):
    extracted = signed_errors(extracted_root)
    schematic = signed_errors(schematic_root)
    if sorted(extracted) != sorted(schematic):
        raise SystemExit("buffer_sigma: the two runs hold different samples")

    print("sample  extracted_mv  schematic_mv")
    for sample in sorted(extracted):
        print(f"{sample:6d}  {extracted[sample]:12.4f}  {schematic[sample]:12.4f}")
    print()
    rows = []
    for errors in (extracted, schematic):
        values = list(errors.values())
        rows.append((statistics.mean(values), statistics.stdev(values), max(abs(v) for v in values)))
    print("statistic     extracted_mv  schematic_mv")
    for name, index in (("mean", 0), ("sigma", 1), ("worst |error|", 2)):
        print(f"{name:13s} {rows[0][index]:12.4f}  {rows[1][index]:12.4f}")
    print()
    print(f"sigma extracted / schematic = {rows[0][1] / rows[1][1]:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
