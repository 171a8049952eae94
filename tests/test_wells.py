"""The deep n-well junctions hold two resistor-fed nodes at their own voltages."""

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
    deck = f"""deep n-well junctions between resistor-fed nodes
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}.include "{wells}"
.temp {temp}

vmid_source mid_source 0 {vmid}
rmid mid_source vmid {FEED_OHMS}
vout_source out_source 0 {vout}
rout out_source vout {FEED_OHMS}
vsubstrate substrate 0 0
xwells vmid vout substrate rectifier_wells

.control
set num_threads=1
* The fallback transient of a failed operating point can run for many minutes
* with a broken junction model, so it is cut to 50 steps.
optran 1 1 1 1n 2n 0
op
let vmid_v = v(vmid)
let vout_v = v(vout)
let current_sum = i(vmid_source) + i(vout_source) + i(vsubstrate)
print vmid_v vout_v current_sum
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
    for name in ("vmid_v", "vout_v", "current_sum"):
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
