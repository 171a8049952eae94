#!/usr/bin/env python3
# Stock OpenROAD flow on the sequencer, with its violations and slack as figures

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "kash_sequencer"
PLATFORM = "sky130hd"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
DERATE = "derate early 0.95 late 1.05"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
NETLIST = ROOT / "build" / f"{DESIGN}.v"

# design-rule violators that are accepted, by check and input port
# The tester's edges are 5 ns against the Liberty's 1.5 ns limit, and only the
# pins on the port's own net see them.
TESTER_EDGE_NS = 5.0
LISTED = {
    ("max slew", "clk"): "the tester's 5 ns clock edge, at the clkbuf_4 that drives every flop",
    ("max slew", "start"): "the tester's 5 ns edge, at the first flop of the start synchronizer",
    ("max slew", "rst_n"): "the tester's 5 ns edge, at the asynchronous resets of the reset synchronizer",
}
CHECKS = ("max slew", "max capacitance", "max fanout")
VIOLATOR = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\(VIOLATED\)$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
PORT = re.compile(r"^\s*(?:input|output)\s+(?:wire\s+)?(\S+?)\s*;", re.MULTILINE)


class FlowError(Exception):
    pass


def routing_violations(report, metrics):
    """Count of the detailed router's last DRC report, checked against its metric."""
    count = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and count == 0:
        raise FlowError("DRC report has text but no violation entries")
    try:
        metric = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no DRC count in the route metrics ({error})")
    if not isinstance(metric, int) or metric != count:
        raise FlowError(f"DRC report lists {count} violations, route metrics say {metric}")
    return count


def antenna_violations(log):
    nets = re.findall(rf"Found ({NUMBER}) net violations", log)
    pins = re.findall(rf"Found ({NUMBER}) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("antenna log lacks exactly one net and one pin count")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna log gives {nets} nets but {pins} pins")
    return nets


def corner_slack(log, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    libraries = re.findall(r"^library (\S+)$", log, re.MULTILINE)
    expected = f"sky130_fd_sc_hd__{CORNERS[corner]}.lib"
    if len(libraries) != 1 or Path(libraries[0]).name != expected:
        raise FlowError(f"{corner} log was timed with {libraries}, not {expected}")
    if not re.search(r"^parasitics \S+\.spef$", log, re.MULTILINE):
        raise FlowError(f"{corner} log names no SPEF")
    if not re.search(r"^unannotated loaded drivers 0$", log, re.MULTILINE):
        raise FlowError(f"{corner} log has loaded nets without parasitics")
    if not re.search(rf"^{DERATE}$", log, re.MULTILINE):
        raise FlowError(f"{corner} log shows no 5% derate")

    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", log, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{corner} log has no single worst {side} slack: {found}")
        slack[side] = float(found[0])
    return slack["max"], slack["min"]


def check_violators(log, corner):
    """Every violator of report_check_types as (check, pin, value), read between its markers."""
    lines = log.splitlines()
    if lines.count("check types begin") != 1 or lines.count("check types end") != 1:
        raise FlowError(f"{corner} log lacks exactly one check-types section")
    begin, end = lines.index("check types begin"), lines.index("check types end")
    if end < begin:
        raise FlowError(f"{corner} log ends its check-types section before it begins")

    violators = []
    check = None
    for line in lines[begin + 1:end]:
        line = line.strip()
        if not line or set(line) == {"-"}:
            continue
        if line in CHECKS:
            check = line
            continue
        if line.startswith("Pin ") and check is not None:
            continue
        match = VIOLATOR.match(line)
        if not match or check is None:
            raise FlowError(f"{corner} check-types line not understood: {line!r}")
        violators.append((check, match.group(1), float(match.group(3))))
    return violators


def port_loads(log, corner):
    """The input port behind each pin on an input port's net."""
    loads = {}
    for port, pins in re.findall(r"^port (\S+) loads(.*)$", log, re.MULTILINE):
        loads[port] = port
        for pin in pins.split():
            loads[pin] = port
    if not loads:
        raise FlowError(f"{corner} log names the loads of no input port")
    return loads


def unlisted(violators, loads):
    """Violators outside the listed set, and the listed ones with their reasons."""
    others, listed = [], []
    for check, pin, value in violators:
        port = loads.get(pin)
        reason = LISTED.get((check, port))
        if reason is None or (check == "max slew" and value > TESTER_EDGE_NS + 0.01):
            others.append(f"{check} {pin} {value:g}")
        else:
            listed.append(f"{check} {pin} {value:g} ({port}): {reason}")
    return others, listed


def netlist_nets(text, what):
    """Cell types by instance, and every net as the set of pins and ports it joins."""
    ports = set(PORT.findall(text))
    cells, nets = {}, {}
    for kind, instance, body in CELL.findall(text):
        instance = instance.lstrip("\\")
        if instance in cells:
            raise FlowError(f"{what} holds instance {instance} twice")
        cells[instance] = kind
        for pin, net in CONNECTION.findall(body):
            net = net.lstrip("\\").strip()
            if net:
                nets.setdefault(net, set()).add(f"{instance}/{pin}")
    if not cells or not ports:
        raise FlowError(f"{what} holds no cells or no ports")
    groups = set()
    for net, pins in nets.items():
        groups.add(frozenset(pins | ({f"port {net}"} if net in ports else set())))
    return cells, groups


def netlist_changes(synthesized, routed):
    """Instances that the flow added, removed or retyped, and nets it joined differently."""
    before, before_nets = netlist_nets(synthesized, "the synthesized netlist")
    after, after_nets = netlist_nets(routed, "the routed netlist")
    changes = [f"{name} added" for name in sorted(set(after) - set(before))]
    changes += [f"{name} removed" for name in sorted(set(before) - set(after))]
    changes += [f"{name} is {after[name]}, was {before[name]}" for name in sorted(set(before) & set(after))
                if before[name] != after[name]]
    changes += [f"net of {', '.join(sorted(group))} changed" for group in sorted(before_nets ^ after_nets, key=sorted)]
    return changes


def run(command, log, env):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work, env):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"the flow left no {name}")

    routing = routing_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
    changes = netlist_changes(read(NETLIST), read(results / "6_final.v"))
    for change in changes:
        print(f"run_flow: routed netlist differs from {NETLIST.relative_to(ROOT)}: {change}", file=sys.stderr)

    session = ["openroad", "-no_init", "-exit", "-threads", env["NUM_CORES"], str(FLOW / "corner.tcl")]
    check = dict(env, KASH_ODB=str(results / "6_final.odb"), KASH_CHECK="antenna")
    run(session, work / "antenna.log", check)
    antenna = antenna_violations(read(work / "antenna.log"))

    slack, rules = {}, {}
    liberty = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for corner, name in CORNERS.items():
        timing = dict(check, KASH_CHECK="timing",
                      KASH_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{name}.lib"),
                      KASH_SDC=str(FLOW / "constraint.sdc"),
                      KASH_SPEF=str(results / "6_final.spef"))
        run(session, work / f"timing_{corner}.log", timing)
        log = read(work / f"timing_{corner}.log")
        slack[corner] = corner_slack(log, corner)
        others, listed = unlisted(check_violators(log, corner), port_loads(log, corner))
        for line in listed:
            print(f"run_flow: {corner}: listed {line}", file=sys.stderr)
        for line in others:
            print(f"run_flow: {corner}: violator not listed: {line}", file=sys.stderr)
        rules[corner] = (len(others), len(listed))

    print(f"run_flow: timed {NETLIST.relative_to(ROOT)} as placed and routed in {results / '6_final.odb'}",
          file=sys.stderr)
    return [
        ("violations", routing + antenna),
        ("netlist_changes", len(changes)),
        ("unlisted_violators", rules["slow"][0] + rules["fast"][0]),
        ("listed_violators", rules["slow"][1] + rules["fast"][1]),
        ("routing_violations", routing),
        ("antenna_violations", antenna),
        ("setup_slack_slow_ns", slack["slow"][0]),
        ("hold_slack_slow_ns", slack["slow"][1]),
        ("setup_slack_fast_ns", slack["fast"][0]),
        ("hold_slack_fast_ns", slack["fast"][1]),
    ]


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    if not NETLIST.is_file():
        raise FlowError(f"no {NETLIST}; make sequencer writes it")

    # A fresh folder every run, so a stale result never passes
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    # The flow's Makefile runs its steps one at a time: a caller's make flags,
    # such as -j2 and its job server, would run them side by side and race.
    for variable in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(variable, None)

    start = time.monotonic()
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={env['NUM_CORES']}"]
    run(make, work / "flow.log", env)
    values = figures(work, env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow in {work}: wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s "
          f"with NUM_CORES={env['NUM_CORES']}", file=sys.stderr)

    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
