#!/usr/bin/env python3
"""Parameters of the rectifier model from block simulations at one corner."""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import drain_current  # noqa: E402
from drain_current import BenchError  # noqa: E402

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
WELLS = os.path.join(ROOT, "design", "rectifier_wells.spice")
CELL_INPUTS = {"cell1_p": "rf_p", "cell1_n": "rf_n", "cell2_p": "rf_p", "cell2_n": "rf_n"}
NODES = {"vss": 0, "vmid": 1, "vout": 2, "cell1_p": 3, "cell1_n": 4, "cell2_p": 5, "cell2_n": 6}
LINK_FREQUENCY = 100e3
SOURCE_RESISTANCE = 1e3

# Range over which make model-record compares the model with the extracted core, as amplitude
# (V peak) and load (Ohm); the model warns outside it
COMPARED = {"tt": (0.1, 0.3, 47e3, 20e6)}
COMPARED_CODES = (0.2, 0.2, 0.75e6, 3.0e6)

# Junction sweep, cathode voltage with the anode on ground
JUNCTION_SWEEP = (-0.40, 1.00, 0.05)
JUNCTION_FORWARD = (0.25, 0.35)
JUNCTION_REVERSE = (0.50, 1.00)


# Netlist reading

def numbers(line):
    values = {}
    for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise BenchError(f"{line.split()[0]}: {key} = {text} is not a plain number") from None
    return values


def capacitors(path):
    """MIM units by net pair and size, and plain capacitors by net pair."""
    if not os.path.isfile(path):
        raise BenchError(f"no netlist at {path}")
    units, plain = {}, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "Xx" and fields[3] == MIM_MODEL:
                values = numbers(line)
                if "w" not in values or "l" not in values:
                    raise BenchError(f"{fields[0]} lacks w or l")
                pair = frozenset(fields[1:3])
                size = (values["w"], values["l"])
                count = values.get("m", 1.0) * values.get("mf", 1.0)
                units.setdefault(pair, {}).setdefault(size, 0.0)
                units[pair][size] += count
            elif len(fields) >= 4 and fields[0][0] in "Cc" and "{" not in line:
                try:
                    value = float(fields[3])
                except ValueError:
                    continue
                pair = frozenset(fields[1:3])
                plain[pair] = plain.get(pair, 0.0) + value
    return units, plain


def wells_junctions(path=WELLS):
    """Diodes of rectifier_wells as (name, anode, cathode, model, area, perimeter)."""
    if not os.path.isfile(path):
        raise BenchError(f"no wells netlist at {path}")
    junctions = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or fields[0][0] not in "Xx" or "diode" not in fields[3]:
                continue
            values = numbers(line)
            if "area" not in values or "perim" not in values:
                raise BenchError(f"{fields[0]} lacks area or perim")
            for net in fields[1:3]:
                if net not in NODES:
                    raise BenchError(f"{fields[0]} sits on {net}, which is not a node of the core")
            if NODES[fields[1]] > NODES["vout"] or (NODES[fields[2]] > NODES["vout"] and fields[1] != "vss"):
                raise BenchError(f"{fields[0]} joins a cell input other than as a cathode with its anode on vss")
            junctions.append((fields[0], fields[1], fields[2], fields[3], values["area"], values["perim"]))
    if not junctions:
        raise BenchError(f"no junctions in {path}")
    return junctions


def subcircuit_ports(path, name):
    """Port names of a subcircuit, read from its .subckt line and its continuations."""
    if not os.path.isfile(path):
        raise BenchError(f"no netlist at {path}")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise BenchError(f"{name} in {path} has no ports")
            return ports
    raise BenchError(f"no subcircuit {name} in {path}")


def instance(name, subcircuit, ports):
    """An instance whose ports join top-level nets of the same names, vss on ground."""
    return " ".join([name] + ["0" if port == "vss" else port for port in ports] + [subcircuit])


def core_instances(netlist):
    """The core and its wells as deck lines, and each cell input's node name in the deck."""
    core = subcircuit_ports(netlist, "rectifier_core")
    wells = subcircuit_ports(WELLS, "rectifier_wells")
    for port in ("rf_p", "rf_n", "vmid", "vout", "vss"):
        if port not in core:
            raise BenchError(f"rectifier_core has no port {port}")
    for port in wells:
        if port not in core:
            raise BenchError(f"rectifier_wells port {port} is not a port of rectifier_core")
    lines = [instance("Xcore", "rectifier_core", core), instance("Xwells", "rectifier_wells", wells)]
    inputs = {node: node if node in core else f"xcore.{node}" for node in CELL_INPUTS}
    return lines, inputs


# Decks

def run_print(deck_text, name, work, names):
    """Runs a deck whose control section prints NAME = VALUE lines, and reads them from its log."""
    drain_current.simulate(deck_text, name, work)
    with open(os.path.join(work, f"{name}.log")) as handle:
        text = handle.read()
    values = {}
    for key in names:
        found = re.findall(rf"^\s*{key}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"{name}: {key} missing from {name}.log")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name}: {key} = {found[-1]} is not a number") from None
        if not math.isfinite(values[key]):
            raise BenchError(f"{name}: {key} is not finite")
    return values


def unit_capacitance(header, sizes, work):
    """Capacitance of one MIM unit of each size, from its current at the link frequency."""
    lines = [f"* MIM units at the corner", f".include {header}"]
    keys = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"Vunit{index} top{index} 0 dc 0 ac 1",
                  f"Xunit{index} top{index} 0 {MIM_MODEL} w={width:g} l={length:g}"]
        keys.append(f"unit{index}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {LINK_FREQUENCY:g} {LINK_FREQUENCY:g}"]
    for index, key in enumerate(keys):
        lines.append(f"let {key} = abs(imag(i(Vunit{index})))/(2*pi*{LINK_FREQUENCY:g})")
    lines += [f"print {' '.join(keys)}", ".endc", ".end", ""]
    values = run_print("\n".join(lines), "mim_units", work, keys)
    return {size: values[key] for size, key in zip(sizes, keys)}


def input_admittance(header, netlist, work):
    """Link over cell input, antiphase drive with every node at 0 V.

    The real part of v(link)/v(input) is 1 + Cp/Cc whatever the devices conduct, because their
    conductance at 0 V only adds an imaginary part there.
    """
    keys = [f"link_over_{node}" for node in CELL_INPUTS]
    instances, inputs = core_instances(netlist)
    lines = [
        "* Cell input admittance of the core at 0 V",
        f".include {header}",
        f".include {netlist}",
        f".include {WELLS}",
        "Vlinkp rf_p 0 dc 0 ac 1",
        "Vlinkn rf_n 0 dc 0 ac 1 180",
        "Vmid vmid 0 0",
        "Vout vout 0 0",
        *instances,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LINK_FREQUENCY:g} {LINK_FREQUENCY:g}",
    ]
    for node, link in CELL_INPUTS.items():
        lines.append(f"let link_over_{node} = real(v({link})/v({inputs[node]}))")
    lines += [f"print {' '.join(keys)}", ".endc", ".end", ""]
    values = run_print("\n".join(lines), "coupling", work, keys)
    return {node: values[f"link_over_{node}"] for node in CELL_INPUTS}


def node_capacitance(header, netlist, work):
    """Capacitance of vmid and of vout to AC ground, every node at 0 V, from the imaginary part
    of each node's admittance; vout's excludes the load's own capacitor.

    The cell inputs are held at 0 V where the core has them as ports. Otherwise a device that
    conducts at 0 V (the fast PMOS) puts part of a coupling capacitor on the node.
    """
    instances, inputs = core_instances(netlist)
    holds = [f"Vhold_{node} {node} 0 0" for node, name in inputs.items() if name == node]
    values = {}
    for node in ("vmid", "vout"):
        lines = [
            f"* Capacitance of {node} at 0 V",
            f".include {header}",
            f".include {netlist}",
            f".include {WELLS}",
            "Vlinkp rf_p 0 0",
            "Vlinkn rf_n 0 0",
            f"Vmid vmid 0 dc 0 {'ac 1' if node == 'vmid' else ''}",
            f"Vout vout 0 dc 0 {'ac 1' if node == 'vout' else ''}",
            *holds,
            *instances,
            ".control",
            "set num_threads=1",
            f"ac lin 1 {LINK_FREQUENCY:g} {LINK_FREQUENCY:g}",
            f"let {node}_capacitance = imag(-i(V{node[1:]}))/(2*pi*{LINK_FREQUENCY:g})",
            f"print {node}_capacitance",
            ".endc",
            ".end",
            "",
        ]
        key = f"{node}_capacitance"
        values[key] = run_print("\n".join(lines), f"capacitance_{node}", work, [key])[key]
        if not values[key] > 0:
            raise BenchError(f"{node} reads {values[key]:g} F to ground")
    return values


def junction_sweep(header, junction, work, thermal):
    """Saturation current, ideality and conductance of one wells diode, anode on ground."""
    name, _, _, model, area, perimeter = junction
    low, high, step = JUNCTION_SWEEP
    output = f"junction_{name}.txt"
    deck = "\n".join([
        f"* {name} of rectifier_wells, anode on ground",
        f".include {header}",
        "Vcathode cathode 0 0",
        f"Xjunction 0 cathode {model} area={area:g} perim={perimeter:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc Vcathode {low:g} {high:g} {step:g}",
        f"wrdata {output} i(Vcathode)",
        ".endc",
        ".end",
        "",
    ])
    drain_current.simulate(deck, f"junction_{name}", work)
    path = os.path.join(work, output)
    if not os.path.isfile(path):
        raise BenchError(f"no simulation output at {path}")
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2:
        raise BenchError(f"{path} holds no data")
    for fields in lines[1:]:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: a value is not a number") from None
    data = np.array(rows)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: garbled rows")

    def forward_current(bias):
        index = int(np.argmin(np.abs(data[:, 0] + bias)))
        if abs(data[index, 0] + bias) > 1e-6:
            raise BenchError(f"{path}: no point at {-bias:g} V")
        return float(data[index, 1])

    # i(Vcathode) is the forward current, into the source's positive end
    reverse_low, reverse_high = JUNCTION_REVERSE
    conductance = (forward_current(-reverse_low) - forward_current(-reverse_high)) / (reverse_high - reverse_low)
    low_bias, high_bias = JUNCTION_FORWARD
    fit = drain_current.junction_fit(low_bias, forward_current(low_bias) - conductance * low_bias,
                                   high_bias, forward_current(high_bias) - conductance * high_bias, thermal)
    return fit["junction_current"], fit["junction_n"], conductance


def parasitic(coupling, link_over_input, node):
    """Capacitance from a cell input to AC ground, from the real part of v(link)/v(input)."""
    if not 1.0 <= link_over_input < 2.0:
        raise BenchError(f"{node} follows the link by 1/{link_over_input:g}")
    return coupling * (link_over_input - 1.0)


# Fit

def fit(header, netlist, work, temperature):
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    thermal = drain_current.BOLTZMANN_OVER_Q * (temperature + 273.15)
    params = {"thermal_voltage": thermal, "link_frequency": LINK_FREQUENCY, "source_resistance": SOURCE_RESISTANCE}

    # devices, as drain_model extracts them
    pmos_geometry = drain_current.device_geometry(netlist, drain_current.PMOS_MODEL, "drain")
    nmos_geometry = drain_current.device_geometry(netlist, drain_current.NMOS_MODEL, "source")
    hi_share = pmos_geometry["ad"] / (pmos_geometry["ad"] + pmos_geometry["as"])
    drain_current.simulate(drain_current.pmos_deck(header, pmos_geometry, "pmos.txt"), "pmos", work)
    drain_current.simulate(drain_current.nmos_deck(header, nmos_geometry, "nmos.txt"), "nmos", work)
    pmos_rows = drain_current.lattice_size(drain_current.PMOS_INPUT) * drain_current.lattice_size(drain_current.PMOS_HI)
    nmos_rows = drain_current.lattice_size(drain_current.NMOS_GATE) * drain_current.lattice_size(drain_current.NMOS_INPUT)
    pmos = drain_current.read_sweep(os.path.join(work, "pmos.txt"), drain_current.PMOS_COLUMNS, pmos_rows, +1)
    nmos = drain_current.read_sweep(os.path.join(work, "nmos.txt"), drain_current.NMOS_COLUMNS, nmos_rows, -1)
    pmos_params, _ = drain_current.extract_pmos(pmos, hi_share, thermal)
    nmos_params, _ = drain_current.extract_nmos(nmos, thermal)
    for key in drain_current.PMOS_PARAMETERS:
        params[f"pmos_{key}"] = pmos_params[key]
    for key in drain_current.NMOS_PARAMETERS:
        params[f"nmos_{key}"] = nmos_params[key]

    # The input's own junction to the well scales from the hi junction by area
    params["pmos_input_junction_current"] = pmos_params["junction_current"] * (1.0 - hi_share) / hi_share

    # coupling and parasitic capacitance of each cell input
    units, plain = capacitors(netlist)
    sizes = sorted({size for pair in units.values() for size in pair})
    if not sizes:
        raise BenchError(f"no {MIM_MODEL} in {netlist}")
    unit = unit_capacitance(header, sizes, work)
    inverse_ratios = input_admittance(header, netlist, work)
    for node, link in CELL_INPUTS.items():
        pair = frozenset((node, link))
        coupling = sum(count * unit[size] for size, count in units.get(pair, {}).items()) + plain.get(pair, 0.0)
        if coupling <= 0:
            raise BenchError(f"no coupling capacitor from {link} to {node}")
        params[f"{node}_coupling"] = coupling
        params[f"{node}_parasitic"] = parasitic(coupling, inverse_ratios[node], node)

    params.update(node_capacitance(header, netlist, work))

    # well junctions beside the core
    junctions = wells_junctions()
    rows = []
    for junction in junctions:
        saturation, ideality, conductance = junction_sweep(header, junction, work, thermal)
        rows.append((junction[0], NODES[junction[1]], NODES[junction[2]], saturation, ideality, conductance))
    return params, rows


def write_parameters(path, params, junctions, command, corner):
    with open(path, "w") as handle:
        handle.write(f"# Generated at {corner} by model/fit_parameters.py, run by {command}; do not edit\n")
        for key, value in params.items():
            # None stands for a term that is linear, written as 0
            value = 0.0 if value is None else value
            handle.write(f"{key} {value:.9g}\n")
        low, high, lightest, heaviest = COMPARED.get(corner, COMPARED_CODES)
        handle.write(f"compared_amplitude_low {low:g}\ncompared_amplitude_high {high:g}\n")
        handle.write(f"compared_load_low {lightest:g}\ncompared_load_high {heaviest:g}\n")
        handle.write("# junction anode cathode saturation_current ideality conductance\n")
        handle.write("# (nodes 0 vss, 1 vmid, 2 vout, 3 cell1_p, 4 cell1_n, 5 cell2_p, 6 cell2_n)\n")
        for name, anode, cathode, saturation, ideality, conductance in junctions:
            handle.write(f"junction {anode} {cathode} {saturation:.9g} {ideality:.9g} {conductance:.9g}\n")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not work:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    params, junctions = fit(header, netlist, work, temperature)
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(work, "kash_params.txt")
    write_parameters(path, params, junctions, "python3 model/fit_parameters.py", corner)
    for key, value in params.items():
        print(f"{key} = {0.0 if value is None else value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fit_parameters: {error}", file=sys.stderr)
        sys.exit(1)
