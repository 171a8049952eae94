#!/usr/bin/env python3
"""Parameters of the rectifier model from block simulations at one corner."""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import drain_model  # noqa: E402
from drain_model import BenchError  # noqa: E402

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
WELLS = os.path.join(ROOT, "design", "rectifier_wells.spice")
CELL_INPUTS = {"cell1_p": "rf_p", "cell1_n": "rf_n", "cell2_p": "rf_p", "cell2_n": "rf_n"}
NODES = {"vss": 0, "vmid": 1, "vout": 2}
LINK_FREQUENCY = 100e3
SOURCE_RESISTANCE = 1e3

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
                    raise BenchError(f"{fields[0]} sits on {net}, not on vss, vmid or vout")
            junctions.append((fields[0], fields[1], fields[2], fields[3], values["area"], values["perim"]))
    if not junctions:
        raise BenchError(f"no junctions in {path}")
    return junctions


# Decks

def run_print(deck_text, name, work, names):
    """Runs a deck whose control section prints NAME = VALUE lines, and reads them from its log."""
    drain_model.simulate(deck_text, name, work)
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


def coupling_ratio(header, netlist, work):
    """Cell input over link, antiphase drive with every node at 0 V."""
    keys = [f"ratio_{node}" for node in CELL_INPUTS]
    lines = [
        "* Coupling ratio of the core's cell inputs at 0 V",
        f".include {header}",
        f".include {netlist}",
        f".include {WELLS}",
        "Vlinkp rf_p 0 dc 0 ac 1",
        "Vlinkn rf_n 0 dc 0 ac 1 180",
        "Vmid vmid 0 0",
        "Vout vout 0 0",
        "Xcore rf_p rf_n vmid vout 0 rectifier_core",
        "Xwells vmid vout 0 rectifier_wells",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LINK_FREQUENCY:g} {LINK_FREQUENCY:g}",
    ]
    for node, link in CELL_INPUTS.items():
        lines.append(f"let ratio_{node} = real(v(xcore.{node})/v({link}))")
    lines += [f"print {' '.join(keys)}", ".endc", ".end", ""]
    values = run_print("\n".join(lines), "coupling", work, keys)
    return {node: values[f"ratio_{node}"] for node in CELL_INPUTS}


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
    drain_model.simulate(deck, f"junction_{name}", work)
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
    fit = drain_model.junction_fit(low_bias, forward_current(low_bias) - conductance * low_bias,
                                   high_bias, forward_current(high_bias) - conductance * high_bias, thermal)
    return fit["junction_current"], fit["junction_n"], conductance


# Fit

def fit(header, netlist, work, temperature):
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    thermal = drain_model.BOLTZMANN_OVER_Q * (temperature + 273.15)
    params = {"thermal_voltage": thermal, "link_frequency": LINK_FREQUENCY, "source_resistance": SOURCE_RESISTANCE}

    # devices, as drain_model extracts them
    pmos_geometry = drain_model.device_geometry(netlist, drain_model.PMOS_MODEL, "drain")
    nmos_geometry = drain_model.device_geometry(netlist, drain_model.NMOS_MODEL, "source")
    hi_share = pmos_geometry["ad"] / (pmos_geometry["ad"] + pmos_geometry["as"])
    drain_model.simulate(drain_model.pmos_deck(header, pmos_geometry, "pmos.txt"), "pmos", work)
    drain_model.simulate(drain_model.nmos_deck(header, nmos_geometry, "nmos.txt"), "nmos", work)
    pmos_rows = drain_model.lattice_size(drain_model.PMOS_INPUT) * drain_model.lattice_size(drain_model.PMOS_HI)
    nmos_rows = drain_model.lattice_size(drain_model.NMOS_GATE) * drain_model.lattice_size(drain_model.NMOS_INPUT)
    pmos = drain_model.read_sweep(os.path.join(work, "pmos.txt"), drain_model.PMOS_COLUMNS, pmos_rows, +1)
    nmos = drain_model.read_sweep(os.path.join(work, "nmos.txt"), drain_model.NMOS_COLUMNS, nmos_rows, -1)
    pmos_params, _ = drain_model.extract_pmos(pmos, hi_share, thermal)
    nmos_params, _ = drain_model.extract_nmos(nmos, thermal)
    for key in drain_model.PMOS_PARAMETERS:
        params[f"pmos_{key}"] = pmos_params[key]
    for key in drain_model.NMOS_PARAMETERS:
        params[f"nmos_{key}"] = nmos_params[key]

    # The input's own junction to the well scales from the hi junction by area
    params["pmos_input_junction_current"] = pmos_params["junction_current"] * (1.0 - hi_share) / hi_share

    # coupling and parasitic capacitance of each cell input
    units, plain = capacitors(netlist)
    sizes = sorted({size for pair in units.values() for size in pair})
    if not sizes:
        raise BenchError(f"no {MIM_MODEL} in {netlist}")
    unit = unit_capacitance(header, sizes, work)
    ratios = coupling_ratio(header, netlist, work)
    for node, link in CELL_INPUTS.items():
        pair = frozenset((node, link))
        coupling = sum(count * unit[size] for size, count in units.get(pair, {}).items()) + plain.get(pair, 0.0)
        if coupling <= 0:
            raise BenchError(f"no coupling capacitor from {link} to {node}")
        ratio = ratios[node]
        if not 0.0 < ratio <= 1.0:
            raise BenchError(f"{node} follows the link by {ratio:g}")
        params[f"{node}_coupling"] = coupling
        params[f"{node}_parasitic"] = max(coupling * (1.0 / ratio - 1.0), 0.0)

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
        handle.write("# junction anode cathode saturation_current ideality conductance (nodes 0 vss, 1 vmid, 2 vout)\n")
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
