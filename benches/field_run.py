#!/usr/bin/env python3
"""Runs the field-output deck on the kash_top netlist that signoff gives, with the
core's well junctions added inside it."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kash_top_sim import NetlistError, simulation_netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "field_output.sp")


class BenchError(Exception):
    pass


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not work:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")

    with open(netlist) as handle:
        text = simulation_netlist(handle.read(), os.path.dirname(os.path.abspath(netlist)), wires=False)
    ip = os.path.join(work, "kash_top_wells.spice")
    with open(ip, "w") as handle:
        handle.write(text)

    with open(DECK) as handle:
        deck = handle.read()
    # The header's parameters come after the deck's own defaults, so that they win
    includes = f".include {os.path.abspath(header)}\n.include {ip}\n\n.control"
    deck = deck.replace(".control", includes, 1)
    path = os.path.join(work, "field_output.sp")
    with open(path, "w") as handle:
        handle.write(deck)

    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(work, "field_output.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^error", output, re.M | re.I):
        raise BenchError(f"ngspice failed on {path}, see field_output.log")
    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    names = {name for name, _ in figures}
    if "vout_mv" not in names:
        raise BenchError("ngspice printed no vout_mv, see field_output.log")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, OSError) as error:
        print(f"field_run: {error}", file=sys.stderr)
        sys.exit(1)
