import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reference_run  # noqa: E402

CASES = Path(__file__).parent / "cases" / "reference_run"
SCHEMATIC = reference_run.read_devices(reference_run.SCHEMATIC)
KICK = "@m.xreference.xkick.msky130_fd_pr__pfet_01v8[id]"
SENSE = "@m.xreference.xsense.msky130_fd_pr__pfet_01v8[id]"
RESISTOR = "@r.xreference.xr.rend1[i]"


def test_the_schematic_maps_onto_itself():
    deck = f"save {KICK}\nlet ikick_t = {KICK}\nlet iref_t = {RESISTOR}"
    rewritten = reference_run.rewrite(deck, SCHEMATIC, SCHEMATIC)
    resistor = reference_run.vector("r", "xr", SCHEMATIC["xr"][1], "i")
    assert rewritten.splitlines() == [f"save {KICK}", f"let ikick_t = ((1)*{KICK})", f"let iref_t = ((1)*{resistor})"]


def test_fingers_are_summed_with_the_sign_of_their_drain():
    netlist = reference_run.read_devices(CASES / "fingers.spice")
    rewritten = reference_run.rewrite(f"save {SENSE}\nlet isense_t = {SENSE}", SCHEMATIC, netlist)
    save, let = rewritten.splitlines()
    x2 = "@m.xreference.x2.msky130_fd_pr__pfet_01v8[id]"
    x3 = "@m.xreference.x3.msky130_fd_pr__pfet_01v8[id]"
    assert save == f"save {x2} {x3}"
    assert let == f"let isense_t = ((1)*{x2} + (-1)*{x3})"


def test_a_swapped_kick_device_and_the_resistor_inside_its_width_subcircuit():
    netlist = reference_run.read_devices(CASES / "fingers.spice")
    rewritten = reference_run.rewrite(f"let ikick_t = {KICK}\nlet iref_t = {RESISTOR}", SCHEMATIC, netlist)
    kick, resistor = rewritten.splitlines()
    assert kick == "let ikick_t = ((-1)*@m.xreference.x4.msky130_fd_pr__pfet_01v8[id])"
    # the dummy strip with both ends on vss is never taken for the resistor
    assert resistor == "let iref_t = ((-1)*@r.xreference.x5.x0.rend1[i])"


def test_a_missing_device_stops_the_run():
    netlist = reference_run.read_devices(CASES / "no_kick.spice")
    with pytest.raises(reference_run.BenchError, match="xkick"):
        reference_run.rewrite(f"let ikick_t = {KICK}", SCHEMATIC, netlist)


def test_a_netlist_without_the_reference_stops_the_run(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt test_mux a b\n.ends\n")
    with pytest.raises(reference_run.BenchError, match="no subcircuit"):
        reference_run.read_devices(other)
