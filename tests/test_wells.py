"""The well junctions hold resistor-fed nodes at their own voltages, and each n-well has its junction."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")
FEED_OHMS = 1e6

# Junction leakage at these biases is some pA, a few uV across 1 MOhm. A
# model that loses or invents current between the two live nodes moves them
# far more.
BOUND_MV = 0.5
CURRENT_SUM_PA = 1.0

# Cell inputs as they sit on a cycle, the cell-1 wells forward biased
CELL_INPUTS = {"cell1_p": -0.1, "cell1_n": 0.25, "cell2_p": 0.1, "cell2_n": 0.45}


def model_files(process):
    names = [
        f"parameters_fet_{process}.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_diodes.spice",
    ]
    paths = [os.path.join(MODELS, name) for name in names]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        pytest.fail("kit models missing: " + ", ".join(missing))
    return paths


def run_wells(tmp_path, process, temp, vmid, vout):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    wells = os.path.abspath(os.path.join(ROOT, "design", "rectifier_wells.spice"))
    includes = "".join(f'.include "{path}"\n' for path in model_files(process))
    inputs = "".join(f"v{name}_source {name}_source 0 {volts}\nr{name} {name}_source {name} {FEED_OHMS}\n"
                     for name, volts in CELL_INPUTS.items())
    inputs_sum = " + ".join(f"i(v{name}_source)" for name in CELL_INPUTS)
    inputs_error = " + ".join(f"abs(v({name}) - {volts})" for name, volts in CELL_INPUTS.items())
    deck = f"""deep n-well junctions between resistor-fed nodes
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}.include "{wells}"
.temp {temp}

vmid_source mid_source 0 {vmid}
rmid mid_source vmid {FEED_OHMS}
vout_source out_source 0 {vout}
rout out_source vout {FEED_OHMS}
{inputs}vsubstrate substrate 0 0
xwells vmid vout substrate cell1_p cell1_n cell2_p cell2_n rectifier_wells

.control
set num_threads=1
* The fallback transient of a failed operating point can run for many minutes
* with a broken junction model, so it is cut to 50 steps.
optran 1 1 1 1n 2n 0
op
let vmid_v = v(vmid)
let vout_v = v(vout)
let current_sum = i(vmid_source) + i(vout_source) + i(vsubstrate) + {inputs_sum}
let input_error = {inputs_error}
print vmid_v vout_v current_sum input_error
.endc
.end
"""
    path = tmp_path / "wells.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("vmid_v", "vout_v", "current_sum", "input_error"):
        assert name in figures, f"{name} not printed\n{log}"
    return figures


@pytest.mark.parametrize(
    "process, temp, vmid, vout",
    [
        ("tt", 27, 0.15, 0.3),
        ("ff", 70, 0.2, 0.55),
        # vmid above vout, as at start-up
        ("tt", 27, 0.2, 0.12),
    ],
)
def test_wells_hold_both_nodes(tmp_path, process, temp, vmid, vout):
    figures = run_wells(tmp_path, process, temp, vmid, vout)
    assert abs(figures["vmid_v"] - vmid) * 1e3 < BOUND_MV
    assert abs(figures["vout_v"] - vout) * 1e3 < BOUND_MV
    assert abs(figures["current_sum"]) * 1e12 < CURRENT_SUM_PA
    assert figures["input_error"] * 1e3 < BOUND_MV


def test_each_nwell_junction_on_its_input(tmp_path):
    # Zero-bias junction capacitance at tt: about 1.9 fF of area and 11.8 fF
    # of sidewall for each 21.21 um2, 20.28 um well.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    wells = os.path.abspath(os.path.join(ROOT, "design", "rectifier_wells.spice"))
    includes = "".join(f'.include "{path}"\n' for path in model_files("tt"))
    figures = {}
    for driven in CELL_INPUTS:
        sources = "".join(f"v{name} {name} 0 dc 0 ac {1 if name == driven else 0}\n" for name in CELL_INPUTS)
        deck = f"""n-well junction capacitance of {driven}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}.include "{wells}"
vmid vmid 0 0.2
vout vout 0 0.4
{sources}xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells
.control
set num_threads=1
ac lin 1 1meg 1meg
let junction_ff = -1e15*imag(i(v{driven}))/(2*pi*1e6)
print junction_ff
.endc
.end
"""
        path = tmp_path / f"{driven}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        match = re.search(r"^junction_ff\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
        assert result.returncode == 0 and match, result.stdout + result.stderr
        figures[driven] = float(match.group(1))
    for name, capacitance in figures.items():
        assert 10 < capacitance < 20, figures


def test_every_kit_junction_has_its_anode_on_vss():
    # The kit's junction models go wrong without an error between two live
    # nodes, so each sits with its anode on vss, which benches ground.
    path = os.path.join(ROOT, "design", "rectifier_wells.spice")
    diodes = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0] in "xX" and any("diode" in word for word in words):
                diodes.append(words)
    assert len(diodes) == 7
    assert all(words[1] == "vss" for words in diodes), diodes
