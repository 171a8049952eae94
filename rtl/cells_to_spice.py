#!/usr/bin/env python3
"""Write a Yosys JSON cell netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

DEFAULT_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (pins, text)} for every subcircuit in a SPICE library."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None

    cells = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        start = index
        header = words[1:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise NetlistError(f"{path}: subcircuit {header[0]} has no .ends")
        name = header[0]
        pins = [word for word in header[1:] if "=" not in word]
        cells[name] = (pins, "\n".join(lines[start:index + 1]))
        index += 1

    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return cells


def read_netlist(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} has no 'modules' table; is it a Yosys write_json netlist?")
    if top not in modules:
        raise NetlistError(f"{path} has no module {top} (found: {', '.join(sorted(modules)) or 'none'})")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no '{key}' table")
    return modules, module


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def net_names(module):
    """Name every net bit after its port, else its public wire, else n<bit>."""
    names = {}
    for port, entry in module["ports"].items():
        bits = entry.get("bits", [])
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant '{bit}'; constants must come from tie cells")
            name = spice_name(port) if len(bits) == 1 else f"{spice_name(port)}_{position}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net; insert a buffer in synthesis")
            names[bit] = name

    for wire, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        bits = entry.get("bits", [])
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                name = spice_name(wire) if len(bits) == 1 else f"{spice_name(wire)}_{position}"
                names[bit] = f"w_{name}"
    return names


def check_unique(nodes):
    """Fail when two different nets would share a SPICE name; ngspice ignores case."""
    seen = {}
    for name, net in nodes:
        key = name.lower()
        if key in seen and seen[key][1] != net:
            raise NetlistError(f"nets {seen[key][0]} and {name} would be one SPICE node; rename one in the RTL")
        seen.setdefault(key, (name, net))


def port_order(module, names, order):
    """The subcircuit's ports in the given order, which must name each port bit once."""
    bits = ["vdd", "vss"]
    for port, entry in module["ports"].items():
        bits += [names[bit] for bit in entry.get("bits", [])]
    if order is None:
        return bits
    duplicates = sorted({name for name in order if order.count(name) > 1})
    if duplicates:
        raise NetlistError(f"port order names {', '.join(duplicates)} twice")
    missing = [name for name in bits if name not in order]
    unknown = [name for name in order if name not in bits]
    if missing or unknown:
        raise NetlistError("port order does not match the module: "
                           f"missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    return list(order)


def read_instance(path, cell):
    """Nodes of the one instance of cell in a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = [line.split() for line in lines
             if line.split()[0][0].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise NetlistError(f"{path} holds {len(found)} instances of {cell}, not one")
    return found[0][1:-1]


def check_instance(ports, nodes, path):
    """Each instance node is its port's net: the port name, test_ before a tester pin or _test after the rail."""
    if len(nodes) != len(ports):
        raise NetlistError(f"the instance in {path} has {len(nodes)} nodes for {len(ports)} ports")
    for port, node in zip(ports, nodes):
        if node not in (port, f"test_{port}", f"{port}_test"):
            raise NetlistError(f"port {port} meets net {node} in {path}; the port order and the instance disagree")


def instance_line(number, cell_name, cell, kit, names, directions):
    kind = cell.get("type")
    if kind not in kit:
        raise NetlistError(f"cell {cell_name}: type {kind} has no subcircuit in the cell library")
    pins, _ = kit[kind]
    connections = cell.get("connections", {})

    unknown = sorted(set(connections) - set(pins))
    if unknown:
        raise NetlistError(f"cell {cell_name} ({kind}): pin {', '.join(unknown)} is not a port of the library subcircuit")

    nodes = []
    for pin in pins:
        if pin in POWER_PINS:
            nodes.append(POWER_PINS[pin])
            continue
        if pin not in connections:
            # An unused output (LO of a tie cell giving a 1) gets a net of its own.
            if directions.get(kind, {}).get(pin) == "output":
                nodes.append(f"x{number}_{pin.lower()}")
                continue
            raise NetlistError(f"cell {cell_name} ({kind}): library pin {pin} is not connected")
        bits = connections[pin]
        if len(bits) != 1:
            raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} has {len(bits)} bits")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is tied to constant '{bit}'; "
                               "constants must come from tie cells")
        nodes.append(names.setdefault(bit, f"n{bit}"))
    return f"x{number} {' '.join(nodes)} {kind}"


def convert(netlist_path, kit_path, top, order=None, instance=None):
    """Return the subcircuit text, the used cell names and the library."""
    modules, module = read_netlist(netlist_path, top)
    kit = read_kit(kit_path)
    names = net_names(module)
    directions = {kind: {pin: entry.get("direction") for pin, entry in body.get("ports", {}).items()}
                  for kind, body in modules.items() if kind != top}

    ports = port_order(module, names, order)
    if instance is not None:
        check_instance(ports, read_instance(instance, top), instance)

    lines = []
    used = []
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        lines.append(instance_line(number, cell_name, cell, kit, names, directions))
        if cell["type"] not in used:
            used.append(cell["type"])
    if not lines:
        raise NetlistError(f"module {top} has no cells")

    power = sorted(set(POWER_PINS.values()))
    nodes = [(name, ("power", name)) for name in power] + [(name, bit) for bit, name in names.items()]
    named = set(names.values()) | set(power)
    for line in lines:
        nodes += [(node, ("spare", node)) for node in line.split()[1:-1] if node not in named]
    check_unique(nodes)

    text = [f".subckt {top} {' '.join(ports)}"] + lines + [f".ends {top}"]
    return "\n".join(text), sorted(used), kit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write; the used library cells go beside it")
    parser.add_argument("--top", default="kash_sequencer")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="SPICE library of the standard cells")
    parser.add_argument("--ports", help="subcircuit ports in order, supplies included, separated by spaces")
    parser.add_argument("--instance", help="SPICE file whose one instance of the subcircuit must match the port order")
    arguments = parser.parse_args(argv)
    order = arguments.ports.split() if arguments.ports else None

    try:
        subcircuit, used, kit = convert(arguments.netlist, arguments.kit, arguments.top, order, arguments.instance)
    except NetlistError as error:
        print(f"cells_to_spice: error: {error}", file=sys.stderr)
        return 1

    stem, _ = os.path.splitext(arguments.output)
    cells_path = stem + "_cells.spice"
    tool = "rtl/cells_to_spice.py"

    with open(cells_path, "w") as handle:
        handle.write(f"* Generated by {tool}: the used subcircuits of {arguments.kit}\n\n")
        for name in used:
            handle.write(kit[name][1] + "\n\n")

    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by {tool} from {arguments.netlist}, do not edit\n")
        handle.write(f".include {os.path.basename(cells_path)}\n\n")
        handle.write(subcircuit + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
