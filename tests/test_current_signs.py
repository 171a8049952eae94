"""The leakage decks read a current drawn from the held node as positive.

Each test runs a copy of a bench deck in ngspice with its device under test
swapped for a plain resistor, so the expected figure is known exactly.
"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_copy(tmp_path, deck, fixture, drop):
    text = open(os.path.join(ROOT, "benches", deck)).read()
    kept = [line for line in text.splitlines() if not re.match(drop, line, re.IGNORECASE)]
    body = "\n".join(kept).replace(".end\n", "").rstrip()
    assert body.endswith(".end")
    body = body[: -len(".end")] + fixture + "\n.end\n"
    path = tmp_path / deck
    path.write_text(body)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(autouse=True)
def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


ISOLATION_DUT = r"^\s*(x(bank|mux|buffer|reference|sequencer|wires)\b|\.include\b)"

# nodes of the test path that nothing else holds once it is removed
ISOLATION_NODES = "".join(
    f"r{node} {node} 0 1meg\n" for node in ("sel_075", "sel_150", "sel_300", "sel_out", "sel_mid", "buf_en", "bufin", "ibias")
)


def test_isolation_reads_a_drain_from_vout_as_positive(tmp_path):
    fixture = ISOLATION_NODES + "rdrain vout 0 600meg\nrmid vmid 0 300meg\n"
    figures = run_copy(tmp_path, "isolation.sp", fixture, ISOLATION_DUT)
    assert figures["i_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["i_mid_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["op_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["op_gap_na"] < 1e-3


def test_isolation_reads_a_feed_into_vout_as_negative(tmp_path):
    fixture = ISOLATION_NODES + "vhigh high 0 0.6\nrfeed high vout 600meg\nrmid vmid 0 300meg\n"
    figures = run_copy(tmp_path, "isolation.sp", fixture, ISOLATION_DUT)
    assert figures["i_na"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["i_mid_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["op_na"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["op_gap_na"] < 1e-3


def test_discharge_reads_a_drain_from_vout_as_positive(tmp_path):
    fixture = "rdrain vout 0 320meg\nrmid vmid 0 1meg\n"
    figures = run_copy(tmp_path, "discharge.sp", fixture, r"^\s*(xcore|xwells|\.include)\b")
    assert figures["i_na"] == pytest.approx(0.5, rel=1e-3)
