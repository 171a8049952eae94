#!/usr/bin/env python3
"""Drain-current expressions against ngspice, on a lattice and along the rectifier's own waveforms."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np  # noqa: E402

from drain_current import (BOLTZMANN_OVER_Q, NMOS_COLUMNS, NMOS_GATE, NMOS_INPUT, NMOS_MODEL,  # noqa: E402
                           NMOS_PARAMETERS, PMOS_COLUMNS, PMOS_HI, PMOS_INPUT, PMOS_MODEL, PMOS_PARAMETERS, STEP,
                           BenchError, cell_devices, device_geometry, extract_nmos, extract_pmos, lattice_size,
                           nmos_current, nmos_deck, pmos_current, pmos_deck, read_sweep, simulate)

WELLS = os.path.join(ROOT, "design", "rectifier_wells.spice")

# Scoring rule of the design review
EXCLUDE_UT = 2.0
FLOOR_FRACTION = 0.01
FLOOR_CURRENT = 10e-12
MIN_POINTS = 20

# Operating points, each into 40 pF with 1 kOhm a side: (name, load in Ohm, link peak in V)
WAVEFORMS = (
    ("code_075", 0.75e6, 0.20),
    ("code_150", 1.5e6, 0.20),
    ("code_300", 3.0e6, 0.20),
    ("load_1k", 1e3, 0.20),
    ("load_10k", 1e4, 0.20),
    ("load_40meg", 40e6, 0.20),
    ("link_150", 1.5e6, 0.15),
    ("link_250", 1.5e6, 0.25),
)
LINK_FREQUENCY = 100e3
TSTOP = 2e-3

# Ten periods for the settling check, and one more so that they lie inside what is saved
SAVED_PERIODS = 11

# vout must move less than this from the mean of five periods to the next, or the
# waveform is not the steady state that the score stands for
SETTLE_LIMIT = 1e-3

# Bias axes of each kind: PMOS (input, hi) from its n-well, NMOS (gate, input) from lo
AXES = {"pmos": ("vin", "vhi"), "nmos": ("vgate", "vin")}
KINDS = {"pmos": PMOS_MODEL, "nmos": NMOS_MODEL}


def forward_drop(kind, first, second):
    """Drop across the device in its forward direction: input over hi for the PMOS, lo over the
    input for the NMOS. Positive is forward."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if kind == "pmos":
        return first - second
    if kind == "nmos":
        return -second
    raise BenchError(f"unknown device kind {kind!r}")


def device_current(kind, first, second, params, thermal):
    if kind == "pmos":
        return pmos_current(first, second, params, thermal)
    return nmos_current(first, second, params, thermal)


# Scoring

def score(points, thermal, devices=None):
    """Largest error of each region, in percent, as the design review defines it.

    points: iterable of (device, region, vds, simulated, modelled, label), region "fwd"
    or "rev"; the label (any value) comes back with the worst point of each region.
    devices: those that must be present, by default every device among the points.
    """
    regions = {}
    for device, region, vds, simulated, modelled, label in points:
        if region not in ("fwd", "rev"):
            raise BenchError(f"unknown region {region!r}")
        values = (float(vds), float(simulated), float(modelled))
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{device} {region}: a point is not a number")
        regions.setdefault((device, region), []).append(values + (label,))

    if devices is None:
        devices = sorted({device for device, _ in regions})
    if not devices:
        raise BenchError("no points to score")
    result = {"fwd": 0.0, "rev": 0.0, "worst": {}, "count": {}}
    for device in devices:
        for region in ("fwd", "rev"):
            kept = [row for row in regions.get((device, region), []) if abs(row[0]) >= EXCLUDE_UT * thermal]
            if len(kept) < MIN_POINTS:
                raise BenchError(f"{device} {region}: {len(kept)} points, at least {MIN_POINTS} needed")
            simulated = np.array([row[1] for row in kept])
            modelled = np.array([row[2] for row in kept])
            floor = max(FLOOR_FRACTION * np.max(np.abs(simulated)), FLOOR_CURRENT)
            errors = np.abs(modelled - simulated) / np.maximum(np.abs(simulated), floor)
            worst = int(np.argmax(errors))
            percent = 100.0 * float(errors[worst])
            result["worst"][(device, region)] = (percent, kept[worst][3])
            result["count"][(device, region)] = len(kept)
            result[region] = max(result[region], percent)
    result["error"] = max(result["fwd"], result["rev"])
    return result


# Charge per link period

def region_charges(time, drop, current):
    """Charge carried while the drop is forward and while it is reversed, by the trapezoid
    rule, each step split where the drop crosses zero."""
    time = np.asarray(time, float)
    drop = np.asarray(drop, float)
    current = np.asarray(current, float)
    if not (len(time) == len(drop) == len(current)) or len(time) < 2:
        raise BenchError("a waveform needs at least two points of time, drop and current")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(drop)) or not np.all(np.isfinite(current)):
        raise BenchError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")

    forward = reverse = 0.0
    for k in range(len(time) - 1):
        t0, t1 = time[k], time[k + 1]
        d0, d1 = drop[k], drop[k + 1]
        i0, i1 = current[k], current[k + 1]
        if (d0 > 0) == (d1 > 0) or d0 == d1:
            charge = 0.5 * (i0 + i1) * (t1 - t0)
            if d0 + d1 > 0:
                forward += charge
            else:
                reverse += charge
            continue
        fraction = d0 / (d0 - d1)
        t_cross = t0 + fraction * (t1 - t0)
        i_cross = i0 + fraction * (i1 - i0)
        first = 0.5 * (i0 + i_cross) * (t_cross - t0)
        second = 0.5 * (i_cross + i1) * (t1 - t_cross)
        if d0 > 0:
            forward, reverse = forward + first, reverse + second
        else:
            forward, reverse = forward + second, reverse + first
    return forward, reverse


def charge_score(rows, period):
    """Largest error of forward and reverse charge, in percent, over every device and waveform.

    rows: iterable of (kind, region, simulated, modelled, label), charges in coulombs over one
    period. Each kind and region is floored at 1% of its own largest simulated charge, and at
    10 pA over the period. Every row's error also comes back unfloored, with whether its charge
    lies under the floor.
    """
    regions = {}
    for kind, region, simulated, modelled, label in rows:
        if region not in ("fwd", "rev"):
            raise BenchError(f"unknown region {region!r}")
        if not (math.isfinite(simulated) and math.isfinite(modelled)):
            raise BenchError(f"{kind} {region} {label}: a charge is not a number")
        regions.setdefault((kind, region), []).append((float(simulated), float(modelled), label))
    if not regions:
        raise BenchError("no charges to score")

    result = {"fwd": 0.0, "rev": 0.0, "worst": {}, "floor": {}, "errors": []}
    for kind in sorted({kind for kind, _ in regions}):
        for region in ("fwd", "rev"):
            kept = regions.get((kind, region))
            if not kept:
                raise BenchError(f"{kind} {region}: no charge to score")
            simulated = np.array([row[0] for row in kept])
            modelled = np.array([row[1] for row in kept])
            if np.max(np.abs(simulated)) == 0.0:
                raise BenchError(f"{kind} {region}: ngspice gives no charge at all")
            floor = max(FLOOR_FRACTION * np.max(np.abs(simulated)), FLOOR_CURRENT * period)
            deviation = np.abs(modelled - simulated)
            errors = deviation / np.maximum(np.abs(simulated), floor)
            worst = int(np.argmax(errors))
            percent = 100.0 * float(errors[worst])
            result["worst"][(kind, region)] = (percent, kept[worst][2])
            result["floor"][(kind, region)] = floor
            result[region] = max(result[region], percent)
            for error, charge, miss, row in zip(errors, simulated, deviation, kept):
                unfloored = miss / abs(charge) if charge != 0.0 else (0.0 if miss == 0.0 else math.inf)
                result["errors"].append((kind, region, 100.0 * float(error), 100.0 * float(unfloored),
                                         bool(abs(charge) < floor), row[2]))
    result["error"] = max(result["fwd"], result["rev"])
    return result


def run_figures(charges):
    """Each run's charge error by kind and region, the largest over its devices, as
    (scored, unfloored, floored). floored is true where any of those charges lies under the floor."""
    figures = {}
    for kind, region, error, unfloored, floored, (_, waveform) in charges["errors"]:
        key = (waveform, kind, region)
        scored, raw, under = figures.get(key, (0.0, 0.0, False))
        figures[key] = (max(scored, error), max(raw, unfloored), under or floored)
    return figures


def pmos_forward_reach(waveforms, thermal, multiple=EXCLUDE_UT):
    """Largest PMOS forward drop along the runs, the run that gives it, and the share of the PMOS
    forward charge carried with at least multiple Ut across the device."""
    largest, where = 0.0, None
    total = beyond = 0.0
    for waveform, record in waveforms.items():
        for name, (first, second, current) in record["devices"].items():
            if not name.startswith("pmos_"):
                continue
            drop = forward_drop("pmos", first, second)
            if np.max(drop) > largest:
                largest, where = float(np.max(drop)), waveform
            total += region_charges(record["time"], drop, current)[0]
            beyond += region_charges(record["time"], drop - multiple * thermal, current)[0]
    if total <= 0.0:
        raise BenchError("the PMOS carries no forward charge along the runs")
    return largest, where, beyond / total


# Waveforms of the extracted core

def subcircuit_ports(path, name):
    if not os.path.isfile(path):
        raise BenchError(f"no netlist at {path}")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
                return fields[2:]
    raise BenchError(f"no subcircuit {name} in {path}")


def top_node(net):
    return "0" if net == "vss" else net


def node_vector(net, ports):
    """Voltage of a core net in the bench, or None for ground."""
    if net in ports:
        node = top_node(net)
        return None if node == "0" else f"v({node})"
    return f"v(xcore.{net})"


def finger_vectors(kind, instance):
    device = f"@m.xcore.{instance.lower()}.m{KINDS[kind]}"
    return [f"{device}[id]", f"{device}[ibd]", f"{device}[ibs]"]


def cell_layout(netlist):
    """Every rectifier device of the core with the nets that bias it.

    A PMOS must have its n-well on its gate, and an NMOS its body on lo, as in the cell.
    """
    layout = []
    for kind, model in KINDS.items():
        for device in cell_devices(netlist, model):
            if kind == "pmos" and device["body"] != device["gate"]:
                raise BenchError(f"a PMOS on {device['input']} has its well off its gate")
            if kind == "nmos" and device["body"] != device["outer"]:
                raise BenchError(f"an NMOS on {device['input']} has its body off lo")
            layout.append(dict(device, kind=kind, name=f"{kind}_{device['input']}"))
    return sorted(layout, key=lambda device: device["name"])


def waveform_columns(layout, ports):
    nets = set()
    for device in layout:
        nets.update((device["gate"], device["outer"], device["input"]))
    columns = ["v(vout)"] + sorted({node_vector(net, ports) for net in nets} - {None, "v(vout)"})
    for device in layout:
        for instance, _, _, _ in device["fingers"]:
            columns += finger_vectors(device["kind"], instance)
    return columns


def waveform_deck(header, netlist, ports, wells_ports, load, amplitude, columns, output):
    period = 1.0 / LINK_FREQUENCY
    core_nodes = " ".join(top_node(port) for port in ports)
    wells_nodes = " ".join(top_node(port) for port in wells_ports)
    return "\n".join([
        f"* Extracted rectifier core into {load:g} Ohm and 40 pF, link {amplitude:g} V peak",
        f".include {header}",
        f".include {netlist}",
        f".include {WELLS}",
        "",
        f"Vlinkp link_p 0 sin(0 {amplitude:g} {LINK_FREQUENCY:g})",
        f"Vlinkn link_n 0 sin(0 {-amplitude:g} {LINK_FREQUENCY:g})",
        "Rsourcep link_p rf_p 1k",
        "Rsourcen link_n rf_n 1k",
        f"Xcore {core_nodes} rectifier_core",
        f"Xwells {wells_nodes} rectifier_wells",
        f"Rload vout 0 {load:g}",
        "Cload vout 0 40p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        # With the 20 ns step limit the trapezoidal rule stalls at 10 kOhm, where the n-well
        # junctions to the substrate are forward biased every cycle
        "option method=gear",
        f"save {' '.join(columns)}",
        f"tran 20n {TSTOP:g} {TSTOP - SAVED_PERIODS * period:g} 20n",
        f"wrdata {output} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])


def read_columns(path, columns):
    """wrdata output: a header of names, then time and the named columns."""
    if not os.path.isfile(path):
        raise BenchError(f"no simulation output at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    names = [name.lower() for name in lines[0][1:]]
    if names != [name.lower() for name in columns]:
        raise BenchError(f"{path}: the columns are not those saved")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns) + 1:
            raise BenchError(f"{path}: expected {len(columns) + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def settling(time, vout, period):
    """Mean vout over the last five periods less the mean over the five before."""
    end = time[-1]

    def mean(start, stop):
        grid = np.linspace(start, stop, 2001)
        return float(np.mean(np.interp(grid, time, vout)))

    if time[0] > end - 10 * period + 1e-12:
        raise BenchError("the waveform holds less than ten link periods")
    return mean(end - 5 * period, end) - mean(end - 10 * period, end - 5 * period)


def last_period(time, vectors, period):
    """The last link period, with points added at both ends."""
    end = time[-1]
    start = end - period
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return grid, {name: np.interp(grid, time, values) for name, values in vectors.items()}


def device_waveform(device, vectors, ports):
    """Bias (first, second) and ngspice's own static current out of the measured terminal
    (hi for the PMOS, the input for the NMOS), summed over the fingers.

    ngspice gives [id] as the channel current's magnitude, so its direction is taken from the
    channel voltages, high end to low. [ibd] and [ibs] are forward junction currents, out of
    the body for the NMOS and into it for the PMOS.
    """
    def voltage(net):
        name = node_vector(net, ports)
        if name is None:
            return np.zeros_like(next(iter(vectors.values())))
        if name not in vectors:
            raise BenchError(f"{name} is missing from the waveform")
        return vectors[name]

    kind = device["kind"]
    reference = voltage(device["body"])
    if kind == "pmos":
        first = voltage(device["input"]) - reference
        second = voltage(device["outer"]) - reference
        terminal = device["outer"]
        body_sign = -1.0
    else:
        first = voltage(device["gate"]) - reference
        second = voltage(device["input"]) - reference
        terminal = device["input"]
        body_sign = 1.0

    current = np.zeros_like(first)
    for instance, drain, source, _ in device["fingers"]:
        channel, drain_junction, source_junction = (vectors.get(name.lower()) for name in
                                                    finger_vectors(kind, instance))
        if channel is None or drain_junction is None or source_junction is None:
            raise BenchError(f"the currents of {instance} are missing from the waveform")
        if np.min(channel) < -1e-12 - 1e-6 * np.max(np.abs(channel)):
            raise BenchError(f"{instance}: ngspice gives a negative channel current, so its direction is unknown")
        toward_drain = np.sign(voltage(source) - voltage(drain))
        if terminal == drain:
            current += toward_drain * channel + body_sign * drain_junction
        elif terminal == source:
            current += -toward_drain * channel + body_sign * source_junction
        else:
            raise BenchError(f"{instance} does not reach {terminal}")
    return first, second, current


def simulate_waveforms(header, netlist, layout, work):
    ports = subcircuit_ports(netlist, "rectifier_core")
    wells_ports = subcircuit_ports(WELLS, "rectifier_wells")
    columns = waveform_columns(layout, ports)
    period = 1.0 / LINK_FREQUENCY
    waveforms = {}
    for name, load, amplitude in WAVEFORMS:
        output = f"waveform_{name}.txt"
        simulate(waveform_deck(header, netlist, ports, wells_ports, load, amplitude, columns, output),
                 f"waveform_{name}", work)
        time, vectors = read_columns(os.path.join(work, output), columns)
        settle = settling(time, vectors["v(vout)"], period)
        grid, last = last_period(time, vectors, period)
        devices = {device["name"]: device_waveform(device, last, ports) for device in layout}
        waveforms[name] = {"time": grid, "devices": devices, "settle": settle,
                           "vout": float(np.mean(last["v(vout)"]))}
    return waveforms


# Lattice bounds from the waveforms

def region_bounds(samples):
    """Bounds of each region's biases, out to the lattice step.

    samples: {kind: [(first, second), ...]} over every device and waveform. The NMOS is also
    bounded in its gate over its input, because its gate and input swing in antiphase and
    never reach their extremes together. The PMOS drop is left unbounded, because at tt it
    stays under 2 Ut in steady state, where the lattice scores nothing and the charge score counts.
    """
    bounds = {}
    for kind, pairs in samples.items():
        first = np.concatenate([pair[0] for pair in pairs])
        second = np.concatenate([pair[1] for pair in pairs])
        drop = forward_drop(kind, first, second)
        axes = (first, second, first - second) if kind == "nmos" else (first, second)
        for region, mask in (("fwd", drop > 0), ("rev", drop < 0)):
            if not np.any(mask):
                raise BenchError(f"{kind} never runs {region} along the waveforms")
            bounds[(kind, region)] = tuple(
                (round(math.floor(np.min(axis[mask]) / STEP + 1e-9) * STEP, 6),
                 round(math.ceil(np.max(axis[mask]) / STEP - 1e-9) * STEP, 6))
                for axis in axes)
    return bounds


def within(bounds, first, second):
    return all(low - 1e-9 <= value <= high + 1e-9
               for (low, high), value in zip(bounds, (first, second, first - second)))


def sweep_spans(bounds, kind, extraction):
    """Lattice of a kind: both regions' bounds and the extraction points."""
    spans = []
    for axis in range(2):
        low = min([bounds[(kind, region)][axis][0] for region in ("fwd", "rev")] + [extraction[axis][0]])
        high = max([bounds[(kind, region)][axis][1] for region in ("fwd", "rev")] + [extraction[axis][1]])
        spans.append((low, high))
    return spans


# Grids

def lattice_points(kind, sweep, params, thermal, bounds):
    points = []
    model = device_current(kind, sweep.first, sweep.second, params, thermal)
    drops = forward_drop(kind, sweep.first, sweep.second)
    for first, second, drop, simulated, modelled in zip(sweep.first, sweep.second, drops, sweep.current, model):
        if drop == 0:
            continue
        region = "fwd" if drop > 0 else "rev"
        if not within(bounds[(kind, region)], first, second):
            continue
        vds = drop if kind == "pmos" else second
        points.append((kind, region, vds, simulated, modelled, (first, second)))
    return points


def evaluate(pmos, nmos, hi_share, thermal, bounds):
    """Parameters from the named points, then the score over both grids within the bounds."""
    pmos_params, pmos_residual = extract_pmos(pmos, hi_share, thermal)
    nmos_params, nmos_residual = extract_nmos(nmos, thermal)
    points = (lattice_points("pmos", pmos, pmos_params, thermal, bounds)
              + lattice_points("nmos", nmos, nmos_params, thermal, bounds))
    return pmos_params, nmos_params, (pmos_residual, nmos_residual), score(points, thermal, ("pmos", "nmos"))


def charge_rows(waveforms, params, thermal):
    """Forward and reverse charge of every device over the last period, ngspice and expression."""
    rows = []
    for waveform, record in waveforms.items():
        for name, (first, second, simulated) in record["devices"].items():
            kind = name.split("_")[0]
            drop = forward_drop(kind, first, second)
            modelled = device_current(kind, first, second, params[kind], thermal)
            sim_fwd, sim_rev = region_charges(record["time"], drop, simulated)
            model_fwd, model_rev = region_charges(record["time"], drop, modelled)
            rows.append((kind, "fwd", sim_fwd, model_fwd, (name, waveform)))
            rows.append((kind, "rev", sim_rev, model_rev, (name, waveform)))
    return rows


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not work:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    period = 1.0 / LINK_FREQUENCY

    pmos_geometry = device_geometry(netlist, PMOS_MODEL, "drain")
    nmos_geometry = device_geometry(netlist, NMOS_MODEL, "source")

    # hi junction share of the well current at equal bias
    hi_share = pmos_geometry["ad"] / (pmos_geometry["ad"] + pmos_geometry["as"])
    perimeter_share = pmos_geometry["pd"] / (pmos_geometry["pd"] + pmos_geometry["ps"])
    if abs(hi_share - perimeter_share) > 0.01 * hi_share:
        raise BenchError("PMOS drain and source junctions are not in proportion, so the well current can't be split")

    # Operating waveforms first, since they bound the lattice
    layout = cell_layout(netlist)
    waveforms = simulate_waveforms(header, netlist, layout, work)
    samples = {"pmos": [], "nmos": []}
    for record in waveforms.values():
        for name, (first, second, _) in record["devices"].items():
            samples[name.split("_")[0]].append((first, second))
    bounds = region_bounds(samples)

    pmos_spans = sweep_spans(bounds, "pmos", (PMOS_INPUT, PMOS_HI))
    nmos_spans = sweep_spans(bounds, "nmos", (NMOS_GATE, NMOS_INPUT))
    simulate(pmos_deck(header, pmos_geometry, "pmos.txt", *pmos_spans), "pmos", work)
    simulate(nmos_deck(header, nmos_geometry, "nmos.txt", *nmos_spans), "nmos", work)
    pmos = read_sweep(os.path.join(work, "pmos.txt"), PMOS_COLUMNS,
                      lattice_size(pmos_spans[0]) * lattice_size(pmos_spans[1]), +1)
    nmos = read_sweep(os.path.join(work, "nmos.txt"), NMOS_COLUMNS,
                      lattice_size(nmos_spans[0]) * lattice_size(nmos_spans[1]), -1)

    pmos_params, nmos_params, residuals, lattice = evaluate(pmos, nmos, hi_share, thermal, bounds)
    charges = charge_score(charge_rows(waveforms, {"pmos": pmos_params, "nmos": nmos_params}, thermal), period)

    print(f"pmos_extraction_residual_pct = {100.0 * residuals[0]:.3g}")
    print(f"nmos_extraction_residual_pct = {100.0 * residuals[1]:.3g}")
    for kind, params, keys in (("pmos", pmos_params, PMOS_PARAMETERS), ("nmos", nmos_params, NMOS_PARAMETERS)):
        for key in keys:
            print(f"{kind}_{key} = {params[key]:.6g}")

    for name, record in waveforms.items():
        print(f"{name}_vout_mv = {1e3 * record['vout']:.4g}")
        print(f"{name}_settle_mv = {1e3 * record['settle']:.3g}")
    for name, record in waveforms.items():
        if abs(record["settle"]) > SETTLE_LIMIT:
            raise BenchError(f"{name}: vout still moves by {1e3 * record['settle']:.3g} mV over five periods")

    for (kind, region), limits in sorted(bounds.items()):
        first_axis, second_axis = AXES[kind]
        for axis, (low, high) in zip((first_axis, second_axis, f"{first_axis}_{second_axis}"), limits):
            print(f"{kind}_{region}_{axis}_low = {low + 0.0:.4g}")
            print(f"{kind}_{region}_{axis}_high = {high + 0.0:.4g}")

    for (kind, region), (percent, bias) in sorted(lattice["worst"].items()):
        print(f"lattice_{kind}_{region}_pct = {percent:.4g}")
        print(f"lattice_{kind}_{region}_points = {lattice['count'][(kind, region)]}")
        for axis, value in zip(AXES[kind], bias):
            print(f"lattice_{kind}_{region}_worst_{axis} = {round(value, 4) + 0.0:.4g}")
    figures = run_figures(charges)
    for name in waveforms:
        for kind in ("pmos", "nmos"):
            for region in ("fwd", "rev"):
                print(f"charge_{name}_{kind}_{region}_pct = {figures[(name, kind, region)][0]:.4g}")
    for (kind, region), (percent, (device, waveform)) in sorted(charges["worst"].items()):
        print(f"charge_{kind}_{region}_pct = {percent:.4g}")
        print(f"charge_{kind}_{region}_worst: {device} along {waveform}", file=sys.stderr)

    # The floor can hide a large relative error on a tiny charge, so each run's figure that
    # it touched is printed again without it. error_pct stays floored.
    for (kind, region), floor in sorted(charges["floor"].items()):
        print(f"charge_{kind}_{region}_floor_fc = {1e15 * floor:.4g}")
    floored = [(key, raw) for key, (_, raw, under) in figures.items() if under]
    for (name, kind, region), raw in floored:
        print(f"charge_{name}_{kind}_{region}_unfloored_pct = {raw:.4g}")
    print(f"charge_floored_figures = {len(floored)}")

    largest, where, beyond = pmos_forward_reach(waveforms, thermal)
    print(f"pmos_fwd_drop_max_mv = {1e3 * largest:.4g}")
    print(f"pmos_fwd_drop_max_ut = {largest / thermal:.3g}")
    print(f"pmos_fwd_charge_over_2ut_pct = {100.0 * beyond:.3g}")
    print(f"pmos_fwd_drop_max: along {where}", file=sys.stderr)

    print(f"lattice_fwd_pct = {lattice['fwd']:.4g}")
    print(f"lattice_rev_pct = {lattice['rev']:.4g}")
    print(f"charge_fwd_pct = {charges['fwd']:.4g}")
    print(f"charge_rev_pct = {charges['rev']:.4g}")
    print(f"lattice_pct = {lattice['error']:.4g}")
    print(f"charge_pct = {charges['error']:.4g}")
    print(f"error_fwd_pct = {max(lattice['fwd'], charges['fwd']):.4g}")
    print(f"error_rev_pct = {max(lattice['rev'], charges['rev']):.4g}")
    print(f"error_pct = {max(lattice['error'], charges['error']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"drain_model: {error}", file=sys.stderr)
        sys.exit(1)
