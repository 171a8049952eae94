import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drain_model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "drain_model")
THERMAL = drain_model.BOLTZMANN_OVER_Q * 300.15
LIMIT = 25.0
HI_SHARE = 1.0 / 3.0

# Close to what tt gives, so the synthetic sweeps cover the same regions
PMOS = {
    "specific_current": 1.5e-5, "onset_voltage": 0.25, "slope": 1.18, "slope_voltage": 0.87,
    "sigma": 0.16, "dibl_voltage": 0.29, "junction_current": 1.5e-15, "junction_n": 1.1,
    "junction_conductance": 1e-12,
}
NMOS = {
    "specific_current": 7.6e-6, "threshold": 0.43, "gate_slope": 1.25, "sigma": 0.009,
    "slope": 1.0, "slope_voltage": None, "dibl_voltage": None,
    "junction_current": 1.8e-14, "junction_n": 1.3, "junction_conductance": 1e-12,
}


def lattice(span):
    return np.round(np.linspace(span[0], span[1], drain_model.lattice_size(span)), 6)


def synthetic_pmos(params=PMOS):
    v_hi, v_input = np.meshgrid(lattice(drain_model.PMOS_HI), lattice(drain_model.PMOS_INPUT), indexing="ij")
    v_input, v_hi = v_input.ravel(), v_hi.ravel()
    current = drain_model.pmos_current(v_input, v_hi, params, THERMAL)
    source = dict(params, junction_current=params["junction_current"] * (1.0 - HI_SHARE) / HI_SHARE)
    well = drain_model.junction(v_input, source, THERMAL) + drain_model.junction(v_hi, params, THERMAL)
    return drain_model.Sweep(v_input, v_hi, current, well)


def synthetic_nmos(params=NMOS):
    v_input, v_gate = np.meshgrid(lattice(drain_model.NMOS_INPUT), lattice(drain_model.NMOS_GATE), indexing="ij")
    v_gate, v_input = v_gate.ravel(), v_input.ravel()
    current = drain_model.nmos_current(v_gate, v_input, params, THERMAL)
    body = drain_model.junction(-v_input, params, THERMAL)
    return drain_model.Sweep(v_gate, v_input, current, body)


def exact_points():
    pmos_params, nmos_params, _, _ = drain_model.evaluate(synthetic_pmos(), synthetic_nmos(), HI_SHARE, THERMAL)
    return (drain_model.pmos_points(synthetic_pmos(), pmos_params, THERMAL)
            + drain_model.nmos_points(synthetic_nmos(), nmos_params, THERMAL))


def scaled(points, region, factor):
    return [(device, name, vds, simulated, modelled * factor if name == region else modelled, label)
            for device, name, vds, simulated, modelled, label in points]


def flat_region(device, region, count, simulated=1e-9, sign=1.0):
    return [(device, region, sign * 0.2, sign * simulated, sign * simulated, index) for index in range(count)]


# Expressions and extraction

def test_exact_expressions_score_zero():
    pmos_params, nmos_params, residuals, result = drain_model.evaluate(
        synthetic_pmos(), synthetic_nmos(), HI_SHARE, THERMAL)
    assert result["error"] < 0.01
    assert max(residuals) < 1e-6
    for key in ("specific_current", "onset_voltage", "slope", "slope_voltage", "sigma", "dibl_voltage"):
        assert pmos_params[key] == pytest.approx(PMOS[key], rel=1e-4)
    for key in ("specific_current", "threshold", "gate_slope", "sigma"):
        assert nmos_params[key] == pytest.approx(NMOS[key], rel=1e-4)
    for params, expected in ((pmos_params, PMOS), (nmos_params, NMOS)):
        for key in ("junction_current", "junction_n", "junction_conductance"):
            assert params[key] == pytest.approx(expected[key], rel=0.01)


def test_forward_current_is_positive_in_the_cell_direction():
    # PMOS with its input above hi, NMOS with its input below lo
    assert drain_model.pmos_current(0.3, 0.1, PMOS, THERMAL) > 0
    assert drain_model.pmos_current(-0.3, 0.1, PMOS, THERMAL) < 0
    assert drain_model.nmos_current(0.2, -0.2, NMOS, THERMAL) > 0
    assert drain_model.nmos_current(0.0, 0.3, NMOS, THERMAL) < 0


def test_weak_inversion_slope_follows_the_extracted_factor():
    # A 25 mV step of both terminals at the bottom of the PMOS range, |Vds| held
    low = drain_model.pmos_current(-0.30, -0.05, PMOS, THERMAL)
    high = drain_model.pmos_current(-0.275, -0.025, PMOS, THERMAL)
    expected = (drain_model.pinch(-0.025, PMOS["slope"], PMOS["slope_voltage"])
                - drain_model.pinch(-0.05, PMOS["slope"], PMOS["slope_voltage"])) / THERMAL
    assert np.log(high / low) == pytest.approx(expected, rel=0.01)
    assert np.log(high / low) < 0.025 / THERMAL / 1.1


def test_sign_swapped_simulation_fails():
    pmos = synthetic_pmos()
    flipped = drain_model.Sweep(pmos.first, pmos.second, -pmos.current, pmos.junction)
    with pytest.raises(drain_model.BenchError):
        drain_model.evaluate(flipped, synthetic_nmos(), HI_SHARE, THERMAL)


def test_current_twice_too_large_is_caught():
    points = exact_points()
    doubled = [(device, region, vds, 2.0 * simulated, modelled, label)
               for device, region, vds, simulated, modelled, label in points]
    assert drain_model.score(doubled, THERMAL)["error"] == pytest.approx(50.0, rel=1e-3)


# Scoring

def test_reverse_scaled_by_one_and_a_half_fails():
    result = drain_model.score(scaled(exact_points(), "rev", 1.5), THERMAL)
    assert result["rev"] == pytest.approx(50.0, rel=1e-3)
    assert result["fwd"] < 0.01
    assert result["error"] > LIMIT


def test_forward_scaled_by_one_half_fails():
    result = drain_model.score(scaled(exact_points(), "fwd", 0.5), THERMAL)
    assert result["fwd"] == pytest.approx(50.0, rel=1e-3)
    assert result["rev"] < 0.01
    assert result["error"] > LIMIT


def test_grid_without_reverse_points_fails():
    points = [point for point in exact_points() if point[1] == "fwd"]
    with pytest.raises(drain_model.BenchError, match="rev"):
        drain_model.score(points, THERMAL)


def test_grid_without_one_device_fails():
    points = [point for point in exact_points() if point[0] == "pmos"]
    with pytest.raises(drain_model.BenchError, match="nmos"):
        drain_model.score(points, THERMAL, ("pmos", "nmos"))


def test_region_needs_twenty_points():
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 19, sign=-1.0))
    with pytest.raises(drain_model.BenchError, match="19 points"):
        drain_model.score(points, THERMAL)
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0))
    assert drain_model.score(points, THERMAL)["error"] == 0.0


def test_points_under_two_thermal_voltages_are_left_out():
    points = flat_region("nmos", "fwd", 20) + flat_region("nmos", "rev", 20, sign=-1.0)
    near_zero = ("nmos", "rev", 1.9 * THERMAL, -1e-9, -5e-9, "near")
    assert drain_model.score(points + [near_zero], THERMAL)["rev"] == 0.0
    counted = ("nmos", "rev", 2.1 * THERMAL, -1e-9, -5e-9, "counted")
    assert drain_model.score(points + [counted], THERMAL)["rev"] == pytest.approx(400.0)


def test_floor_is_one_percent_of_the_region_or_ten_picoamps():
    largest = ("pmos", "rev", -0.2, -1e-6, -1e-6, "largest")
    small = ("pmos", "rev", -0.2, -1e-10, -2.1e-9, "small")
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 18, sign=-1.0) + [largest, small]
    # 2 nA of error against a floor of 10 nA
    assert drain_model.score(points, THERMAL)["rev"] == pytest.approx(20.0)

    tiny = ("pmos", "rev", -0.2, -1e-13, -5.1e-12, "tiny")
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 19, simulated=1e-12, sign=-1.0)
              + [tiny])
    # 5 pA of error against the 10 pA floor
    assert drain_model.score(points, THERMAL)["rev"] == pytest.approx(50.0)


def test_regions_are_floored_apart():
    # A blocking error of 1 nA must show beside a forward current of 10 uA
    forward = flat_region("pmos", "fwd", 20, simulated=1e-5)
    blocking = flat_region("pmos", "rev", 19, simulated=1e-9, sign=-1.0)
    wrong = ("pmos", "rev", -0.2, -1e-9, -2e-9, "wrong")
    assert drain_model.score(forward + blocking + [wrong], THERMAL)["rev"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_point_is_found_in_either_order(order):
    errors = {"first": 1.10, "second": 1.30}
    base = flat_region("nmos", "fwd", 20) + flat_region("nmos", "rev", 20, sign=-1.0)
    unequal = [("nmos", "fwd", -0.2, 1e-9, errors[name] * 1e-9, name) for name in order]
    result = drain_model.score(base + unequal, THERMAL)
    assert result["worst"][("nmos", "fwd")][1] == "second"
    assert result["fwd"] == pytest.approx(30.0)
    assert result["error"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [("fwd", "rev"), ("rev", "fwd")])
def test_error_is_the_larger_region_in_either_order(order):
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0)
    factors = dict(zip(order, (1.2, 1.4)))
    points = scaled(scaled(points, "fwd", factors["fwd"]), "rev", factors["rev"])
    result = drain_model.score(points, THERMAL)
    assert result["error"] == pytest.approx(40.0)
    assert result[order[1]] == pytest.approx(40.0)


def test_point_that_is_not_a_number_fails():
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0)
    points.append(("pmos", "fwd", 0.2, float("nan"), 1e-9, "nan"))
    with pytest.raises(drain_model.BenchError):
        drain_model.score(points, THERMAL)


# Simulation output

def test_sweep_is_read():
    sweep = drain_model.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_model.PMOS_COLUMNS, 3, +1)
    assert sweep.current_at(0.1, 0.0) == pytest.approx(2.8e-8)
    assert sweep.junction_at(-0.1, 0.0) == pytest.approx(1e-13)


def test_body_sign_turns_the_p_well_current():
    sweep = drain_model.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_model.PMOS_COLUMNS, 3, -1)
    assert sweep.junction_at(-0.1, 0.0) == pytest.approx(-1e-13)


@pytest.mark.parametrize("name", ["missing.txt", "sweep_empty.txt", "sweep_garbled.txt", "sweep_nan.txt",
                                  "sweep_short_row.txt", "sweep_wrong_columns.txt"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(drain_model.BenchError):
        drain_model.read_sweep(os.path.join(CASES, name), drain_model.PMOS_COLUMNS, 3, +1)


def test_truncated_output_fails():
    with pytest.raises(drain_model.BenchError, match="rows"):
        drain_model.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_model.PMOS_COLUMNS, 4, +1)


def test_point_off_the_sweep_fails():
    sweep = drain_model.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_model.PMOS_COLUMNS, 3, +1)
    with pytest.raises(drain_model.BenchError):
        sweep.current_at(0.05, 0.0)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(drain_model.BenchError):
        drain_model.read_sweep(str(tmp_path / "pmos.txt"), drain_model.PMOS_COLUMNS, 493, +1)


# Devices as in the cell

def test_geometry_comes_from_the_cell():
    cell = os.path.join(CASES, "cell.spice")
    pmos = drain_model.device_geometry(cell, drain_model.PMOS_MODEL, "drain")
    assert pmos == {"w": 10, "l": 0.35, "nf": 2, "ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16}
    nmos = drain_model.device_geometry(cell, drain_model.NMOS_MODEL, "source")
    assert nmos == {"w": 60, "l": 2, "nf": 6, "ad": 8.7, "as": 11.6, "pd": 61.74, "ps": 82.32}
    line = drain_model.instance_line("XMN", ["input", "gate", "lo", "body"], drain_model.NMOS_MODEL, nmos)
    assert "ad=8.7 " in line and "as=11.6 " in line


def test_extracted_fingers_add_up_to_the_schematic_device():
    cell = os.path.join(CASES, "cell.spice")
    fingers = os.path.join(CASES, "cell_fingers.spice")
    for model, outer in ((drain_model.PMOS_MODEL, "drain"), (drain_model.NMOS_MODEL, "source")):
        expected = drain_model.device_geometry(cell, model, outer)
        found = drain_model.device_geometry(fingers, model, outer)
        assert found == pytest.approx(expected)


@pytest.mark.parametrize("name, model", [("cell_unequal.spice", drain_model.PMOS_MODEL),
                                         ("cell_no_junctions.spice", drain_model.NMOS_MODEL),
                                         ("cell_units.spice", drain_model.NMOS_MODEL),
                                         ("missing.spice", drain_model.NMOS_MODEL)])
def test_unusable_cell_fails(name, model):
    with pytest.raises(drain_model.BenchError):
        drain_model.device_geometry(os.path.join(CASES, name), model, "source")


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drain_model.py")],
                         cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "error_pct" not in run.stdout


def fake_ngspice(folder, text, code):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("text, code", [("Error: unknown model sky130_fd_pr__pfet_01v8_lvt", 0),
                                        ("ngspice stopped", 1),
                                        ("doAnalyses: simulation(s) aborted", 0)])
def test_simulator_error_fails(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, text, code)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(drain_model.BenchError, match="ngspice failed"):
        drain_model.simulate("* deck\n.end\n", "pmos", str(tmp_path))


def test_bench_with_no_output_exits_non_zero(tmp_path):
    # ngspice that runs cleanly and writes nothing
    fake_ngspice(tmp_path, "done", 0)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=os.path.join(CASES, "cell.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drain_model.py")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no simulation output" in run.stderr
    assert "error_pct" not in run.stdout
