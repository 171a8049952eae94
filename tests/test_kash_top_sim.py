"""The simulation copy of kash_top: wells and straps inside it, includes made absolute."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "kash_top_sim")
sys.path.insert(0, os.path.join(ROOT, "benches"))

from kash_top_sim import NetlistError, simulation_netlist  # noqa: E402


def copy_of(name, wires=False):
    with open(os.path.join(CASES, name)) as handle:
        return simulation_netlist(handle.read(), CASES, wires)


def test_wells_go_before_the_ends():
    lines = copy_of("extracted.spice").splitlines()
    ends = next(k for k, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    wells = next(k for k, line in enumerate(lines) if line.endswith("rectifier_wells"))
    assert wells == ends - 1
    assert lines[0].endswith(os.path.join("design", "rectifier_wells.spice"))
    assert "kash_top_wires" not in "\n".join(lines)


def test_straps_only_when_asked():
    text = copy_of("extracted.spice", wires=True)
    assert text.count("kash_top_wires") == 2


def test_relative_include_made_absolute():
    text = simulation_netlist(".include cells.spice\n.subckt kash_top a\n.ends\n", "/some/folder", False)
    assert ".include /some/folder/cells.spice" in text


@pytest.mark.parametrize("name", ["twice.spice", "with_wells.spice", "no_ends.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(NetlistError):
        copy_of(name)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        simulation_netlist(".subckt other a\n.ends\n", CASES, False)
