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

    session = ["openroad", "-no_init", "-exit", "-threads", env["NUM_CORES"], str(FLOW / "corner.tcl")]
    check = dict(env, KASH_ODB=str(results / "6_final.odb"), KASH_CHECK="antenna")
    run(session, work / "antenna.log", check)
    antenna = antenna_violations(read(work / "antenna.log"))

    slack = {}
    liberty = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for corner, name in CORNERS.items():
        timing = dict(check, KASH_CHECK="timing",
                      KASH_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{name}.lib"),
                      KASH_SDC=str(FLOW / "constraint.sdc"),
                      KASH_SPEF=str(results / "6_final.spef"))
        run(session, work / f"timing_{corner}.log", timing)
        slack[corner] = corner_slack(read(work / f"timing_{corner}.log"), corner)

    return [
        ("violations", routing + antenna),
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

    # A fresh folder every run, so a stale result never passes
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))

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
