"""Every deck that holds the rectifier core holds its wells on the same nodes."""

import glob
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "core_wiring")


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line.strip())
    return lines


def subcircuit_ports(path, name):
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path} has no subcircuit {name}")


def instances(path, name):
    found = []
    for line in logical_lines(path):
        words = line.split()
        if words[0][0] in "xX" and name in words:
            found.append(words[1:words.index(name)])
    return found


def wiring_faults(path):
    """Ports of rectifier_wells whose node differs from the core's node on the same port."""
    core_ports = subcircuit_ports(os.path.join(ROOT, "design", "rectifier_core.spice"), "rectifier_core")
    wells_ports = subcircuit_ports(os.path.join(ROOT, "design", "rectifier_wells.spice"), "rectifier_wells")
    cores = instances(path, "rectifier_core")
    wells = instances(path, "rectifier_wells")
    if len(cores) != len(wells):
        return [f"{len(cores)} cores against {len(wells)} wells"]
    faults = []
    for core_nodes, wells_nodes in zip(cores, wells):
        if len(core_nodes) != len(core_ports) or len(wells_nodes) != len(wells_ports):
            faults.append("wrong node count")
            continue
        core_node = dict(zip(core_ports, core_nodes))
        for port, node in zip(wells_ports, wells_nodes):
            if core_node.get(port) != node:
                faults.append(f"{port}: core on {core_node.get(port)}, wells on {node}")
    return faults


# kash_top is compared with its layout, so it holds the core alone, and its
# simulation copy from benches/kash_top_sim.py holds the wells
AS_DRAWN = os.path.join(ROOT, "design", "kash_top.spice")
DECKS = [path for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))
                                 + glob.glob(os.path.join(ROOT, "design", "*.spice")))
         if instances(path, "rectifier_core") and os.path.abspath(path) != os.path.abspath(AS_DRAWN)]


def test_decks_found():
    names = {os.path.basename(path) for path in DECKS}
    assert {"rectifier_dc.sp", "discharge.sp"} <= names


def test_kash_top_as_drawn_has_no_wells():
    assert wiring_faults(AS_DRAWN) == ["1 cores against 0 wells"]


@pytest.mark.parametrize("wires", [False, True])
def test_kash_top_simulation_copy(tmp_path, wires):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    from kash_top_sim import simulation_netlist
    with open(AS_DRAWN) as handle:
        text = simulation_netlist(handle.read(), os.path.dirname(AS_DRAWN), wires)
    copy = tmp_path / "kash_top_sim.spice"
    copy.write_text(text)
    assert wiring_faults(str(copy)) == []
    assert ("kash_top_wires" in text) == wires


@pytest.mark.parametrize("path", DECKS, ids=os.path.basename)
def test_wells_beside_every_core(path):
    assert wiring_faults(path) == []


def test_split_inputs_fail():
    faults = wiring_faults(os.path.join(CASES, "split_inputs.sp"))
    assert len(faults) == 4 and all("cell" in fault for fault in faults)


def test_missing_wells_fail():
    assert wiring_faults(os.path.join(CASES, "no_wells.sp")) == ["1 cores against 0 wells"]


def test_continued_line_read():
    assert wiring_faults(os.path.join(CASES, "continued.sp")) == []


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        wiring_faults(os.path.join(CASES, "absent.sp"))
