import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODEL = os.path.join(ROOT, "model", "kash_rectifier.sv")
PARAMETERS = os.path.join(ROOT, "model", "kash_params_tt.txt")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model_edges")


def run(tmp_path, bench, defines=(), parameters=PARAMETERS):
    """Compiles a case testbench with the model and runs it, on the tt parameters unless told."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is missing")
    binary = str(tmp_path / "bench.vvp")
    compile_command = ["iverilog", "-g2012", "-o", binary] + [f"-D{define}" for define in defines]
    compile_command += [os.path.join(CASES, bench), MODEL]
    built = subprocess.run(compile_command, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", binary, f"+kash_params={parameters}"], capture_output=True, text=True,
                         timeout=300)
    return ran.returncode, ran.stdout + ran.stderr


def figures(text):
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    if not values:
        pytest.fail(f"no figures in the output:\n{text}")
    return values


# Open and bad loads

def test_open_load_is_above_the_lightest_load(tmp_path):
    status, text = run(tmp_path, "open_load_tb.sv")
    assert status == 0
    values = figures(text)
    assert 0.55 < values["vout_open"] < 0.75
    assert values["vout_20meg"] < values["vout_open"] < 1.2 * values["vout_20meg"]
    assert "ERROR" not in text and "WARNING" not in text


@pytest.mark.parametrize("load", ["0.0", "-1.5e6"])
def test_load_of_zero_or_below_is_an_error(tmp_path, load):
    status, text = run(tmp_path, "bad_load_tb.sv", [f"BAD_LOAD={load}"])
    assert "ERROR" in text and "not a resistance" in text
    values = figures(text)
    assert values["vout"] == 0.0 and values["vmid"] == 0.0


# Compared range

def test_warning_outside_the_compared_range(tmp_path):
    status, text = run(tmp_path, "range_tb.sv", parameters=os.path.join(CASES, "params_narrow.txt"))
    assert status == 0
    sections = dict(re.findall(r"^point (\w+)\n(.*?)(?=^point |\Z)", text, re.M | re.S))
    assert list(sections) == ["inside", "heavy", "light", "high", "low"]
    assert "WARNING" not in sections["inside"] and "ERROR" not in text
    for name in ("heavy", "light", "high", "low"):
        assert "WARNING" in sections[name] and "outside" in sections[name], name
    values = figures(text)
    assert 0.3 < values["vout_inside"] < 0.45
    assert values["vout_heavy"] < values["vout_inside"] < values["vout_light"]
    assert values["vout_low"] < values["vout_inside"] < values["vout_high"]


# Time zero

@pytest.mark.parametrize("bench", ["initializer_tb.sv", "assigned_tb.sv"])
def test_outputs_from_time_zero(tmp_path, bench):
    status, text = run(tmp_path, bench)
    assert status == 0
    values = figures(text)
    assert 0.3 < values["vout"] < 0.45
    assert 0.35 < values["vmid"] / values["vout"] < 0.65


# Amplitude sign

@pytest.mark.parametrize("first", ["0.2", "-0.2"])
def test_negative_amplitude_is_its_magnitude(tmp_path, first):
    status, text = run(tmp_path, "amplitude_sign_tb.sv", [f"FIRST={first}"])
    assert status == 0
    values = figures(text)
    assert 0.3 < values["vout_first"] < 0.45
    assert values["vout_second"] == pytest.approx(values["vout_first"], rel=1e-9)


# Parameter file

def test_missing_parameter_file_is_fatal(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is missing")
    binary = str(tmp_path / "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(CASES, "initializer_tb.sv"), MODEL],
                   check=True, timeout=120)
    ran = subprocess.run(["vvp", "-n", binary, f"+kash_params={tmp_path / 'none.txt'}"], capture_output=True,
                         text=True, timeout=120)
    assert ran.returncode != 0 or "FATAL" in ran.stdout
    assert "vout =" not in ran.stdout
