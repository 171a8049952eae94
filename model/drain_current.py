"""Drain current of the rectifier cell's devices, and its parameters from an ngspice sweep."""

import math
import os
import re
import subprocess

# Only small solves here, so numpy's BLAS is held to one thread beside the other benches
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

PMOS_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
NMOS_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
GEOMETRY = ("w", "l", "nf", "ad", "as", "pd", "ps")
BOLTZMANN_OVER_Q = 8.617333262e-5

# Extraction sweep, 25 mV steps, holding every named point
# PMOS voltages are from its n-well (which is its gate), NMOS voltages from lo.
STEP = 0.025
PMOS_INPUT = (-0.35, 0.35)
PMOS_HI = (-0.10, 0.30)
NMOS_INPUT = (-0.35, 0.40)
NMOS_GATE = (-0.15, 0.25)

PMOS_PARAMETERS = ("specific_current", "onset_voltage", "slope", "slope_voltage", "sigma", "dibl_voltage",
                   "junction_current", "junction_n", "junction_conductance")
NMOS_PARAMETERS = ("specific_current", "threshold", "gate_slope", "sigma", "junction_current", "junction_n",
                   "junction_conductance")
PMOS_COLUMNS = ["v(input)", "v(hi)", "i(Vhi)", "i(Vwell)"]
NMOS_COLUMNS = ["v(gate)", "v(input)", "i(Vinput)", "i(Vbody)"]

# Named extraction points, (input, hi) for the PMOS and (gate, input) for the NMOS
PMOS_POINTS = {
    "weak_low": (-0.30, -0.05),
    "weak_mid": (-0.20, 0.05),
    "weak_high": (-0.10, 0.15),
    "short_vds": (-0.05, 0.05),
    "long_vds": (-0.30, 0.05),
    "knee": (0.35, 0.20),
}
PMOS_JUNCTION_POINTS = {"junction_reverse": -0.10, "junction_low": 0.25, "junction_high": 0.30}
NMOS_POINTS = {
    "weak_low": (-0.10, -0.20),
    "weak_high": (0.05, -0.20),
    "short_blocking": (0.10, 0.10),
    "long_blocking": (0.10, 0.40),
    "knee": (0.20, -0.20),
}
NMOS_JUNCTION_POINTS = {"junction_reverse": (-0.15, 0.40), "junction_low": (-0.15, -0.20),
                        "junction_high": (-0.15, -0.35)}

# The reverse point's own diode current is small, so a few rounds settle the three junction terms
JUNCTION_ROUNDS = 8


class BenchError(Exception):
    pass


# Expressions

def interpolation(x):
    """EKV interpolation ln^2(1 + e^(x/2)), e^x in weak and x^2/4 in strong inversion."""
    return np.logaddexp(0.0, np.asarray(x, float) / 2.0) ** 2


def pinch(bias, slope, slope_voltage):
    """Terminal bias over its junction, scaled by a slope factor that grows as m (1 + V / V_K)."""
    bias = np.asarray(bias, float)
    if slope_voltage is None:
        return bias / slope
    return slope_voltage * np.log1p(bias / slope_voltage) / slope


def dibl(vds, params):
    sigma = params["sigma"]
    saturation = params.get("dibl_voltage")
    magnitude = np.abs(vds)
    if saturation is None:
        return sigma * magnitude
    return sigma * saturation * (1.0 - np.exp(-magnitude / saturation))


def channel(source_bias, drain_bias, gate_drive, params, thermal):
    """I_S [F(q_s) - F(q_d)], each terminal given by the forward bias of its junction."""
    shift = gate_drive + dibl(source_bias - drain_bias, params)
    slope = params["slope"]
    growth = params.get("slope_voltage")
    source_term = (pinch(source_bias, slope, growth) + shift) / thermal
    drain_term = (pinch(drain_bias, slope, growth) + shift) / thermal
    return params["specific_current"] * (interpolation(source_term) - interpolation(drain_term))


def junction(bias, params, thermal):
    """Diode current and the simulator's conductance across it, forward positive."""
    exponent = np.asarray(bias, float) / (params["junction_n"] * thermal)
    return params["junction_current"] * np.expm1(exponent) + params["junction_conductance"] * bias


def pmos_current(v_input, v_hi, params, thermal):
    """Current delivered into hi, voltages from the n-well, which is also the gate."""
    v_input = np.asarray(v_input, float)
    v_hi = np.asarray(v_hi, float)
    gate_drive = -params["onset_voltage"]
    return channel(v_input, v_hi, gate_drive, params, thermal) - junction(v_hi, params, thermal)


def nmos_current(v_gate, v_input, params, thermal):
    """Current delivered into the input from lo, voltages from lo (source and body)."""
    v_gate = np.asarray(v_gate, float)
    v_input = np.asarray(v_input, float)
    gate_drive = (v_gate - params["threshold"]) / params["gate_slope"]
    zero = np.zeros_like(v_input)
    return channel(-v_input, zero, gate_drive, params, thermal) + junction(-v_input, params, thermal)


# Extraction

def refine(residual, start, iterations=100):
    """Damped Gauss-Newton on the named points, from the step-by-step estimate."""
    values = np.array(start, float)
    damping = 1e-3
    current = residual(values)
    if not np.all(np.isfinite(current)):
        raise BenchError("the first estimate of the parameters is not usable")
    for _ in range(iterations):
        jacobian = np.zeros((len(current), len(values)))
        for k in range(len(values)):
            step = 1e-5 * max(abs(values[k]), 1e-3)
            upper, lower = values.copy(), values.copy()
            upper[k] += step
            lower[k] -= step
            jacobian[:, k] = (residual(upper) - residual(lower)) / (2.0 * step)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial_residual = residual(values + delta)
            if np.all(np.isfinite(trial_residual)) and np.sum(trial_residual ** 2) < np.sum(current ** 2):
                values, current = values + delta, trial_residual
                damping = max(damping / 4.0, 1e-9)
                improved = True
                break
            damping *= 8.0
        if not improved or np.max(np.abs(delta)) < 1e-12:
            break
    return values, float(np.max(np.abs(current)))


def inverse(value):
    """1 / value, with None standing for an infinite voltage (a term that is linear)."""
    if value is None or abs(value) < 1e-12:
        return None
    return 1.0 / value


def nearest_root(function, low, high):
    """Root by bisection, or where the function comes nearest zero when it never crosses.

    The step-by-step estimate only starts the refinement, so a miss here is mended there.
    """
    grid = np.linspace(low, high, 61)
    values = np.array([function(value) for value in grid])
    crossings = np.nonzero(values[:-1] * values[1:] <= 0)[0]
    if len(crossings):
        return bisect(function, grid[crossings[0]], grid[crossings[0] + 1])
    return float(grid[int(np.argmin(np.abs(values)))])


def bisect(function, low, high, steps=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise BenchError("an extraction equation has no root in its range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def junction_fit(bias_low, current_low, bias_high, current_high, thermal):
    if current_low <= 0 or current_high <= current_low:
        raise BenchError("junction extraction points carry no forward current")

    def ratio_error(ideality):
        growth = math.expm1(bias_high / (ideality * thermal)) / math.expm1(bias_low / (ideality * thermal))
        return math.log(growth) - math.log(current_high / current_low)

    ideality = bisect(ratio_error, 0.5, 5.0)
    saturation = current_high / math.expm1(bias_high / (ideality * thermal))
    return {"junction_current": saturation, "junction_n": ideality}


def dibl_fit(lengths, logs, thermal):
    """sigma and V_D from log currents at one source bias and three |Vds|."""
    (d1, d2, d3), (z1, z2, z3) = lengths, logs
    first, second = z2 - z1, z3 - z2
    if first <= 0 or second <= 0:
        raise BenchError("current does not rise with |Vds| at the DIBL points")

    def ratio(voltage):
        return (math.exp(-d1 / voltage) - math.exp(-d2 / voltage)) / (math.exp(-d2 / voltage) - math.exp(-d3 / voltage))

    if first / second <= (d2 - d1) / (d3 - d2):
        return thermal * first / (d2 - d1), None
    voltage = bisect(lambda v: ratio(v) - first / second, 0.01, 100.0)
    sigma = thermal * first / (voltage * (math.exp(-d1 / voltage) - math.exp(-d2 / voltage)))
    return sigma, voltage


def anchor_to_knee(params, name, bracket, device, kind, anchor, knee, sweep, thermal):
    """Specific current held to the anchor's channel current, and the parameter name set so the
    device current meets the simulated one at the knee."""
    current, channel_current = device
    anchor_current, anchor_offset = anchor

    def scaled(value):
        trial = dict(params, specific_current=1.0, **{name: value})
        unit = abs(float(current(*anchor_current, trial, thermal) + anchor_offset(trial)))
        trial["specific_current"] = channel_current / unit
        return trial

    if sweep.current_at(*knee) <= 0:
        raise BenchError(f"the {kind} knee point carries no forward current")

    def knee_error(value):
        trial = scaled(value)
        return math.log(float(current(*knee, trial, thermal)) / sweep.current_at(*knee))

    return scaled(nearest_root(knee_error, *bracket))


def extract_pmos(sweep, hi_share, thermal):
    # Both junctions at equal bias carry no channel current, and hi holds its share by area
    reverse = PMOS_JUNCTION_POINTS["junction_reverse"]
    low = PMOS_JUNCTION_POINTS["junction_low"]
    high = PMOS_JUNCTION_POINTS["junction_high"]
    params = {"junction_current": 0.0, "junction_n": 1.0}
    for _ in range(JUNCTION_ROUNDS):
        diode = (1.0 / hi_share) * params["junction_current"] * math.expm1(reverse / (params["junction_n"] * thermal))
        conductance = (sweep.junction_at(reverse, reverse) - diode) / (2.0 * reverse)
        params = junction_fit(low, hi_share * (sweep.junction_at(low, low) - 2.0 * conductance * low),
                              high, hi_share * (sweep.junction_at(high, high) - 2.0 * conductance * high), thermal)
    params["junction_conductance"] = conductance

    def channel_at(name):
        v_input, v_hi = PMOS_POINTS[name]
        return abs(sweep.current_at(v_input, v_hi) + float(junction(v_hi, params, thermal)))

    # Slope and its growth from three weak-inversion points at one |Vds|, to second order
    names = ("weak_low", "weak_mid", "weak_high")
    biases = [PMOS_POINTS[name][1] for name in names]
    logs = [thermal * math.log(channel_at(name)) for name in names]
    matrix = np.array([[biases[1] - biases[0], -(biases[1] ** 2 - biases[0] ** 2)],
                       [biases[2] - biases[1], -(biases[2] ** 2 - biases[1] ** 2)]])
    linear, quadratic = np.linalg.solve(matrix, [logs[1] - logs[0], logs[2] - logs[1]])
    if linear <= 0:
        raise BenchError("the PMOS weak-inversion points do not rise with their bias")
    params.update(slope=1.0 / linear, slope_voltage=inverse(2.0 * quadratic / linear))

    # DIBL from three |Vds| at one source bias, less the drain's own term
    names = ("short_vds", "weak_mid", "long_vds")
    lengths, logs = [], []
    for name in names:
        v_input, v_hi = PMOS_POINTS[name]
        drain_factor = 1.0 - math.exp(pinch(v_input, params["slope"], params["slope_voltage"]) / thermal
                                      - pinch(v_hi, params["slope"], params["slope_voltage"]) / thermal)
        lengths.append(v_hi - v_input)
        logs.append(math.log(channel_at(name) / drain_factor))
    params["sigma"], params["dibl_voltage"] = dibl_fit(lengths, logs, thermal)

    # Specific current and onset voltage from a weak point and the knee
    anchor = PMOS_POINTS["weak_mid"]
    knee = PMOS_POINTS["knee"]

    params = anchor_to_knee(params, "onset_voltage", (-0.5, 1.0), (pmos_current, channel_at("weak_mid")), "PMOS",
                            (anchor, lambda trial: float(junction(anchor[1], trial, thermal))), knee, sweep, thermal)

    # Refine all six on the six points together
    points = [PMOS_POINTS[name] for name in PMOS_POINTS]
    targets = np.array([sweep.current_at(*point) for point in points])

    def unpack(values):
        return dict(params, specific_current=math.exp(values[0]), onset_voltage=values[1],
                    slope=values[2], slope_voltage=inverse(values[3]), sigma=values[4],
                    dibl_voltage=inverse(values[5]))

    def residual(values):
        trial = unpack(values)
        model = np.array([pmos_current(v_input, v_hi, trial, thermal) for v_input, v_hi in points])
        return np.log(np.abs(model) + 1e-30) - np.log(np.abs(targets))

    start = [math.log(params["specific_current"]), params["onset_voltage"], params["slope"],
             inverse(params["slope_voltage"]) or 0.0, params["sigma"], inverse(params["dibl_voltage"]) or 0.0]
    values, worst = refine(residual, start)
    return unpack(values), worst


def extract_nmos(sweep, thermal):
    gate_reverse, reverse = NMOS_JUNCTION_POINTS["junction_reverse"]
    gate_low, low = NMOS_JUNCTION_POINTS["junction_low"]
    gate_high, high = NMOS_JUNCTION_POINTS["junction_high"]
    params = {"junction_current": 0.0, "junction_n": 1.0}
    for _ in range(JUNCTION_ROUNDS):
        diode = params["junction_current"] * math.expm1(-reverse / (params["junction_n"] * thermal))
        conductance = (sweep.junction_at(gate_reverse, reverse) - diode) / -reverse
        params = junction_fit(-low, sweep.junction_at(gate_low, low) + conductance * low,
                              -high, sweep.junction_at(gate_high, high) + conductance * high, thermal)
    params["junction_conductance"] = conductance
    params.update(slope=1.0, slope_voltage=None, dibl_voltage=None)

    def channel_at(name):
        v_gate, v_input = NMOS_POINTS[name]
        return abs(sweep.current_at(v_gate, v_input) - float(junction(-v_input, params, thermal)))

    # Gate slope from two weak-inversion points at one input bias
    (gate_low, _), (gate_high, _) = NMOS_POINTS["weak_low"], NMOS_POINTS["weak_high"]
    rise = math.log(channel_at("weak_high") / channel_at("weak_low"))
    if rise <= 0:
        raise BenchError("the NMOS weak-inversion points do not rise with the gate")
    params["gate_slope"] = (gate_high - gate_low) / (thermal * rise)

    # DIBL from two blocking points at one gate voltage
    (_, short), (_, long) = NMOS_POINTS["short_blocking"], NMOS_POINTS["long_blocking"]
    drain_short = 1.0 - math.exp(-short / thermal)
    drain_long = 1.0 - math.exp(-long / thermal)
    growth = math.log(channel_at("long_blocking") / drain_long) - math.log(channel_at("short_blocking") / drain_short)
    params["sigma"] = thermal * growth / (long - short)

    # Specific current and threshold from a weak point and the knee
    anchor = NMOS_POINTS["weak_high"]
    knee = NMOS_POINTS["knee"]

    params = anchor_to_knee(params, "threshold", (-0.5, 1.5), (nmos_current, channel_at("weak_high")), "NMOS",
                            (anchor, lambda trial: -float(junction(-anchor[1], trial, thermal))), knee, sweep, thermal)

    # Refine the four on the five points together
    points = [NMOS_POINTS[name] for name in NMOS_POINTS]
    targets = np.array([sweep.current_at(*point) for point in points])

    def unpack(values):
        return dict(params, specific_current=math.exp(values[0]), threshold=values[1],
                    gate_slope=values[2], sigma=values[3])

    def residual(values):
        trial = unpack(values)
        model = np.array([nmos_current(v_gate, v_input, trial, thermal) for v_gate, v_input in points])
        return np.log(np.abs(model) + 1e-30) - np.log(np.abs(targets))

    start = [math.log(params["specific_current"]), params["threshold"], params["gate_slope"], params["sigma"]]
    values, worst = refine(residual, start)
    return unpack(values), worst


# Simulation

def cell_devices(path, model):
    """Fingers of each device of a model in the cell, grouped by gate, channel nets and body.

    A schematic gives each device on one line with nf, an extraction one line per finger.
    Each device comes back with its gate, its body, its outer net (on hi or lo), its input
    and its fingers as (instance, drain, source, values).
    """
    if not os.path.isfile(path):
        raise BenchError(f"no netlist at {path}")
    fingers = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != model:
                continue
            values = {}
            for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                try:
                    values[key.lower()] = float(text)
                except ValueError:
                    raise BenchError(f"{fields[0]}: {key} = {text} is not a plain number") from None
            missing = [key for key in GEOMETRY if key not in values and key != "nf"]
            if missing:
                raise BenchError(f"{fields[0]} lacks {', '.join(missing)}")
            drain, gate, source, body = fields[1:5]
            fingers.append((fields[0], drain, gate, source, body, values))
    if not fingers:
        raise BenchError(f"no {model} in {path}")

    gates = {finger[2] for finger in fingers}
    devices = {}
    for instance, drain, gate, source, body, values in fingers:
        channel_nets = frozenset((drain, source))
        if len(channel_nets) != 2:
            raise BenchError(f"a {model} finger has its drain on its source")
        outer = [net for net in channel_nets if net == body or net not in gates]
        if len(outer) != 1:
            raise BenchError(f"can't tell the input of a {model} device on {' '.join(sorted(channel_nets))}")
        (inner,) = channel_nets - {outer[0]}
        device = devices.setdefault((gate, channel_nets, body), {
            "gate": gate, "body": body, "outer": outer[0], "input": inner, "fingers": []})
        device["fingers"].append((instance, drain, source, values))
    return list(devices.values())


def device_geometry(path, model, outer_terminal):
    """One instance standing for each device of a model in the cell, fingers summed.

    The side on hi or lo goes to outer_terminal ("drain" or "source") of the instance and
    the input side to the other. Every device of the model must come out the same.
    """
    sums = []
    for device in cell_devices(path, model):
        total = {key: 0.0 for key in GEOMETRY}
        lengths = set()
        for _, drain, source, values in device["fingers"]:
            lengths.add(values["l"])
            total["w"] += values["w"]
            total["nf"] += values.get("nf", 1.0)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                side = ("ad", "pd") if (net == device["outer"]) == (outer_terminal == "drain") else ("as", "ps")
                total[side[0]] += values[area]
                total[side[1]] += values[perimeter]
        if len(lengths) != 1:
            raise BenchError(f"the fingers of a {model} device differ in length")
        total["l"] = lengths.pop()
        sums.append(total)

    first = sums[0]
    for other in sums[1:]:
        for key in GEOMETRY:
            if abs(other[key] - first[key]) > 0.02 * abs(first[key]):
                raise BenchError(f"the {model} devices of the cell differ in {key}")
    return {key: sum(total[key] for total in sums) / len(sums) for key in GEOMETRY}


def instance_line(name, terminals, model, geometry):
    settings = " ".join(f"{key}={geometry[key]:g}" for key in GEOMETRY)
    return f"{name} {' '.join(terminals)} {model} {settings}"


def sweep_deck(title, header, device, first, second, columns, output):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        *device,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc {first[0]} {first[1]:g} {first[2]:g} {STEP:g} {second[0]} {second[1]:g} {second[2]:g} {STEP:g}",
        f"wrdata {output} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])


def pmos_deck(header, geometry, output, input_span=PMOS_INPUT, hi_span=PMOS_HI):
    device = [
        "Vinput input 0 0",
        "Vhi hi 0 0",
        "Vgate gate 0 0",
        "Vwell well 0 0",
        instance_line("XMP", ["hi", "gate", "input", "well"], PMOS_MODEL, geometry),
    ]
    return sweep_deck("Pass device of the rectifier cell, n-well and gate at 0 V", header, device,
                      ("Vinput",) + tuple(input_span), ("Vhi",) + tuple(hi_span), PMOS_COLUMNS, output)


def nmos_deck(header, geometry, output, gate_span=NMOS_GATE, input_span=NMOS_INPUT):
    device = [
        "Vinput input 0 0",
        "Vgate gate 0 0",
        "Vlo lo 0 0",
        "Vbody body 0 0",
        instance_line("XMN", ["input", "gate", "lo", "body"], NMOS_MODEL, geometry),
    ]
    return sweep_deck("Clamp device of the rectifier cell, source and body on lo at 0 V", header, device,
                      ("Vgate",) + tuple(gate_span), ("Vinput",) + tuple(input_span), NMOS_COLUMNS, output)


class Sweep:
    """One device sweep: two bias columns, the terminal current and the body current."""

    def __init__(self, first, second, current, junction):
        self.first = np.asarray(first, float)
        self.second = np.asarray(second, float)
        self.current = np.asarray(current, float)
        self.junction = np.asarray(junction, float)

    def _index(self, first, second):
        distance = np.abs(self.first - first) + np.abs(self.second - second)
        index = int(np.argmin(distance))
        if distance[index] > 1e-6:
            raise BenchError(f"no sweep point at ({first:g}, {second:g})")
        return index

    def current_at(self, first, second):
        return float(self.current[self._index(first, second)])

    def junction_at(self, first, second):
        """Forward current of the two junctions, taken at the well or body."""
        return float(self.junction[self._index(first, second)])


def lattice_size(span):
    return int(round((span[1] - span[0]) / STEP)) + 1


def read_sweep(path, columns, expected_rows, body_sign):
    """Reads wrdata output: a header of names, the sweep scale, then the named columns.

    body_sign turns the body source's current into forward junction current: +1 for an
    n-well, whose junctions push current out of it, and -1 for a p-well.
    """
    if not os.path.isfile(path):
        raise BenchError(f"no simulation output at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = [name.lower() for name in lines[0][1:]]
    if names != [name.lower() for name in columns]:
        raise BenchError(f"{path}: columns {' '.join(lines[0])}, expected {' '.join(columns)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns) + 1:
            raise BenchError(f"{path}: expected {len(columns) + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise BenchError(f"{path}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    if len(rows) != expected_rows:
        raise BenchError(f"{path}: {len(rows)} rows, {expected_rows} expected")
    return Sweep(data[:, 0], data[:, 1], data[:, 2], body_sign * data[:, 3])


def simulate(deck_text, name, work):
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    output = os.path.join(work, f"{name}.txt")
    if os.path.exists(output):
        os.remove(output)
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        try:
            run = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=work)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}") from None
    with open(log) as handle:
        text = handle.read()
    if run.returncode != 0 or re.search(r"^\s*error|fatal|simulation\(s\) aborted", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {name}, see {log}")
