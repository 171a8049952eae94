#!/usr/bin/env python3
"""Rectifier model against the extracted core, DC output at the bank's load codes."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from drain_current import BenchError  # noqa: E402
import drain_current  # noqa: E402
import fit_parameters  # noqa: E402

MODEL = os.path.join(ROOT, "model", "kash_rectifier.sv")
CODES = (0.75e6, 1.5e6, 3.0e6)
AMPLITUDE = 0.2
TSTOP = 1e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRANSISTOR_FIGURES = ("vout_mv", "vmid_mv", "settle_mv", "pce_pct")


def label(load):
    """Load in ohms as a figure suffix: 750 kOhm is 075, 1.5 MOhm 150, 10 kOhm 10k."""
    if load >= 1e5:
        return f"{round(load / 1e4):03d}"
    return f"{load / 1e3:g}k"


def points_from_environment(environment):
    loads = environment.get("SIGNOFF_LOAD")
    amplitude = environment.get("SIGNOFF_AMPLITUDE")
    try:
        amplitude = float(amplitude) if amplitude else AMPLITUDE
        loads = [float(loads)] if loads else list(CODES)
        tstop = float(environment.get("SIGNOFF_TSTOP") or TSTOP)
    except ValueError:
        raise BenchError("SIGNOFF_LOAD, SIGNOFF_AMPLITUDE and SIGNOFF_TSTOP must be numbers") from None
    if amplitude <= 0 or tstop <= 0 or any(load <= 0 for load in loads):
        raise BenchError("load, amplitude and stop time must be positive")
    return [(load, amplitude) for load in loads], tstop


# Transistors

def core_deck(header, netlist, load, amplitude, tstop):
    instances = "\n".join(fit_parameters.core_instances(netlist)[0])
    return f"""* Extracted rectifier core into {load:g} Ohm and 40 pF, link {amplitude:g} V peak
.include {header}
.include {netlist}
.include {fit_parameters.WELLS}
.param frequency=100k
.param tstop={tstop:g}
.csparam tstop={{tstop}}
.csparam period={{1/frequency}}

* Link, antiphase, 1 kOhm a side
Vlinkp link_p 0 sin(0 {amplitude:g} {{frequency}})
Vlinkn link_n 0 sin(0 {-amplitude:g} {{frequency}})
Rsourcep link_p rf_p 1k
Rsourcen link_n rf_n 1k

{instances}
Rload vout 0 {load:g}
Cload vout 0 40p

.control
set num_threads=1
save link_p link_n rf_p rf_n vmid vout
tran 20n $&tstop 0 50n
let t2 = tstop
let t1 = tstop - 5*period
let t0 = tstop - 10*period
meas tran vout_late avg v(vout) from=$&t1 to=$&t2
meas tran vout_early avg v(vout) from=$&t0 to=$&t1
meas tran vmid_late avg v(vmid) from=$&t1 to=$&t2
let pin_inst = v(rf_p)*(v(link_p)-v(rf_p))/1k + v(rf_n)*(v(link_n)-v(rf_n))/1k
let pout_inst = v(vout)*v(vout)/{load:g}
meas tran pin avg pin_inst from=$&t1 to=$&t2
meas tran pout avg pout_inst from=$&t1 to=$&t2
let vout_mv = 1e3*vout_late
let vmid_mv = 1e3*vmid_late
let settle_mv = 1e3*(vout_late - vout_early)
let pce_pct = 100*pout/pin
print vout_mv vmid_mv settle_mv pce_pct
.endc
.end
"""


def read_figures(text, names, source):
    """Last value printed under each name; a missing or unreadable one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{source}: {name} missing")
        if not re.fullmatch(NUMBER, found[-1]):
            raise BenchError(f"{source}: {name} = {found[-1]} is not a number")
        values[name] = float(found[-1])
        if not math.isfinite(values[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return values


def run_transistors(header, netlist, load, amplitude, tstop, work, index):
    name = f"core{index}"
    drain_current.simulate(core_deck(header, netlist, load, amplitude, tstop), name, work)
    with open(os.path.join(work, f"{name}.log")) as handle:
        text = handle.read()
    if re.search(r"measure.*failed|failed.*measure", text, re.I):
        raise BenchError(f"{name}: a measure failed, see {name}.log")
    return read_figures(text, TRANSISTOR_FIGURES, f"{name}.log")


# Model

def model_testbench(points):
    lines = ["`timescale 1ns/1ps", "module model_fit_tb;", "    real amplitude, load;",
             "    wire real vout, vmid;",
             "    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));",
             "    initial begin"]
    for index, (load, amplitude) in enumerate(points):
        lines += [f"        amplitude = {amplitude!r};", f"        load = {load!r};", "        #1;",
                  f'        $display("model_vout_{index} = %.9g", 1e3 * vout);',
                  f'        $display("model_vmid_{index} = %.9g", 1e3 * vmid);']
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_model(points, parameters, work):
    bench = os.path.join(work, "model_fit_tb.sv")
    binary = os.path.join(work, "model_fit_tb.vvp")
    log = os.path.join(work, "model.log")
    with open(bench, "w") as handle:
        handle.write(model_testbench(points))
    for command in (["iverilog", "-g2012", "-o", binary, bench, MODEL],
                    ["vvp", "-n", binary, f"+kash_params={parameters}"]):
        try:
            run = subprocess.run(command, capture_output=True, text=True, cwd=work, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} did not run: {error}") from None
        with open(log, "a") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"error|fatal", run.stdout + run.stderr, re.I):
            raise BenchError(f"{command[0]} failed, see {log}")
    names = [f"model_{kind}_{index}" for index in range(len(points)) for kind in ("vout", "vmid")]
    values = read_figures(run.stdout, names, "model.log")
    return [(values[f"model_vout_{index}"], values[f"model_vmid_{index}"]) for index in range(len(points))]


# Comparison

def error_pct(model, transistors):
    """Largest magnitude of (model - transistors) / transistors, in percent."""
    if not model or len(model) != len(transistors):
        raise BenchError("model and transistor points do not pair up")
    worst = 0.0
    for modelled, simulated in zip(model, transistors):
        if not simulated > 0:
            raise BenchError(f"transistor output {simulated:g} mV can't scale an error")
        worst = max(worst, abs(modelled - simulated) / simulated * 100.0)
    return worst


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not work:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    points, tstop = points_from_environment(os.environ)

    params, junctions = fit_parameters.fit(header, netlist, work, temperature)
    parameters = os.path.join(work, "kash_params.txt")
    fit_parameters.write_parameters(parameters, params, junctions, "the model_fit bench (make model-params)", corner)

    # The model's own output at the middle code rides along with any other point
    middle = (CODES[1], points[0][1])
    model = run_model(points + [middle], parameters, work)
    middle_vout = model.pop()[0]

    transistors = [run_transistors(header, netlist, load, amplitude, tstop, work, index)
                   for index, (load, amplitude) in enumerate(points)]

    single = len(points) == 1
    for (load, amplitude), (vout, vmid), simulated in zip(points, model, transistors):
        suffix = "" if single else f"_{label(load)}"
        print(f"model_vout{suffix}_mv = {vout:.4f}")
        print(f"model_vmid{suffix}_mv = {round(vmid, 4) + 0.0:.4f}")
        for name in TRANSISTOR_FIGURES:
            print(f"transistor_{name.replace('_', suffix + '_', 1)} = {simulated[name]:.4f}")
    if single:
        print(f"model_vout_150_mv = {middle_vout:.4f}")
    print(f"error_pct = {error_pct([vout for vout, _ in model], [s['vout_mv'] for s in transistors]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        sys.exit(1)
