#!/usr/bin/env python3
"""Runs the reference's start-up or restart deck on the netlist that signoff gives.

The decks probe the start-up branch and the reference resistor by their schematic
instance names. An extracted netlist renumbers its devices and may split one into
fingers, so each probe is rewritten to the devices that sit on the same nets.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "design", "bias_reference.spice")
DECKS = {"startup": "startup.sp", "restart": "restart.sp"}
FIXTURE = "reference_fixture.spice"
SUBCIRCUIT = "bias_reference"
INSTANCE = "xreference"
PROBE = re.compile(r"@([mr])\.xreference\.(\w+)\.(\w+)\[(\w+)\]")


class BenchError(Exception):
    pass


def read_devices(path):
    """Each device of the reference in a netlist: name, nets and model."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)

    devices = {}
    inside = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == SUBCIRCUIT
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
            if not models:
                raise BenchError(f"no kit model on line: {line}")
            devices[fields[0].lower()] = (fields[1:models[0]], fields[models[0]])
    if not devices:
        raise BenchError(f"no subcircuit {SUBCIRCUIT} in {path}")
    return devices


def family(model):
    return re.sub(r"_\dp\d+$", "", model)


def counterparts(name, schematic, netlist):
    """Devices of the netlist drawn for one schematic device, each with its sign.

    A transistor matches on its gate and on its drain and source in either order,
    and the sign is -1 where they are swapped. A resistor matches on one end, the
    schematic's first, so a dummy strip with both ends on vss never matches.
    """
    nets, model = schematic[name]
    found = []
    for other, (other_nets, other_model) in netlist.items():
        if family(other_model) != family(model):
            continue
        if "fet" in model:
            drain, gate, source = nets[:3]
            if other_nets[1] != gate or {other_nets[0], other_nets[2]} != {drain, source} or drain == source:
                continue
            found.append((other, other_model, 1 if other_nets[0] == drain else -1))
        elif nets[0] in other_nets[:2] and other_nets[0] != other_nets[1]:
            found.append((other, other_model, 1 if other_nets[0] == nets[0] else -1))
    if not found:
        raise BenchError(f"no device in the netlist matches {name} of the schematic")
    if "res" in model and len(found) > 1:
        raise BenchError(f"{len(found)} resistor pieces end on {nets[0]}, where one was expected")
    return found


def vector(kind, instance, model, quantity):
    if kind == "m":
        return f"@m.{INSTANCE}.{instance}.m{model}[{quantity}]"
    if model.endswith(tuple(f"_{w}" for w in ("0p35", "0p69", "1p41", "2p85", "5p73"))):
        return f"@r.{INSTANCE}.{instance}.x0.rend1[{quantity}]"
    return f"@r.{INSTANCE}.{instance}.rend1[{quantity}]"


def rewrite(deck, schematic, netlist):
    """The deck with every schematic probe replaced by its counterparts."""
    def expand(match, saving):
        kind, name, _, quantity = match.groups()
        pieces = counterparts(name, schematic, netlist)
        if saving:
            return " ".join(vector(kind, other, model, quantity) for other, model, _ in pieces)
        terms = " + ".join(f"({sign})*{vector(kind, other, model, quantity)}" for other, model, sign in pieces)
        return f"({terms})"

    lines = []
    for line in deck.splitlines():
        saving = line.split()[:1] in (["save"], ["+"])
        lines.append(PROBE.sub(lambda match: expand(match, saving), line))
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        raise BenchError(f"usage: reference_run.py {'|'.join(DECKS)}")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not work:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")

    with open(os.path.join(ROOT, "benches", DECKS[sys.argv[1]])) as handle:
        deck = handle.read()
    deck = rewrite(deck, read_devices(SCHEMATIC), read_devices(netlist))
    deck = deck.replace(f".include {FIXTURE}", f".include {os.path.join(ROOT, 'benches', FIXTURE)}")

    # The header's parameters come after the deck's own defaults, so that they win
    includes = f".include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n\n.control"
    deck = deck.replace(".control", includes, 1)

    path = os.path.join(work, f"{sys.argv[1]}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, f"{sys.argv[1]}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^error", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed on {path}, see {sys.argv[1]}.log")

    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    if not figures:
        raise BenchError(f"ngspice printed no figure, see {sys.argv[1]}.log")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reference_run: {error}", file=sys.stderr)
        sys.exit(1)
