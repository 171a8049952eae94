"""The black-box Verilog of kash_top has the netlist's ports, in its order."""

import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def verilog_ports(path):
    text = re.sub(r"//.*", "", open(path).read())
    header = re.search(r"module\s+kash_top\s*\((.*?)\);", text, re.S)
    assert header, f"no module kash_top in {path}"
    return [re.split(r"\s+", item.strip())[-1] for item in header.group(1).split(",")]


def spice_ports(path):
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", "kash_top"]:
            return words[2:]
    raise AssertionError(f"no subcircuit kash_top in {path}")


def test_black_box_ports_follow_the_netlist():
    ports = verilog_ports(os.path.join(ROOT, "rtl", "kash_top.bb.v"))
    assert ports == spice_ports(os.path.join(ROOT, "design", "kash_top.spice"))
    assert len(ports) == 11


def test_swapped_ports_differ():
    ports = verilog_ports(os.path.join(ROOT, "rtl", "kash_top.bb.v"))
    swapped = ports[1:2] + ports[:1] + ports[2:]
    assert swapped != spice_ports(os.path.join(ROOT, "design", "kash_top.spice"))
