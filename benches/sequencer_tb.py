#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, on the RTL and on the cell netlist."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/kash_sequencer.sv"
NETLIST = "build/kash_sequencer.v"
MODEL = "model/kash_rectifier.sv"
TESTBENCH = ["tb/kash_sequencer_tb.sv", "tb/test_path.sv", MODEL]
RESET_TESTBENCH = ["tb/kash_reset_tb.sv"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
FLOP_INCLUDE = "netlist_flops.svh"
RUN_SECONDS = 900

# flop cells by the pin that the testbench holds while it loads a state
FLOP_KINDS = {
    "dfrtp": "RESET_FLOP",
    "dfrbp": "RESET_FLOP",
    "dfstp": "SET_FLOP",
    "dfsbp": "SET_FLOP",
    "dfxtp": "PLAIN_FLOP",
    "dfxbp": "PLAIN_FLOP",
}
SEQUENTIAL = re.compile(r"^(df|dl|sdf|edf|sedf)")
INSTANCE = re.compile(r"^\s*sky130_fd_sc_hd__(\w+?)(?:_\d+)?\s+(\S+)\s*\(", re.MULTILINE)
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
COUNT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def netlist_flops(text):
    """Every flop of a Yosys cell netlist as (macro, instance), in netlist order."""
    flops = []
    for cell, instance in INSTANCE.findall(text):
        if not SEQUENTIAL.match(cell):
            continue
        if cell not in FLOP_KINDS:
            raise BenchError(f"the testbench cannot load a power-up state into cell {cell} ({instance})")
        if not IDENTIFIER.match(instance):
            raise BenchError(f"flop instance {instance} is not a plain identifier")
        flops.append((FLOP_KINDS[cell], instance))
    return flops


def flop_include(flops):
    return "".join(f"`{macro}({index}, {instance})\n" for index, (macro, instance) in enumerate(flops))


def parse_counts(text, names):
    """The integer printed once as 'name = N' for each name, or BenchError."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("the run printed no " + ", ".join(missing))
    return found


def tail(path, lines=30):
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def command(arguments, log, what):
    with open(log, "w") as handle:
        try:
            status = subprocess.run(arguments, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=RUN_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} ran past {RUN_SECONDS} s; log {log}")
        except OSError as error:
            raise BenchError(f"{what} could not start: {error}")
    if status != 0:
        raise BenchError(f"{what} exited with status {status}; log {log}:\n{tail(log)}")
    return log.read_text(errors="replace")


def simulate(work, name, top, sources, defines, plusargs, names):
    image = work / f"{name}.vvp"
    compile_arguments = ["iverilog", "-g2012", "-s", top, "-I", str(work), "-o", str(image)]
    compile_arguments += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    command(compile_arguments, work / f"{name}.compile.log", f"iverilog for {name}")
    output = command(["vvp", "-n", str(image)] + plusargs, work / f"{name}.log", f"vvp for {name}")
    try:
        return parse_counts(output, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}; log {work / (name + '.log')}")


def targets(work):
    """RTL and netlist sources, each with its defines."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cell_directory = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [cell_directory / name for name in CELL_MODELS]
    needed = [ROOT / path for path in [RTL, NETLIST, *TESTBENCH, *RESET_TESTBENCH]] + cells
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BenchError("missing " + ", ".join(missing))

    (work / FLOP_INCLUDE).write_text(flop_include(netlist_flops((ROOT / NETLIST).read_text())))
    return {
        "rtl": ([ROOT / RTL], []),
        "netlist": (cells + [ROOT / NETLIST], ["FUNCTIONAL", "UNIT_DELAY=#1", "GATE_NETLIST"]),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_tb-"))
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for target, (design, defines) in targets(work).items():
            counts = simulate(work, f"{target}_sequencer_tb", "kash_sequencer_tb",
                              [ROOT / path for path in TESTBENCH] + design, defines, [],
                              ["failures", "checks"])
            unknown = 0
            for clock in ["low", "high"]:
                plusargs = ["+clock_high"] if clock == "high" else []
                reset = simulate(work, f"{target}_reset_clock_{clock}", "kash_reset_tb",
                                 [ROOT / path for path in RESET_TESTBENCH] + design, defines, plusargs,
                                 ["unknown_outputs", "reset_checkpoints"])
                if reset["reset_checkpoints"] == 0:
                    raise BenchError(f"{target} reset test with the clock {clock} made no checks")
                unknown += reset["unknown_outputs"]
            figures[target] = (counts["failures"], counts["checks"], unknown)
    except BenchError as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1

    rtl, netlist = figures["rtl"], figures["netlist"]
    print(f"failures = {rtl[0] + netlist[0]}")
    print(f"checks = {min(rtl[1], netlist[1])}")
    print(f"unknown_outputs = {rtl[2] + netlist[2]}")
    for target, (failures, checks, unknown) in figures.items():
        print(f"{target}_failures = {failures}")
        print(f"{target}_checks = {checks}")
        print(f"{target}_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
