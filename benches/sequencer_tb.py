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
CELL = re.compile(r"^\s*sky130_fd_sc_hd__(\w+?)(?:_\d+)?\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
BUFFERS = {"buf", "clkbuf"}
OUTPUT_PORT = re.compile(r"^\s*output\s+(?:\[[^\]]*\]\s*)?([A-Za-z_][\w$]*)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;", re.MULTILINE)
NET = re.compile(r"^[A-Za-z_][\w$]*(?:\[\d+\])?$")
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


def netlist_cells(text, ports, direction):
    """The cells of a netlist as (cell, instance, pins), once every port is found."""
    cells = []
    for cell, instance, body in CELL.findall(text):
        pins = {pin: net for pin, net in CONNECTION.findall(body) if net}
        if not pins:
            raise BenchError(f"cell {instance} has no connections that can be read")
        cells.append((cell, instance, pins))
    if not cells:
        raise BenchError("the netlist holds no cells")
    for port in ports:
        if not re.search(rf"^\s*{direction}\s+{re.escape(port)}\s*;", text, re.MULTILINE):
            raise BenchError(f"the netlist has no {direction} {port}")
    return cells


def flop_inputs(text, port):
    """Every flop pin that a port reaches through combinational cells, as (instance, pin)."""
    cells = netlist_cells(text, [port], "input")

    reached = []
    nets, seen = [port], {port}
    while nets:
        net = nets.pop()
        for cell, instance, pins in cells:
            for pin, value in pins.items():
                if value != net or pin in OUTPUT_PINS:
                    continue
                if SEQUENTIAL.match(cell):
                    reached.append((instance, pin))
                    continue
                for output, driven in pins.items():
                    if output in OUTPUT_PINS and driven not in seen:
                        seen.add(driven)
                        nets.append(driven)
    return sorted(set(reached))


def net_loads(text, cells, net):
    """The pins that a net drives, as (cell, instance, pin), and the buffers passed on the way.

    A buffer (buf, clkbuf) is followed as wire, and every pin past it counts, because it passes
    the level on unchanged and what matters is which pins read the net. Any other cell, an
    inverter too, is a load. An output port on the net counts as a load of cell "port".
    """
    outputs = set(OUTPUT_PORT.findall(text))
    assigns = ASSIGN.findall(text)

    loads, buffers = [], []
    nets, seen = [net], {net}
    while nets:
        current = nets.pop()
        if current.split("[")[0] in outputs:
            loads.append(("port", current, None))
        for pair in assigns:
            if not any(re.search(rf"(?<![\w$]){re.escape(current)}(?![\w$\[])", side) for side in pair):
                continue
            if not all(NET.match(side) for side in pair):
                raise BenchError(f"assign {pair[0]} = {pair[1]} is not a plain connection of {current}")
            for alias in pair:
                if alias not in seen:
                    seen.add(alias)
                    nets.append(alias)
        for cell, instance, pins in cells:
            for pin, value in pins.items():
                if value != current or pin in OUTPUT_PINS:
                    continue
                if cell not in BUFFERS:
                    loads.append((cell, instance, pin))
                    continue
                buffers.append(instance)
                for output, driven in pins.items():
                    if output in OUTPUT_PINS and driven not in seen:
                        seen.add(driven)
                        nets.append(driven)
    return loads, buffers


def synchronizer_flops(text, port):
    """Flops in line from an input port, each the only load on the net before it, and the
    buffers between them.

    The line ends at the first net that drives anything but exactly one flop's D input, so a
    two-flop synchronizer whose first flop feeds only the second gives two flops.
    """
    cells = netlist_cells(text, [port], "input")
    by_instance = {instance: pins for _, instance, pins in cells}
    flops, buffers = [], []
    nets = [port]
    while True:
        loads, passed = [], []
        for net in nets:
            found, through = net_loads(text, cells, net)
            loads += found
            passed += through
        if len(loads) != 1:
            break
        cell, instance, pin = loads[0]
        if not SEQUENTIAL.match(cell) or pin != "D" or instance in flops:
            break
        flops.append(instance)
        buffers += passed
        nets = [net for output, net in by_instance[instance].items() if output in OUTPUT_PINS]
    return flops, buffers


def reset_flops(text, ports):
    """The flops with an asynchronous reset or set in the combinational cone of the output ports."""
    cells = netlist_cells(text, ports, "output")
    found, nets, seen = set(), list(ports), set(ports)
    while nets:
        net = nets.pop()
        for cell, instance, pins in cells:
            if not any(pin in OUTPUT_PINS and value == net for pin, value in pins.items()):
                continue
            if SEQUENTIAL.match(cell):
                if "RESET_B" in pins or "SET_B" in pins:
                    found.add(instance)
                continue
            for pin, value in pins.items():
                if pin not in OUTPUT_PINS and value not in seen:
                    seen.add(value)
                    nets.append(value)
    return sorted(found)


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
        # start enters the synchronizer's first flop and nothing else, that flop
        # feeds the second one alone, and a reset moves one flop of the mux decode
        # only, so neither select can pulse
        netlist = (ROOT / NETLIST).read_text() if (ROOT / NETLIST).is_file() else None
        start_inputs = flop_inputs(netlist, "start") if netlist else []
        start_line, start_buffers = synchronizer_flops(netlist, "start") if netlist else ([], [])
        select_resets = reset_flops(netlist, ["sel_out", "sel_mid"]) if netlist else []
        wrong = [f"{instance}.{pin}" for instance, pin in start_inputs if pin != "D"]
        if wrong:
            raise BenchError(f"start reaches flop pins other than D: {', '.join(wrong)}")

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
    print(f"start_flops = {len(start_inputs)}")
    print(f"start_sync_flops = {len(start_line)}")
    print(f"start_sync_buffers = {len(start_buffers)}")
    print(f"select_reset_flops = {len(select_resets)}")
    for target, (failures, checks, unknown) in figures.items():
        print(f"{target}_failures = {failures}")
        print(f"{target}_checks = {checks}")
        print(f"{target}_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
